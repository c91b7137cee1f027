Tuning shaper drift over the corners
====================================

1. Failure
----------

The tuning shaper must hold the gain at 800 MHz at VL within 1.1 times that at
VH at every point. In the oscillator bench on the present netlist the ratio is
1.230 at ss, -40 C, where the curve is concave, and 1.126 and 1.129 at
ff, 27 C and ff, 125 C, where it is convex. The other six points lie between
1.012 and 1.095 (Even tuning slope of the oscillator, section 3).

2. Cause
--------

Each pair of the shaper is steered partly by its degeneration resistor and
partly by the transconductance of its input devices. For a range of a few
tenths of a volt the input devices' share of the steering cannot fall far
below a fifth, even in weak inversion, and that share moves with temperature
and process. The bend of the tuning current is set by where each pair turns
on and how sharply, so it drifts with the input devices.

DC sweeps of the tail reference current show the drift directly. Its bend d
(section 2 of the same note) is -7.4 x 10^-3 at tt, 27 C, -8.1 x 10^-3 at
ss, 125 C and -6.3 x 10^-3 at ff, -40 C, but 0.3 x 10^-3 at ss, -40 C and
-11.7 x 10^-3 at ff, 125 C. The limit of 1.1 leaves about 3 x 10^-3 of bend
in ln f either way, or about 5 x 10^-3 of d at alpha near 0.6, and the ring's
own bend also differs by about 5 x 10^-3 between the points.

The first form of the shaper put its top pair's tap at 0.90 of vdd, so that
pair ran in the soft turn-on of its input devices across the upper half of the
window, and d spread over 24 x 10^-3 (ratios up to 1.28). Moving the tap to
0.75 of vdd with a larger resistor cut the spread at tt, 27 C, ss, 125 C and
ff, -40 C to 2 x 10^-3. A lower PMOS tap (0.25 of vdd, less tail headroom
lost at ss, -40 C) and a mirror at l=1 (less channel-length mismatch between
diode and copy) each moved the ss, -40 C offset by about 1 x 10^-3 only.

3. Fix
------

Not found yet. The remaining step is to make every join resistor-defined at
the three sample points: wider pair ranges with the input devices in weak
inversion, so that the devices' share of the steering stays small, and taps
placed so that each turn-on lies midway between VL, VMID and VH. A shaper
built from precision slices (each a resistor from a buffered copy of vctrl to
a tap, switched in by its own amplifier) would remove the devices from the
slope, at the cost of the lag that the open-loop pairs avoid.

All figures in this note are from the schematic netlist of vco, in DC sweeps
and the oscillator bench's functions in a scratch folder.
