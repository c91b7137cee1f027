Oscillator phase noise over its budget
======================================

1. Failure
----------

The jitter budget puts the random jitter of the 200 MHz clock at 28.06 ps
at tt, 27 C, 35.18 ps at ss, 125 C and 27.85 ps at ff, -40 C, against
the 10 ps row (budget runs tt_27C, ss_125C and ff_-40C of model/budget.py,
schematic, estimates from simulated sensitivities and device noise). The
plan allows 6.8 ps to the oscillator with L(1 MHz) at most -97 dBc/Hz at
800 MHz. The free-running oscillator reaches -81.7 dBc/Hz at tt, 27 C.
The filter resistors (1.41 ps together) and the pump (1.07 ps) sit close to
their plan figures of 1.3 and 1.0 ps, at a loop gain of 1.18.

2. Cause
--------

Two parts of the oscillator each miss the budget on their own. The table
below splits the free-running phase noise at 1 MHz (run tt_27C).

.. list-table::
   :header-rows: 1

   * - Part
     - L(1 MHz) at 800 MHz
     - Jitter in the loop
   * - Tail reference, V-to-I and bias block (tuning path)
     - -83.1 dBc/Hz
     - 23.77 ps
   * - Ring devices
     - -87.6 dBc/Hz
     - 14.73 ps
   * - Ring devices, white noise alone
     - -88.5 dBc/Hz
     -

The tuning path carries the noise of every device that sets the tail current,
and the ring turns the current's relative noise straight into frequency noise.
At 1 MHz the largest shares of the free-running noise are the tail reference
diode XMref (27.5%, mostly flicker), the bias block's mirror diode XMnd at 5
uA (24.3%, mostly thermal, copied up by the mirror ratios), the tails XMt1 to
XMt3 (14.0%, mostly thermal noise that the pair steers to one output at a
time) and the bias output XMovco (6.7%). Within the ring, the tails give 54%
of its noise at 1 MHz and the input pairs 30%. The bias line has no filter,
although the plan's budget assumes one below 100 kHz.

The ring's white floor alone is above -97 dBc/Hz as well, so a quieter bias
does not close the row by itself.

The revised oscillator (amplifier-loop V-to-I, tail reference diode at
l=0.5) gives 28.62 ps at tt, 27 C, 24.38 ps at ss, 125 C and 32.22 ps at
ff, -40 C, with L(1 MHz) of -80.7 to -80.9 dBc/Hz (budget runs of the same
command on that revision). Its tail reference diode XMref alone gives 47%
of the free-running noise at 1 MHz at tt and 55% at ff, mostly flicker, and
the tails 20 to 22%.

3. Fix
------

The fix belongs to the oscillator and bias blocks and is not made here. The
figures point at these changes, each to be judged with the budget at all
three corners:

- The fixed part of the tail current is filtered below about 100 kHz, with
  the tuning part kept fast, because the loop needs the V-to-I's bandwidth.
- The bias chain starts at a higher current and copies up by smaller ratios,
  so that its small-current devices no longer set the relative noise.
- The tail reference diode gets more gate area against flicker, and the tails
  a larger overdrive against thermal noise.
- The ring's white floor needs more current into proportionally more node
  capacitance, about 3 dB for each doubling at the same frequency.

4. Second attempt
-----------------

The second attempt changes the oscillator alone. The bias block is kept as
it is. Three changes were made in turn, and each was judged with the budget
at tt, 27 C before the next one.

.. list-table::
   :header-rows: 1

   * - Step
     - Change in the oscillator
     - Reason
   * - A
     - Tail reference diode XMref (w=16, l=0.5) replaced by four w=72,
       l=0.5 devices in series (XMref1 to XMref4)
     - 18 times the gate area against flicker. A single long diode (w=64,
       l=2) was tried first in operating-point runs at the nine points,
       and its tails carried only 0.39 to 0.53 of their former current,
       a spread of 1.36 over the points and levels, because the l=0.5 tails do
       not follow a long device's threshold. The stack of l=0.5 devices
       keeps the tail current within 1.5 to 9% above its former value at
       every point.
   * - B
     - Gate of the fixed tail part XMfix filtered by a 250 kohm xhigh_po
       resistor and a PMOS gate capacitor of about 7 pF (corner near
       90 kHz), with a hold switch in series with the resistor and a drain
       switch on XMfix, both opened in standby
     - the bias block's 5 uA mirror diode XMnd and its copies reached the
       tails unfiltered. The filter keeps its charge through standby, so a
       wake does not wait for it. The specification's 3 us relock after
       standby rules out a filter that must recharge.
   * - C
     - Ring scaled by two at the same frequency: tails w=80 (5 times the
       reference), input pairs w=24, loads w=16 and w=10, unit switches
       twice as wide, every unit and fixed capacitor twice the capacitance
     - the ring's own devices (the tails first) set the noise after A and
       B. Twice the current into twice the capacitance lowers their part
       by 3 dB.

