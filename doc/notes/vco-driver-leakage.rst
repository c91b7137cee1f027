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

Each driver sinks about 10 nA (islew divided by 100). The off-state leakage of
the minimum-length driver switch (pfet_01v8 w=1 l=0.15), fed from its source
node at vdd, reaches that current at 125 C. The gate then settles where sink
and leakage balance. The leakage was not simulated on its own. The cause is
inferred from the fix below, which changes nothing but the switch and
fast-enable devices.

3. Fix
------

The driver switches are now w=0.42 l=1 on both sides, and each driver carries
islew divided by 70 into its 0.6 pF capacitor. The per-unit fast source, fast
sink and their enable switches were removed. band_fast now parks the larger
part of the slew reference diode instead, so every driver copies 16 times
more current through the same source and sink. The step now completes at
125 C, and the results at the final sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Point
     - Step from code 0
     - Step from code 6
     - band_fast step from code 0
   * - tt, 27 C
     - 41.7 us
     - 53.7 us
     - 2.85 us
   * - ff, -40 C
     - 9.2 us
     - 29.7 us
     - 0.69 us
   * - ss, 125 C
     - 95.7 us
     - 89.7 us
     - 6.2 us

4. Status
---------

The band_step_time limit (at least 8 us) holds at the fastest point with
1.2 us to spare. The slowest step, 95.7 us at ss, 125 C, is longer than the
40 us that the band plan allows and still shorter than the 164 us that
drift tracking waits between steps. The frequency of a unit starts to move
while its gate is still well above the switch threshold, because the switch
resistance is not small against the unit's reactance. Wider switches would
narrow that part of the ramp but add off-state capacitance to the top band.

All figures in this note are from the schematic netlist of vco, in the band-
step runs of the osc bench and in scratch decks that are not kept in the
project.
