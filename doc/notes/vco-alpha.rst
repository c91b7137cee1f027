Ring exponent at ss, -40 C
==========================

1. Failure
----------

The band plan needs the ring's frequency to follow its tail current as
f ~ I^alpha with alpha between 0.5 and 0.65. The second band set gave alpha
of 0.16 to 0.38 at ss, -40 C (oscillator bench, band 7 at VH), with the stage
tails 0.08 V above their saturation voltage, and the bands there tuned only
3.4 to 6.6% either way.

2. Cause
--------

Two effects were seen. The tails lacked headroom, because the narrow input
pair (w=8) needed a large gate-source voltage and the tail (w=30, l=1) a large
saturation voltage. Once that was fixed with a wide tail (w=80, l=1, 0.25 V of
headroom), the light bands still lost alpha when load capacitance was added
(band 7 at ss, -40 C went from 0.58 to 0.37 with larger units and fixed load),
and the heavy bands rose to 0.74. The tail node's own capacitance supplies
part of each switching edge at these speeds, so the ring follows the tail
current less in the light bands. A shorter tail with the same ratio of width
to length moved both ends toward 0.6. The cause was not isolated further.

3. Fix
------

The input pair is w=12, and the tails are w=40, l=0.5 (2.5 times a w=16,
l=0.5 reference diode). The switched units keep switches narrow
(0.08 um a femtofarad) to hold down their off-state load. Alpha then
lies between 0.475 and 0.712 over the bands and the nine points, and the tail
headroom is at least 0.156 V at ss, -40 C. Band 7 at ss, -40 C (0.475) and
the heavy bands at ss, 27 C (up to 0.712) stay outside 0.5 to 0.65, which is
recorded as open in the oscillator envelope note. A tail of w=24, l=0.3 gave
0.47 there and a slower ring, so it was not kept.

All figures in this note are from the schematic netlist of vco, in the osc
bench and in short band runs made with its functions in a scratch folder.
