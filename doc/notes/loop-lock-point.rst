Loop preset off the lock point at the slow corner
=================================================

1. Failure
----------

In the first sign-off run at ss, 125 C, 1.71 V the settling run of the loop
bench started 3.1 ns off, ran away to 4.3 ns, and was still 0.9 ns off after
100 reference cycles. The control voltage moved from the preset 0.604 V to
0.670 V.

2. Cause
--------

The oscillator bench measures a band at VL, VMID and VH in one transient.
After a control step the ring takes close to 10 ns to settle at ss, 125 C
(the level shifter's follower is slow there), longer than the bench's hold
at each level, so the second and third levels of a band read part of the lag
as gain. The preset and the fitted band curve of the settling run both came
from such runs, and the preset was 66 mV off the voltage where the fitted
ring ran at 800 MHz.

3. Fix
------

The loop bench now fits its band curve from three transients of their own,
each started from the operating point at its control voltage, and presets
the loop at the root of the fitted curve, taking the fit again around that
root once when it lies outside the fitted span. The oscillator bench's
band curves keep the lag at ss, which biases its gain figures there. That
bench is open for the band rows anyway.

All figures in this note are from the schematic netlists, in the loop bench
of the first sign-off run.
