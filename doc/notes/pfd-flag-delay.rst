PFD flag delay short at the fast, cold corner
=============================================

1. Failure
----------

With a 0.35 x 53 um high_po resistor and an 8 x 8 um MIM capacitor, the
flag delay T was 5.39 ns at tt, 27 C, but 3.85 ns at ff, -40 C and
1.89 V, under the 4 ns minimum of the first plan. A 56.5 um resistor then
gave 4.05 ns there, which misses the revised minimum of 4.5 ns at all nine
corner and temperature points. That minimum leaves room for the delay lost
after extraction.

2. Cause
--------

The delay is the time for the resistor to charge the capacitor to the
threshold of the detecting inverter. At ff the resistor is 15% low and
the capacitor 11% low, high_po is another 3% low at -40 C, and the
switch and inverters are faster, so T falls to 0.71 of its typical
value. The longest delay, at ss, 125 C and 1.71 V, was twice the shortest.

Lengthening the high_po resistor to 65.5 um gave 4.56 ns at ff, -40 C, but
9.13 ns at ss, 125 C, 0.87 ns inside the 10 ns high time of the reference
after which the ramp is discharged. A flag there would be raised only by a
phase error close to half a reference period. A series xhigh_po section to
flatten the temperature term stopped the transient at ff, -40 C (time step
too small).

3. Fix
------

The ramp resistor is an n+ diffusion resistor (0.42 x 168 um), whose sheet
resistance moves by 10% at the process corners against 14% for high_po, and
the capacitor is the gate of a 4 x 4 um PMOS device held in inversion over
the ramp. The kit gives the gate oxide no corner. T then spreads by 1.6 to 1
over the nine points instead of 2 to 1.

The delays at the nine points are listed in the table below. The reference
and feedback flags agree within 20 ps, and the shorter is given.

======== ====== ===== ==========
Process  Temp   VDD   T (ns)
======== ====== ===== ==========
tt       -40 C  1.80  5.15
tt       27 C   1.80  5.65
tt       125 C  1.80  6.57
ss       -40 C  1.71  5.86
ss       27 C   1.71  6.40
ss       125 C  1.71  7.30
ff       -40 C  1.89  4.60
ff       27 C   1.89  5.08
ff       125 C  1.89  5.99
======== ====== ===== ==========

At the crossings T is 6.03 ns at ff, 125 C, 1.71 V, 5.39 ns with ff devices
and high passives at -40 C, and 6.31 ns with ss devices and low passives at
125 C.

The flag-threshold cases of the testbench (a phase error of T less 0.8 ns
reads no flag, T less 0.2 ns reads a flag, on either input) pass at
ff, -40 C and at ss, 125 C. Those cases used to enable the PFD 3 ns before
mid-period, which paired the feedback edge with the next reference edge for
offsets above about 7 ns. The PFD is now enabled 2 ns after the first edge
of the lagging input.

All figures in this note are from the schematic netlist of pfd in the
development testbench bench/pfd_check.py, run as ``pfd_check.py --points``
for the table and at single points for the flag thresholds.
The crossing figures come from the same testbench with a kit header written
for each crossing.
