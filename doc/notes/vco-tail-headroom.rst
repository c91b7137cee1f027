Oscillator tail in triode
=========================

1. Failure
----------

The first ring (diode loads pfet_01v8_lvt w=2.5 l=0.35, cross-coupled w=1.5,
input pair w=4 l=0.15, 300 uA a stage) tuned by less than 1% over the drift
window at tt, 27 C. Band 0 ran at 945 MHz at VL and 949 MHz at VH.

2. Cause
--------

The weak loads dropped the ring common mode to 0.95 V, and the input pair
needed about 0.85 V of gate-source voltage at that current. The tail nodes sat
at 0.11 V, so the tail devices were in triode and the tail current followed the
headroom instead of vbn. The V-to-I then had almost no effect on the frequency.

3. Fix
------

The loads were widened to w=8 (diode) and w=5 (cross-coupled) and the input pair
to w=8. The common mode rose to about 1.2 V and the tail nodes to 0.3 to 0.6 V
over a cycle. Band 7 then tuned from 983 to 1218 MHz over the window at tt,
27 C.

All figures in this note are from the schematic netlist of vco in scratch
operating-point and transient decks, which are not kept in the project.
