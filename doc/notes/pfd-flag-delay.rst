PFD flag delay short at the fast, cold corner
=============================================

1. Failure
----------

With a 0.35 x 53 um high_po resistor and an 8 x 8 um MIM capacitor, the
flag delay T was 5.39 ns at tt, 27 C, but 3.85 ns at ff, -40 C and
1.89 V, under the 4 ns minimum.

2. Cause
--------

The delay is the time for the resistor to charge the capacitor to the
threshold of the detecting inverter. At ff the resistor is 15% low and
the capacitor 11% low, high_po is another 3% low at -40 C, and the
switch and inverters are faster, so T falls to 0.71 of its typical
value.

3. Fix
------

The resistor was lengthened to 56.5 um, which sets T to 5.68 ns at
tt, 27 C and 4.05 ns at ff, -40 C. The longest delay is 8.10 ns at ss,
125 C and 1.71 V, still well inside the 10 ns high time of the
reference, after which the ramp is discharged.

All figures in this note are from the schematic netlist of pfd in the
development bench bench/pfd_check.py.
