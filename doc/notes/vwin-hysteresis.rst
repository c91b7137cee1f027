Window comparator hysteresis
============================

1. Design
---------

Hysteresis comes from cross-coupled loads placed beside the diode loads of
each input pair. The input pairs and loads work in weak inversion at 1.25 uA
a side, where a side switches when its current reaches the cross-coupled to
diode width ratio k times the other side's. The hysteresis is then about
2 n UT ln(k), set by a width ratio and the temperature, not by the tail
current.

2. Failure
----------

With a ratio of 1.3 the hi comparator latched hard in the tt, 27 C run of
bench/vwin_check.sp, with about 100 mV of hysteresis. With 1.22 for hi and
1.08 for lo it gave 9.4 mV and 11.1 mV at tt, 27 C, but at ff, 125 C and
1.89 V the hi comparator kept only 0.9 mV and lo 5.4 mV.

3. Cause
--------

The hi comparator's loads were low-threshold PMOS devices of 1 x 1 um. At
ff, 125 C their source-gate voltage at 1.25 uA falls to about 0.1 V, under
the four thermal voltages that keep a weak-inversion device saturated, and
the same voltage sets their drain-source voltage. Out of saturation the
cross-coupled device's current follows its own drain voltage, which cancels
the positive feedback. The lo comparator's 1 x 1 um NMOS loads were near the
same edge.

4. Fix
------

The hi comparator's loads, cross-coupled devices and the second-stage
devices that mirror them are now standard-threshold PMOS of 2 um length, and
the lo comparator's NMOS loads and their mirrors are 2 um long. Both raise
the load's gate voltage into the range where it stays saturated. Because the
hysteresis now follows UT, the hi ratio was raised to 1.34 for at least
8 mV at -40 C. The lo ratio stays at 1.08.

The hysteresis at the nine points is listed in the table below.

======== ====== ===== ============= =============
Process  Temp   VDD   hi (mV)       lo (mV)
======== ====== ===== ============= =============
tt       -40 C  1.80  9.1           11.9
tt       27 C   1.80  13.5          13.0
tt       125 C  1.80  19.1          10.5
ss       -40 C  1.71  8.1           10.1
ss       27 C   1.71  13.0          11.1
ss       125 C  1.71  18.9          11.5
ff       -40 C  1.89  9.8           13.9
ff       27 C   1.89  14.1          15.3
ff       125 C  1.89  19.5          9.5
======== ====== ===== ============= =============

The switching centres stay within 0.1 mV of VH and VL at every point.

At the crossings the hysteresis is 16.1 and 7.9 mV (hi and lo) at ff, 125 C,
1.71 V, 8.4 and 13.2 mV with ff devices and high passives at -40 C, and 20.5
and 12.3 mV with ss devices and low passives at 125 C.

All figures in this note are from the schematic netlist of vwin in the
development testbench bench/vwin_check.sp, run at the nine points by
bench/vwin_points.py.
The crossing figures come from the same testbench with a kit header written
for each crossing.
