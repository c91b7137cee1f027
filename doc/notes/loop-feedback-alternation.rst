Alternate feedback periods from the fb_half stage
=================================================

1. Failure
----------

fb drove the PFD and also clocked the fb_half stage, the divide-by-2 that the
controller watches to tell a stopped divider from a slow ring. A TSPC stage
loads its clock by a different capacitance in each of its states, so the
edges of fb moved on alternate cycles. bench/fb_alternation.sp, which holds
the core's four div2 stages and the fb_half stage with their wire estimates
and drives them from a sharp 800 MHz clock at tt, 27 C, gave feedback periods
of 19.99766, 20.00234, 19.99766 and 20.00238 ns with fb_half on fb, an
alternation of 4.7 ps from one period to the next. The PFD saw a 25 MHz
square wave of phase on its feedback input, a spur at half the reference
that no bench measured.

2. Fix
------

The fb_half stage is clocked from fbb, the feedback stage's complement,
whose inverter isolates fb from the changing load (ip/stillock_core.spice,
with a 5 fF wire estimate on fbb). fb now drives the PFD alone. The same deck
gives periods of 20.00000, 20.00000, 20.00000 and 19.99997 ns, equal within
the printed resolution. fb_half now toggles on the falling edges of fb
(first rise at 12.41 ns against 2.33 ns before), which the controller does
not depend on, because it only counts that fb_half moves.

3. Coverage
-----------

The loop bench's lock run prints fb_alternation_ps, the mean of the odd
feedback periods less that of the even ones over its held cycles, at tt, ss
and ff with every block on transistors.
