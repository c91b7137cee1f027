Band driver stalls at 125 C
===========================

1. Failure
----------

In the oscillator bench at tt, 125 C, the gate of unit 1 in a step from code 0 to
code 1 fell from 1.80 V only to 0.834 V within 150 us and stayed there. At
27 C and -40 C the same step completed, with a frequency transition of 13.5 us
and 14.0 us (10 to 90%).

2. Cause
--------

Each driver sinks about 10 nA (islew divided by 100). The suspected cause is
that at 125 C the off-state leakage of the minimum-length driver and
fast-enable PMOS switches, fed by the slow and fast sources behind them,
reaches that current. The gate then settles where sink and leakage balance.
This has not yet been confirmed by a simulation of the leakage currents.

3. Status
---------

Open. The planned fix is longer driver and enable switches (and a larger slew
current with a proportionally larger slew capacitor), so that the leakage stays
well below the slew current at 125 C.