The tuning part of the tail current does not pass through the filter, so
the tuning path keeps its bandwidth. In a small-signal run from vctrl to the
tail bias net at VMID in band 7, at tt, 27 C, ss, -40 C, ss, 125 C and
ff, -40 C, the response with all three changes fell 3 dB below its
low-frequency value only above 250 MHz (400 MHz before), and at 2 MHz it
was the same as before to 0.01 dB at each of the four points.

A first form of B used a standard-threshold hold switch. Its gate is at
ground, and at ss, -40 C it did not pass the 0.9 V of the bias net, so the
filter node floated and the tail current at VL fell by 23%
(operating-point run). The hold switch is now a low-threshold device.

4.1 Jitter
~~~~~~~~~~

The budget was run with ``python3 model/budget.py --corner CORNER`` at each
corner's sign-off temperature, each with its own lock search, on copies of
the leaf netlists that held the candidate oscillator. The first attempt's
figures are those of the revised oscillator in the budget method note.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - rj_ps, first attempt
     - 28.62 ps
     - 24.38 ps
     - 32.22 ps
   * - rj_ps with A
     - 21.56 ps
     - not run
     - not run
   * - rj_ps with A and B
     - 19.00 ps
     - 17.39 ps
     - 19.91 ps
   * - rj_ps with A, B and C
     - 14.59 ps
     - 13.30 ps
     - 15.35 ps
   * - L(1 MHz) free-running at 800 MHz, first attempt
     - -80.8 dBc/Hz
     - -80.7 dBc/Hz
     - -80.9 dBc/Hz
   * - L(1 MHz) with A
     - -83.1 dBc/Hz
     - not run
     - not run
   * - L(1 MHz) with A and B
     - -84.7 dBc/Hz
     - -85.3 dBc/Hz
     - -85.2 dBc/Hz
   * - L(1 MHz) with A, B and C
     - -86.9 dBc/Hz
     - -87.5 dBc/Hz
     - -87.7 dBc/Hz
   * - With A, B and C: ring alone, its white part alone
     - -88.7, -90.1 dBc/Hz
     - -89.6, -90.6 dBc/Hz
     - -89.3, -91.1 dBc/Hz
   * - With A, B and C: tuning path alone
     - -92.1 dBc/Hz
     - -91.9 dBc/Hz
     - -93.2 dBc/Hz
   * - With A, B and C: ring devices, tail bias and V-to-I
     - 12.41, 7.28 ps
     - 11.05, 6.96 ps
     - 13.01, 7.86 ps
   * - With A, B and C: lock point (band, vctrl)
     - 4, 0.944 V
     - 6, 0.969 V
     - 1, 1.060 V
   * - With A, B and C: Kvco at 800 MHz
     - 392 MHz/V
     - 387 MHz/V
     - 343 MHz/V
   * - With A, B and C: Gamma_rms, Gamma_dc, qmax
     - 1.31, -0.18, 126 fC
     - 1.01, -0.12, 108 fC
     - 1.66, -0.23, 179 fC

The run at ss, 125 C with A, B and C stopped in the ISF reader twice, once
with its own lock search and once with the lock point given (band 6,
0.970 V), both with "fewer than 2 crossings" in the window read after the
first kick. The first kick falls on a rising crossing of r1p - r1n, so the
one-cycle window that reads it begins and ends on rising crossings, and a
shift of a few picoseconds leaves both of them outside. The ss, 125 C
column of A, B and C therefore comes from a copy of the budget whose kicks
all start half a kick step (1/40 of a cycle) later, run at band 6 and
0.9688 V with 387.2 MHz/V, the lock point and gain of the failed search.
Its kicks settled to 0.09 ps.

