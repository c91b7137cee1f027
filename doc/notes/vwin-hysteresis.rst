Window comparator hysteresis
============================

Hysteresis comes from cross-coupled loads placed beside the diode loads of
each input pair. With a cross-coupled to diode width ratio of 1.3 the hi
comparator latched hard in the tt, 27 C run of bench/vwin_check.sp: it
switched near 1.2 V going up and near 1.1 V going down, about 100 mV of
hysteresis instead of 10 mV. The hysteresis grows steeply as the ratio nears
the point where the loads latch on their own, so the ratio is set per
comparator (1.22 for the PMOS loads of hi, 1.08 for the NMOS loads of lo),
which gives 9.4 mV and 11.1 mV at tt.

The same steepness makes the hysteresis depend on the corner. At ff, 1.89 V,
125 C the hi comparator keeps only 0.9 mV and lo 5.4 mV, while the other
corners and crossings give 8.2 to 16.8 mV. This case is not fixed. A
hysteresis set by a small current that the output steers into one side of the
input pair would follow the ratio of two currents instead of a latch margin.

All figures in this note are from the schematic netlist of vwin in the
development bench bench/vwin_check.sp.
