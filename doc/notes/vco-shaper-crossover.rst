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

Not made. Short DC trials on the present netlist moved the taps and scaled the
pairs (PMOS pair by ps, first NMOS pair by n1, both with their resistors
scaled inversely so that each range stays). The next table gives the local
spread of the slope of ln I over VL to VH at tt, 27 C, with the bend d and
the current at VMID.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change
     - Local spread
     - d (10^-3)
     - I at VMID
   * - Present
     - taps at 0.30, 0.70, 0.75 of vdd
     - 1.57
     - -7.4
     - 387.9 uA
   * - 1
     - tlo at 0.35, ps 1.1, n1 0.6
     - 1.50
     - -12.7
     - 377.5 uA
   * - 2
     - tlo at 0.35, thi at 0.65, n1 0.5
     - 1.46
     - -13.3
     - 363.3 uA
   * - 3
     - tlo at 0.35, ps 1.5, n1 0.4
     - 1.43
     - -6.4
     - 430.3 uA
   * - 4
     - tlo at 0.40, thi at 0.65, ps 1.3, n1 0.5
     - 1.36
     - -7.0
     - 387.5 uA

None removes the peak, which stays between 0.50 and 0.55 of vdd. These trials
were not run in the ring. The sizing has to match the slope of ln I over the whole window,
not three values, which needs the PMOS pair's range to end lower or the first
NMOS pair to join later and more gently, or a third NMOS slice so that no two
transitions overlap. The ring step bench or a DC sweep of the local slope
judges it.

All figures in this note are from the schematic netlist of vco, in the ring
step bench through ``signoff sim`` and DC sweeps in a scratch folder.