With A, B and C the tails XMt1 to XMt3 give 41 to 48% of the free-running
noise at 1 MHz and the input pairs XMd1p and XMd1n another 14%. The ring's
white part is 66 to 79% of the ring's noise at 1 MHz. The tail reference
stack XMref1 to XMref4 gives 16 to 17%, the V-to-I pass device XMvp 6 to
10% and its copy XMvc 3 to 5%. The
bias block no longer appears among the ten largest sources. The oscillator
is still 10 dB above the plan's -97 dBc/Hz at 1 MHz, and the ring devices
alone give 11 to 13 ps, so the 10 ps row is still missed.

4.2 Oscillator rows
~~~~~~~~~~~~~~~~~~~

The oscillator bench (bench/osc.py) was run with A, B and C at the nine
points, with headers from bench/points.py and the candidate's vco, div2 and
bias netlists. Its figures are given below, with the first attempt's
figures from the oscillator envelope note for comparison.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - band_step_us
     - Least a
     - Gain at VMID (MHz/V)
   * - tt, -40 C
     - 370.7
     - 1557.9
     - 35.5
     - 22.73
     - 0.1103
     - 384.1 to 390.7
   * - tt, 27 C
     - 348.2
     - 1406.4
     - 42.4
     - 23.34
     - 0.1201
     - 394.4 to 402.4
   * - tt, 125 C
     - 342.2
     - 1292.2
     - 46.6
     - 30.09
     - 0.1221
     - 397.1 to 402.7
   * - ss, -40 C
     - 254.7
     - 1182.4
     - 25.2
     - 41.09
     - 0.0995
     - 367.6 to 381.4
   * - ss, 27 C
     - 239.9
     - 1079.4
     - 35.5
     - 41.49
     - 0.1171
     - 404.8
   * - ss, 125 C
     - 236.7
     - 995.1
     - 43.6
     - 40.60
     - 0.1267
     - 415.1 to 429.2
   * - ff, -40 C
     - 560.8
     - 2066.8
     - 43.5
     - 14.10
     - 0.1119
     - 371.7 to 375.5
   * - ff, 27 C
     - 526.9
     - 1875.2
     - 47.8
     - 16.69
     - 0.1165
     - 380.0 to 381.5
   * - ff, 125 C
     - 515.1
     - 1720.7
     - 49.4
     - 20.96
     - 0.1168
     - 365.9 to 368.3

The four rows hold at all nine points: fmin_mhz is at most 560.8 MHz
(ff, -40 C) against 680 MHz, fmax_mhz at least 995.1 MHz (ss, 125 C)
against 920 MHz, overlap_pct at least 25.2% (ss, -40 C) against 10%, and
band_step_us at least 14.10 us (ff, -40 C) against 8 us. The first attempt
gave 557.6 MHz, 950.2 MHz, 25.6% and 12.33 us at the same points. The gain
at 800 MHz at VMID moved by -2.1 to +3.1% against the first attempt's
figures at the nine points. The least half-range a at ss, -40 C fell from
0.1024 to 0.0995, just under the plan's 0.10.

An operating-point run of the oscillator bench's circuit (bias, vco and
divider, band 7, ring at rest) put the supply power with A, B and C 1.15,
1.46 and 1.80 mW above the first attempt's at VL, VMID and VH at tt, 27 C,
and up to 2.37 mW above it at ff, 125 C. Almost all of it is the doubled
ring current. A alone raised the tail current by 1.5 to 9% over the nine
points.

5. Status
---------

A, B and C are in the oscillator netlist. They lower the estimate to
13.3 to 15.4 ps, which still misses the 10 ps row. The standby hold of B
was not simulated (no standby or wake run was made), and the settling check
of the oscillator bench was not run.

The figures point at these next steps.

- The tails and input pairs set the noise. A further doubling of the ring
  should give about 3 dB more, for about 1.5 mW.
- The V-to-I pass device XMvp and its copy XMvc carry the tuning part and
  cannot be filtered. A larger overdrive in both lowers their noise for the
  same current.
- The tail reference stack still gives about 16%. It can be made wider and
  longer again, with its current density kept near that of the tails.

All figures in this section are from the schematic netlists, in runs made
on copies of the leaf netlists in a scratch folder.

