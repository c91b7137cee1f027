PFD and pump layout too far from its taps
=========================================

1. Failure
----------

The first drawing of pfdcp failed Magic's latch-up rules in
``signoff run signoff/pfdcp.toml --only drc``. It gave 23 markers of LU.2
(N-diffusion more than 15 um from a P-tap) and 41 of LU.3 (P-diffusion more
than 15 um from an N-tap), all in the pump's buffer devices. The KLayout
deck passes these shapes, so only Magic's full rules showed the fault. The
figures come from the drawn layout, not from a simulation.

2. Cause
--------

Each row of devices is tapped by one strip along its bottom edge. The
buffer's input pairs, tails and loads (64 to 384 um wide in the schematic)
were drawn as fingers 32 um wide, so the upper half of every finger lay
more than 15 um from that strip.

3. Fix
------

Fingers are at most 25.6 um wide, and a row whose diffusion is taller than
14 um gets a second tap strip above its gate contacts. That strip is joined
to the row's tap net by the stub at its left end and carries li only,
because the drain and source stubs cross it in metal 1. The first version
of the strip, 0.27 um above the row, was 0.27 um from the 1 Mohm xhigh_po
resistor (53 markers of Magic's poly.9, which asks for 0.48 um) and left
its psdm 0.035 um from the resistor's own psdm (KLayout psdm.1, 0.38 um).
Its mcon also sat off the stub's centre, so metal 1 did not enclose it on
one side (3 markers of met1.4 in each deck); it is now centred on the stub.
At 0.65 um above the row every rule passes, and the same DRC run reported
no error in either deck.
