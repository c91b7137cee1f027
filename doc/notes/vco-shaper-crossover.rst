Tuning shaper slope peak at the crossover
=========================================

1. Failure
----------

The ring step bench at tt, 27 C reads 492.9 MHz/V at the lock point (band 4,
0.912 V), 15% above the oscillator bench's gain at VMID for the same band
(427.2 MHz/V), although the bench's ratio of the gains at VL and VH is 1.030
there. The slope of ln I against vctrl, from a DC sweep of the tail reference
current, runs 0.61, 0.96 and 0.70 per volt at VL, VMID and VH, a local spread
of 1.57 to 1 against 1.39 to 1 with the former linear V-to-I (Even tuning
slope of the oscillator, section 3.1).

2. Cause
--------

The PMOS pair against tlo fades out while the NMOS pairs against thi and thi2
turn on, and their transitions overlap near VMID, so the slopes add there.
The attempts were sized to straighten ln I at VL, VMID and VH only, which is
what the oscillator bench's parabola sees, so the peak between the points was
not penalised.

3. Fix
------

Not made. The sizing has to match the slope of ln I over the whole window,
not three values, which needs the PMOS pair's range to end lower or the first
NMOS pair to join later and more gently, or a third NMOS slice so that no two
transitions overlap. The ring step bench or a DC sweep of the local slope
judges it.

All figures in this note are from the schematic netlist of vco, in the ring
step bench through ``signoff sim`` and DC sweeps in a scratch folder.
