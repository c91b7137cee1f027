Oscillator phase noise over its budget
======================================

1. Failure
----------

The jitter budget puts the random jitter of the 200 MHz clock at 28.06 ps
at tt, 27 C, 35.18 ps at ss, 125 C and 27.85 ps at ff, -40 C, against
the 10 ps row (budget runs ``tt_27C``, ``ss_125C`` and ``ff_-40C`` of
model/budget.py, schematic, estimates from simulated sensitivities and
device noise). The plan allows 6.8 ps to the oscillator with L(1 MHz) at
most -97 dBc/Hz at 800 MHz. The free-running oscillator reaches -81.7
dBc/Hz at tt, 27 C. The filter resistors (1.41 ps together) and the pump
(1.07 ps) sit close to their plan figures of 1.3 and 1.0 ps, at a loop
gain of 1.18.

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

5. Status after the second attempt
----------------------------------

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

6. Budget correction
--------------------

The budget referred the tuning path's noise at the tail bias net to vctrl
through the gain from vctrl to that net at each offset, and then applied
Kvco. That gain is not flat inside the band. In an ac run of the oscillator
bench's circuit (tt, 27 C, band 4, vctrl 0.944 V, ring at rest) it is 0.0684
up to 100 kHz and rises to 0.078 at 1 MHz, 0.116 at 2.5 MHz, 0.369 at 10 MHz
and 0.867 at 40 MHz. The pass device XMvp carries the current of the Miller
capacitor XCc as well as vctrl / rvi, and the copy device XMvc passes that
current on to the tail reference. The ring follows its tail bias at once, so
the bias net's noise reaches the frequency through Kvco over the low-
frequency gain at every offset. Dividing by the larger gain at high offsets
counted too little of it.

The budget now refers the tuning path with the gain at the lowest point of
the .noise sweep (1 kHz), and a short test covers the referral. The change
raises the second attempt's estimate at tt, 27 C from 14.59 to 16.47 ps,
with oscillator_tuning going from 7.20 to 10.50 ps. The first pair of
figures is recomputed from a stored run with the loop values of section 7.2,
the second comes from run ``D0_tt_27C``.

The same rise means that the oscillator's gain from vctrl is 14% above Kvco
at 1 MHz and 70% above it at 2.5 MHz, near the loop's crossover, where the
loop model takes Kvco as flat. This belongs to the V-to-I converter's
compensation, which has since been revised (section 7.4).

7. Third attempt
----------------

7.1 Change
~~~~~~~~~~

The third attempt scales the oscillator's current-carrying core by four at
the same frequency and keeps every ratio. The split of the second attempt's
netlist at tt, 27 C (run ``D0_tt_27C``) shows why no single device can close
the row. The table gives each group's jitter contribution after the loop.

.. list-table::
   :header-rows: 1

   * - Group
     - Second attempt (D0)
     - Third attempt (D)
   * - Ring tails XMt1 to XMt3
     - 10.14 ps
     - 5.02 ps
   * - Ring input pairs
     - 5.81 ps
     - 2.89 ps
   * - Ring loads and cross-coupled devices
     - 4.28 ps
     - 2.17 ps
   * - Tail reference stack XMref1 to XMref4
     - 6.66 ps
     - 3.40 ps
   * - Pass device XMvp
     - 5.39 ps
     - 2.51 ps
   * - Copy device XMvc
     - 3.49 ps
     - 1.78 ps
   * - V-to-I amplifier
     - 3.76 ps
     - 1.71 ps
   * - Resistor XRvi
     - 2.10 ps
     - 0.94 ps
   * - Fixed tail part XMfix
     - 1.91 ps
     - 1.06 ps
   * - Bias block and others
     - 1.55 ps
     - 0.99 ps
   * - Ring, all devices
     - 12.45 ps
     - 6.19 ps
   * - Tuning path, all devices
     - 10.50 ps
     - 5.19 ps

The tails lead, with white noise (8.41 ps) ahead of flicker (5.67 ps). More
overdrive or source degeneration in the tails would lower their noise for
the same current, but at ss, -40 C, VH and 1.71 V the balanced ring's tails
sit only 0.03 V above saturation in an operating-point run (0.16 V averaged
over a cycle in the oscillator bench), so neither fits. Tails and reference
units at l=1 with the same ratios, on top of a threefold ring, were tried in
run D3. The lock point moved to 0.79 V with 442 MHz/V, 13% above D0, and the
budget stopped because the ring's period still drifted after the start-up,
with about 25 pF on the tail bias net. That route was dropped.

The change D is made up of four parts.

- Ring: every tail, input pair, load and cross-coupled device and every unit
  switch four times as wide, every unit and fixed capacitor four times the
  capacitance.
- Tail reference: the stack XMref1 to XMref4, the fixed tail part XMfix with
  its drain switch XMfsw, and the copy device XMvc four times as wide. The
  tails stay at five times the reference, the fixed and tuning parts keep
  their shares, and the tail bias net keeps its voltage, so the output
  buffer's tail XMobt keeps its current unchanged.
- V-to-I output: XMvp four times as wide, XRvi and XRz a quarter as long.
  The pass device carries four times the current (134 uA at 0.944 V) at the
  same gm times rvi, and the noise of the pass device and resistor referred
  to vctrl, about 4kT rvi (1 + gamma gm rvi), falls by four. XMvc keeps its
  2:1 copy ratio, and the amplifier and XCc are unchanged.
- Unit switches: each is built from four devices of the former width in
  parallel. A single switch four times as wide gave NaN drain noise with the
  switch on at ff, -40 C, which stopped the budget (run ``D5_ff_-40C``, the
  same change with single switches).

The steps on the way are listed in the next table, all at tt, 27 C. D1 and
D2 figures come from runs made before the correction of section 6 and are
recomputed here from their stored noise data with the corrected referral and
the loop values of the other runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Ring and reference scale
     - V-to-I output scale
     - rj_ps
   * - D0 (second attempt)
     - 1
     - 1
     - 16.47 ps
   * - D1
     - 2
     - 1
     - 12.76 ps
   * - D2
     - 3
     - 2
     - 9.91 ps
   * - D4
     - 3
     - 4
     - 9.48 ps
   * - D5 (single unit switches)
     - 4
     - 4
     - 8.43 ps
   * - D
     - 4
     - 4
     - 8.43 ps

7.2 Jitter
~~~~~~~~~~

The budget was run with its development entry on copies of the leaf
netlists, at each corner's sign-off temperature with its own lock search.
Icp and the outside part of C3 were set to the model bench's measured
values, because the development entry otherwise takes 50 uA and 70 fF. They
are 43.94 uA and 26.7 fF from the model bench run that gave 14.63 ps at tt,
27 C, and 34.70 uA at ss, 125 C and 55.60 uA at ff, -40 C from other recent
model bench runs. With these values and the former referral, the second
attempt's stored run at tt, 27 C gives 14.59 ps, against the model bench's
14.63 ps. Every figure below is an estimate from simulated sensitivities and
device noise on the schematic netlists, with the corrected referral. The
next table gives the sources before (D0) and after (D) the change.

.. list-table::
   :header-rows: 1

   * - Source
     - D0, tt, 27 C
     - D, tt, 27 C
     - D0, ss, 125 C
     - D, ss, 125 C
     - D0, ff, -40 C
     - D, ff, -40 C
   * - oscillator_ring
     - 12.45 ps
     - 6.19 ps
     - 11.89 ps
     - 5.61 ps
     - 11.57 ps
     - 6.15 ps
   * - oscillator_tuning
     - 10.50 ps
     - 5.19 ps
     - 13.22 ps
     - 6.94 ps
     - 8.23 ps
     - 4.44 ps
   * - filter_r1
     - 1.04 ps
     - 1.02 ps
     - 1.33 ps
     - 1.50 ps
     - 0.75 ps
     - 0.84 ps
   * - filter_r3
     - 1.14 ps
     - 1.12 ps
     - 1.48 ps
     - 1.67 ps
     - 0.82 ps
     - 0.92 ps
   * - pump
     - 1.14 ps
     - 1.12 ps
     - 1.24 ps
     - 1.30 ps
     - 0.89 ps
     - 1.02 ps
   * - reference
     - 0.26 ps
     - 0.25 ps
     - 0.24 ps
     - 0.27 ps
     - 0.25 ps
     - 0.28 ps
   * - dividers_pfd_buffer
     - 1.50 ps
     - 1.50 ps
     - 1.50 ps
     - 1.50 ps
     - 1.50 ps
     - 1.50 ps
   * - rj_ps
     - 16.47 ps
     - 8.43 ps
     - 18.00 ps
     - 9.41 ps
     - 14.35 ps
     - 7.91 ps
   * - L(1 MHz) free-running at 800 MHz
     - -86.5 dBc/Hz
     - -92.5 dBc/Hz
     - -86.7 dBc/Hz
     - -91.4 dBc/Hz
     - -87.5 dBc/Hz
     - -92.2 dBc/Hz
   * - Lock point (band, vctrl)
     - 4, 0.944 V
     - 4, 0.984 V
     - 6, 0.969 V
     - 7, 0.713 V
     - 1, 1.060 V
     - 2, 0.789 V
   * - Kvco at 800 MHz
     - 392.0 MHz/V
     - 379.4 MHz/V
     - 387.2 MHz/V
     - 480.2 MHz/V
     - 343.3 MHz/V
     - 413.1 MHz/V

The runs are ``D0_tt_27C``, ``D_tt_27C``, ``D0_ss_125C``, ``D_ss_125C``,
``D0_ff_-40C`` and ``D_ff_-40C``. Both oscillator parts fall to about half,
as the fourfold scaling predicts, and the estimate meets the 10 ps row at
all three corners. The margin is
smallest at ss, 125 C (9.41 ps), where the ring is slower than before and
the lock point moves from band 6 at 0.969 V to band 7 at 0.713 V. Kvco there
is 24% higher, so the tuning path (6.94 ps) outweighs the ring. Its largest
parts are the tail reference stack (3.97 ps), XMvp (3.31 ps) and the V-to-I
amplifier (3.21 ps). The 7 ps stretch is not met at any corner.

7.3 Oscillator rows, power and area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillator bench (bench/osc.py as committed) was run on change D with
the div2 and bias netlists and headers from bench/points.py. Dm differs from
D only in the V-to-I compensation and the slew reference's fast part, which
enter neither the band curves nor the slow band step. The figures are given
below next to the second attempt's figures of section 4.2.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - band_step_us
     - Least a
     - Gain at VMID (MHz/V)
   * - tt, 27 C, D
     - 342.3
     - 1366.9
     - 42.4
     - 26.56
     - 0.1185
     - 390.9 to 399.8
   * - tt, 27 C, D0
     - 348.2
     - 1406.4
     - 42.4
     - 23.34
     - 0.1201
     - 394.4 to 402.4
   * - ss, -40 C, D
     - 256.2
     - 1139.6
     - 26.5
     - 46.54
     - 0.0970
     - 355.6 to 373.8
   * - ss, -40 C, D0
     - 254.7
     - 1182.4
     - 25.2
     - 41.09
     - 0.0995
     - 367.6 to 381.4
   * - ss, 125 C, D
     - 235.3
     - 973.8
     - 44.7
     - 45.37
     - 0.1261
     - 413.3 to 428.2
   * - ss, 125 C, D0
     - 236.7
     - 995.1
     - 43.6
     - 40.60
     - 0.1267
     - 415.1 to 429.2
   * - ff, -40 C, D
     - 545.7
     - 2003.5
     - 42.3
     - 16.29
     - 0.1098
     - 366.8 to 370.9
   * - ff, -40 C, D0
     - 560.8
     - 2066.8
     - 43.5
     - 14.10
     - 0.1119
     - 371.7 to 375.5

The four rows hold at these points. The top of the range is up to 3.6% lower
than before, the least half-range a falls by up to 0.0025 (to 0.0970 at ss,
-40 C) and the gain at 800 MHz at VMID by up to 3.3%, which lowers the loop
gain by as much. band_step_us rises because the switches' gates load the
slewed drivers more. At ss, 125 C the carrier sits about 0.14 V from VMID in
both band 6 (near 1.0 V) and band 7 (near 0.71 V), and the budget's lock
search took band 7, hence the lock point of section 7.2.

An operating-point run of the oscillator bench's circuit (bias, vco and
divider, tt, 27 C, band 4, vctrl 0.944 V, ring at rest) draws 6.99 mA with D
against 2.03 mA with D0. The extra 4.96 mA adds about 8.9 mW, which puts the
power row near 14 mW at tt against its 20 mW limit, from the 5.05 mW of the
last loop run (estimate, the loop bench was not run). The band and fixed
capacitors take 4280 um2 of MIM against 1036 um2, and the ring and tail
reference transistors 1361 um2 of gate against 340 um2.

7.4 On the revised V-to-I converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While this attempt ran, the oscillator netlist's V-to-I converter was given
a gate capacitor at the pass device (XMcg) in place of the Miller capacitor
and its resistor, and the slew reference's fast part was resized. Change D
was applied to that netlist as well (runs Dm, with no XRz left to shorten).
Its gain from vctrl to the tail bias net in the tuning run is flat to 10 MHz
(0.0662 at 1 kHz and 1 MHz, 0.0646 at 10 MHz), so the correction of section
6 no longer moves its figure. The next table gives its estimates.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - oscillator_ring
     - 6.19 ps
     - 5.61 ps
     - 6.15 ps
   * - oscillator_tuning
     - 5.10 ps
     - 6.65 ps
     - 4.39 ps
   * - rj_ps
     - 8.38 ps
     - 9.21 ps
     - 7.88 ps

The runs are ``Dm_tt_27C``, ``Dm_ss_125C`` and ``Dm_ff_-40C``. The revised
netlist without D gives 15.67 ps at tt, 27 C (oscillator_ring 12.28 ps,
oscillator_tuning 9.43 ps, run ``Dr_tt_27C``), so D alone takes the estimate
from 15.67 to 8.38 ps there.

The loop filter (C1 from 45 to 55 pF, C2 from 1.0 to 0.8 pF) and the pump
(about 8% less Icp) were also changed while these runs went on. Only
``Dr_tt_27C`` and ``D0_ff_-40C`` ran with the new filter, and none with the
new pump. Recomputing the stored ``Dm`` runs with the new filter values and
8% less Icp gives 8.64, 9.42 and 8.13 ps at tt, 27 C, ss, 125 C and ff,
-40 C, still under the row. These three figures reuse the stored noise of
the old pump.

In an ac run of the oscillator bench's circuit (tt, 27 C, band 4, vctrl
0.944 V, ring at rest) the gain from vctrl to the tail bias net with Dm is
2.5% down at 10 MHz and 29% down at 40 MHz, against 0.1% and 14% without D,
because the wider XMvp and XMvc add gate capacitance at the pass gate. Near
the loop's crossover this adds about one degree of lag.

8. Status
---------

Change D brings the estimate under the 10 ps row at tt, 27 C, ss, 125 C and
ff, -40 C. On the revised V-to-I converter (Dm) the estimates are 8.38, 9.21
and 7.88 ps, or 8.64, 9.42 and 8.13 ps with the new filter and pump, so the
margin at ss, 125 C is about 0.6 ps. The oscillator rows hold at the points
run, and the power rises to about 14 mW.

Dm is not in the product yet. Its 168 unit-switch devices, four for every
former switch, raise the cost of every ring transient. Three band runs of
the oscillator bench at tt, 27 C took 34.3 s with Dm against 20.3 s with the
present netlist, run side by side on the same machine, and the ring runs
take most of the sign-off run's time. One switch of the fourfold width drawn
as four fingers (nf=4), which keeps each finger at the former width, is the
next thing to try against the NaN noise, because it costs no more to
simulate than one device. The following was not run and remains to be done
before the row can be called closed.

- The model bench at every corner with Dm. Its loop gains, bandwidth and
  phase margin move with the gain changes of section 7.3, and the loop gain
  at ss, -40 C, VH was already below the window with D0.
- The oscillator bench at the remaining points, its settling check and the
  loop bench's power row.
- The V-to-I converter's loop with the fourfold pass device, in a step or
  loop-gain run at the corners.
- Wake from standby with the larger tail bias net and fixed-part filter.

All figures in sections 6 and 7 are from the schematic netlists, in runs
made on copies of the leaf netlists in a scratch folder.

9. Fourth attempt
-----------------

9.1 Change
~~~~~~~~~~

The fourth attempt is change D of section 7 on the present netlist (Dm),
with each unit switch drawn as one device of four fingers (nf=4) at four
times the second attempt's width, in place of four devices in parallel. The
fingers keep the second attempt's width, and the oscillator keeps the 240
devices of the present netlist. The drain takes the two inner diffusion
strips and the source the two outer strips and the middle one, each 0.29 um
long, so that ad = 0.58 wf, as = 0.87 wf, pd = 4 wf + 1.16 and
ps = 6 wf + 1.74 (wf the finger width in um). The model takes the gate edge
of every finger off pd and ps. The drain junction on the unit's node is half
that of four separate devices.

Under ngbehavior=hsa, which the sign-off command, the benches and the budget
set, ngspice picks the kit's model bin of a fingered device by its finger
width. Without that setting it picks the bin by the total width.

9.2 Noise with the switches on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drain noise of the unit switches was read in .noise at ff, -40 C with
every unit on (band 0), the ring nodes held at the bias points of a D5
snapshot. The table below gives the result for each form of the switch.

.. list-table::
   :header-rows: 1

   * - Switch
     - Setting
     - Model bin of XMb31p
     - Drain noise of the seven p-side switches
   * - One finger of the full width (as in D5)
     - ngbehavior=hsa
     - W 7 to 1010 um
     - NaN at every point
   * - Four fingers
     - ngbehavior=hsa
     - that of its 4.58 um fingers
     - finite at every point
   * - Four fingers
     - none
     - W 7 to 1010 um
     - NaN at every point

The budget at ff, -40 C locked in band 2, with units 3 to 7 on, and all 62
noise files of that run (``F_ff_-40C``) hold finite values only.

9.3 Cost of a ring transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One band transient of the oscillator bench's plan (vctrl at VMID, the
ceiling of the present netlist's probe, 1617.9 MHz) was run at tt, 27 C with
the present netlist, the fourth attempt and Dm, one run at a time. The next
table gives the CPU time of each ngspice run and its time points. The present
netlist and the fourth attempt were run three times each, Dm once.

.. list-table::
   :header-rows: 1

   * - Band
     - Time points (all three)
     - Present netlist
     - Fourth attempt
     - Dm, split switches
   * - 0
     - 741
     - 6.13, 6.50, 6.11 s
     - 7.30, 8.06, 6.93 s
     - 12.46 s
   * - 4
     - 741
     - 5.74, 6.73, 6.89 s
     - 6.40, 7.21, 6.06 s
     - 10.92 s
   * - 7
     - 740
     - 5.52, 6.25, 7.01 s
     - 7.26, 6.32, 6.96 s
     - 11.47 s

Over the three bands the fourth attempt takes 20.8 s against 19.0 s for the
present netlist (means of three runs), about 10% more, which is near the
spread between repeated runs. Dm took 34.9 s, twice the present netlist's
17.4 s in the same series.

9.4 Jitter
~~~~~~~~~~

The budget's development entry was run on a copy of the repository that
held the fourth attempt, at each corner's sign-off temperature with its own
lock search. Icp, the outside part of C3 and the V-to-I lag were those of
the model bench on the present netlist (41.75 uA, 26.6 fF and 5.37 ns at tt,
27 C, 32.97 uA, 27.1 fF and 8.49 ns at ss, 125 C, 52.90 uA, 25.3 fF and
3.30 ns at ff, -40 C). The next table gives the sources.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - oscillator_ring
     - 6.52 ps
     - 6.21 ps
     - 6.37 ps
   * - oscillator_tuning
     - 5.38 ps
     - 6.57 ps
     - 4.59 ps
   * - filter_r1, filter_r3
     - 1.08, 1.17 ps
     - 1.42, 1.55 ps
     - 0.87, 0.95 ps
   * - pump
     - 1.09 ps
     - 1.22 ps
     - 0.97 ps
   * - reference, dividers_pfd_buffer
     - 0.25, 1.50 ps
     - 0.24, 1.50 ps
     - 0.27, 1.50 ps
   * - rj_ps
     - 8.80 ps
     - 9.49 ps
     - 8.16 ps
   * - L(1 MHz) free-running at 800 MHz
     - -92.3 dBc/Hz
     - -92.2 dBc/Hz
     - -92.1 dBc/Hz
   * - Lock point (band, vctrl)
     - 4, 0.945 V
     - 6, 0.930 V
     - 2, 0.776 V
   * - Kvco at 800 MHz
     - 389.3 MHz/V
     - 397.3 MHz/V
     - 416.9 MHz/V

The runs are ``F_tt_27C``, ``F_ss_125C`` and ``F_ff_-40C``. The stage tails
give 40 to 44% of the free-running noise at 1 MHz, as with D. At ss, 125 C
the lock point is band 6 near VMID, where Dm locked in band 7 at 0.713 V, so
Kvco there is 397 MHz/V against 480.

In the revision that was copied, the estimate function of model/budget.py
stops in every call with "'dict' object is not callable", because the tuning
run's data is read into the name of its tuning argument. The runs above and
the model bench runs below were made with the local name of that data
changed in the copy, which leaves the computation as it was.

9.5 Oscillator and model rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench and the model bench were run with ``signoff sim`` on the copy.
Their figures are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Fourth attempt
     - D (section 7.3)
   * - range_low (fmin_mhz)
     - ss, -40 C
     - 256.3 MHz
     - 256.2 MHz
   * - range_high (fmax_mhz)
     - ss, -40 C
     - 1181.5 MHz
     - 1139.6 MHz
   * - band_overlap (overlap_pct)
     - ss, -40 C
     - 22.5%
     - 26.5%
   * - band_step_time (band_step_us)
     - ss, -40 C
     - 46.18 us
     - 46.54 us
   * - Tail headroom, least half-range a
     - ss, -40 C
     - 0.173 V, 0.0963
     - 0.173 V, 0.0970
   * - range_low (fmin_mhz)
     - ff, -40 C
     - 545.6 MHz
     - 545.7 MHz
   * - range_high (fmax_mhz)
     - ff, -40 C
     - 2067.6 MHz
     - 2003.5 MHz
   * - band_overlap (overlap_pct)
     - ff, -40 C
     - 40.2%
     - 42.3%
   * - band_step_time (band_step_us)
     - ff, -40 C
     - 15.55 us
     - 16.29 us
   * - Tail headroom, least half-range a
     - ff, -40 C
     - 0.471 V, 0.1085
     - 0.474 V, 0.1098

The top of the range is higher than with D because the open units carry half
the drain junction. The model bench was run at all three corners. Its
figures are given below next to those of the sign-off run on the present
netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Bandwidth, fourth attempt
     - 1.616 to 2.905 MHz
     - 1.380 to 3.045 MHz
     - 1.731 to 2.765 MHz
   * - Bandwidth, sign-off run
     - 1.62 to 2.91 MHz
     - 1.31 to 2.99 MHz
     - 1.73 to 2.76 MHz
   * - Phase margin, fourth attempt
     - 57.88 to 61.29 deg
     - 58.65 to 63.05 deg
     - 56.68 to 59.35 deg
   * - Phase margin, sign-off run
     - 58.2 to 61.7 deg
     - 59.3 to 63.4 deg
     - 56.9 to 60.2 deg
   * - rj_ps, fourth attempt
     - 8.948 ps
     - 9.679 ps
     - 8.347 ps
   * - rj_ps, sign-off run
     - 16.8 ps
     - 17.6 ps
     - 15.0 ps
   * - V-to-I lag at -40, 27 and 125 C, fourth attempt
     - 4.90, 6.07, 11.17 ns
     - 4.48, 7.29, 9.59 ns
     - 4.61, 5.71, 8.49 ns
   * - V-to-I lag, sign-off run
     - 4.1, 5.4, 10.5 ns
     - 3.7, 6.3, 8.5 ns
     - 3.3, 5.4, 8.0 ns
   * - Budget lock point (band, vctrl), Kvco
     - 4, 0.947 V, 386.0 MHz/V
     - 6, 0.932 V, 401.0 MHz/V
     - 2, 0.780 V, 415.3 MHz/V
   * - Band steps over the ramp
     - 0
     - 2
     - 0

The jitter row is met at the three corners, and the 7 ps stretch at none.
At ss the bandwidth leaves the window at both ends, 1.380 MHz at band 5,
VH, -40 C and 3.045 MHz at band 6, VL, 125 C (Kvco 546.0 MHz/V, loop gain
1.382). The sign-off run already fell below it at 1.31 MHz. The larger pass
device adds 0.4 to 0.8 ns of lag at most points, and the phase margin falls
by up to 0.9 degrees. The runs are ``model_tt``, ``model_ss`` and
``model_ff``.

9.6 Status
~~~~~~~~~~

The four-finger switches remove the NaN of D5 under ngbehavior=hsa, and a
ring transient costs about what it costs with the present netlist. The
estimate is 8.3 to 9.7 ps at the three corners in the model bench. The loop
bench, the oscillator bench at the other seven points, its settling check,
the power row and a wake from standby were not run with the fourth attempt.
All figures of this section are from the schematic netlists, estimates where
they concern jitter.

10. Fourfold ring in the product
--------------------------------

The fourth attempt is now the product's ring, with estimated wire loads on
its internal nets and the fixed capacitors trimmed by them
(doc/notes/vco-fourfold-ring.rst), and with the tuning shaper in place of
the linear V-to-I converter (doc/notes/vco-tuning-slope.rst). The model
bench of the CI sign-off run at commit 7c8561c gave the sources below, at
each corner's sign-off temperature and its own lock point. The figures are
estimates from simulated sensitivities and device noise on the schematic
netlists.

.. list-table::
   :header-rows: 1

   * - Source
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - oscillator_ring
     - 6.41 ps
     - 5.88 ps
     - 5.64 ps
   * - oscillator_tuning
     - 4.50 ps
     - 5.36 ps
     - 4.08 ps
   * - filter_r1, filter_r3
     - 1.14, 1.24 ps
     - 1.53, 1.68 ps
     - 0.86, 0.93 ps
   * - pump
     - 1.11 ps
     - 1.26 ps
     - 0.97 ps
   * - reference, dividers_pfd_buffer
     - 0.25, 1.50 ps
     - 0.25, 1.50 ps
     - 0.26, 1.50 ps
   * - rj_ps
     - 8.22 ps
     - 8.51 ps
     - 7.30 ps
   * - Lock point (band, vctrl), Kvco
     - 4, 0.901 V, 426.2 MHz/V
     - 6, 0.902 V, 455.8 MHz/V
     - 1, 1.029 V, 401.5 MHz/V

The tuning path gives 4.50 ps at tt against 5.38 ps in the trial of
section 9.4 with the linear converter, 5.36 ps against 6.57 ps at ss, 125 C
and 4.08 ps against 4.59 ps at ff, -40 C. The jitter row is met at the three
corners at the lock point. The budget
still evaluates one lock point a corner rather than the worst of the
corner's points at the least loop gain, the dividers, PFD and buffer source
is still the stated 1.5 ps, and the oscillator's free-running figure was not
printed by this run. The 7 ps stretch row is missed. The tails and the
tuning path have not yet been redesigned for -95 dBc/Hz.

11. Attempts at -95 dBc/Hz within 12 mW
---------------------------------------

11.1 Method
~~~~~~~~~~~

The product's oscillator at commit ae63ca4 gives -92.8 dBc/Hz at 1 MHz
free-running at 800 MHz and 12.75 mW at tt, 27 C (CI sign-off run at
152c42a, whose vco netlist is the same). The ring's tails XMt1 to XMt3 give
47.3% of that noise (31.6% white, 15.7% flicker), the input pairs 14.6%, the
tail reference stack XMref1 to XMref4 15.2%, and the loads and
cross-coupled devices about 9%. The attempts below aim at the tails first, as
the plan's power line asks.

Each candidate was a change of ip/vco.spice in a copy of the repository,
judged first with the budget's development entry at tt, 27 C
(``python3 model/budget.py --corner tt --icp 31e-6``, with the lock point
of the sign-off run, band 4 at 0.9035 V and 414.5 MHz/V, or with its own
lock search where the ring moved more than the budget allows). The copy
printed each device's white and flicker share at 1 MHz as well. A
candidate that gained was then run on the oscillator bench at ss, -40 C
(``signoff sim signoff/stillock.toml osc --corner ss --at temp=-40``),
the point with the least tail headroom. For a tail with a source resistor
that bench read the headroom as the tail's mean vds less its mean vdsat;
the product's bench reads the drain node, which is the same while the
source sits on vss. Lag is the group delay at 3 MHz from vctrl to the tail
bias net vbn, in an ac run of the budget's circuit at the candidate's lock
point, ring at rest (1.67 ns for the product). All figures are estimates
from simulated sensitivities and device noise on the schematic netlists.
The jitter figures use Icp = 31 uA and no lag, so they are comparisons,
not sign-off figures.

11.2 Runs
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - L(1 MHz), ring, tuning path (dBc/Hz)
     - Largest sources at 1 MHz
     - Power, lag
   * - n0
     - none (the product)
     - -92.8, -94.5, -98.2
     - tails 47.3%, pairs 14.6%, reference stack 15.2%
     - 12.75 mW, 1.67 ns
   * - n1
     - attempt 1: a 30 ohm generic poly resistor under each tail and
       152 ohm under the reference stack (about 60 mV each, the mirror
       ratio kept)
     - -94.7, -96.6, -99.6
     - tails 21.9% (14.6% white), pairs 23.6%, tail resistors 7.6%,
       reference resistor 4.1%
     - 12.73 mW, 2.07 ns
   * - n2
     - attempt 1: 45 and 228 ohm (about 90 mV)
     - -95.2, -97.1, -100.0
     - tails 15.9%, pairs 26.6%, tail resistors 8.4%, reference resistor
       4.5%
     - 12.70 mW, 2.33 ns
   * - n3
     - attempt 1: tails 0.9 times as wide with 50 ohm each, 228 ohm under
       the reference, for power (own lock, band 4 at 1.046 V)
     - -95.0, -97.3, -99.2
     - tails 13.9%, tail resistors 7.7%
     - 13.00 mW, 2.08 ns
   * - n4
     - attempt 1: n2 with a reference stack of two devices of half the
       width, for the lag
     - -94.7, -97.1, -98.9
     - tails 15.0%, pairs 23.7%, reference XMref1 9.5%
     - 12.44 mW, 1.73 ns
   * - n9
     - attempt 2: tails l=0.75, w=380, against flicker, no resistor (own
       lock, band 4 at 0.856 V)
     - -92.7, -94.8, -97.2
     - tails 39.8% (31.3% white, 8.5% flicker)
     - 12.27 mW, 2.29 ns
   * - n10
     - attempt 3: input pairs' bodies on their tail node (isolated
       p-wells), against body effect, and 20 and 101 ohm (own lock, band 4
       at 0.838 V)
     - -93.6, -96.0, -97.6
     - tails 24.8%, pairs 18.4%, tail resistors 5.5%
     - 12.07 mW, 2.06 ns

A first form of n9 at w=480 drew 8.49 mA at rest against 6.94 mA, because
the longer tails did not keep the stack's ratio, and the budget stopped on
its start run with the period still moving by 1.18 ps a cycle. n9 is that
form narrowed back to the product's current. The estimate took 91 to 106 s
of CPU for every run, and the ring's runs cost about the same with the
resistors as without them.

The oscillator bench at ss, -40 C gave the following for the candidates
that gained at tt. The product's figures are from the CI sign-off run at
152c42a.

.. list-table::
   :header-rows: 1

   * - Run
     - tail_headroom_v
     - alpha_min
     - kvco800_ratio_max
     - half_range_min
     - fmax_mhz
     - CPU (s)
   * - n0
     - 0.166
     - 0.421
     - 1.035
     - 0.1048
     - 1214.1
     - 141
   * - n1
     - 0.089
     - 0.212
     - 1.582
     - 0.0767
     - 1204.9
     - 108
   * - n2
     - 0.063
     - 0.066
     - 3.955
     - 0.0426
     - 1151.4
     - 105
   * - n3
     - 0.068
     - 0.121
     - 2.004
     - 0.0617
     - 1130.6
     - 106
   * - n10
     - 0.123
     - 0.317
     - 1.169
     - 0.0937
     - 1318.1
     - 109

11.3 Cause
~~~~~~~~~~

Degenerating the tails works at tt: 45 ohm takes the tails from 47% to 16%
of the noise and the oscillator to -95.2 dBc/Hz at the same power. It cannot
hold at ss, -40 C, 1.71 V. An operating-point run of the ring at rest there
(band 4, vctrl at VH) puts the diode loads' gates 0.81 V below vdd and the
pairs' gate-source at 0.75 V, which leaves the tail node at 0.144 V against
a tail vdsat of 0.112 V. In oscillation the tail node rides on the high
input and the bench reads 0.166 V of headroom. Every millivolt across a
tail resistor comes out of it. At 60 mV the tails leave saturation over part
of the cycle near VH, the frequency stops following the tail current
(alpha 0.21), and the gain at VH falls to 0.63 of that at VL. Isolated
p-wells for the pairs (n10) give back about 14 mV at rest, which pays for
20 ohm but not for the shaper's 1.1 rule (1.169). Longer tails (n9) cut
their flicker from 15.7% to 8.5% but leave the white part, and their gate
area slows the tail bias net.

The tails' white noise is set by their overdrive, and the overdrive by the
headroom that the loads, the pairs and vdd leave at ss, -40 C. The three
attempts show that the present ring cannot give the tails more of it
without losing its tuning there. The next step is a ring whose loads and
pairs leave about 0.1 V more at that point, with the tails degenerated as in
n2, or a tail filter that the budget can credit. The budget takes the
noise at 100 MHz as white at every harmonic, so a capacitor on the tail
node, which would shunt the tail's noise near twice the carrier, shows no
gain in it; that would need the estimate to read each device's noise near
the harmonics.

11.4 Status of the three attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

None of the three attempts went into the product. Before them the product
gave -92.8 dBc/Hz at 12.75 mW at tt, 27 C (CI sign-off run at 152c42a),
-93.0 dBc/Hz at 10.00 mW at ss, 125 C and -93.4 dBc/Hz at 18.14 mW at
ff, -40 C. n2 and n4 show what a ring with the headroom would reach at tt.
The candidates were not run at ss or ff in the budget, nor on the model
bench. Section 12 gives the ring that makes the headroom.

11.5 The tail reference and the lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The V-to-I's lag at 125 C (2.5 to 3.1 ns against the plan's 2 ns) is mostly
the pole of the tail bias net vbn, whose capacitance is the gates of the
three tails and of the four-device reference stack. A stack of two devices
of half the width, with no resistor (run n11, own lock, band 4 at 0.964 V),
cut the group delay at 3 MHz from 1.67 to 1.17 ns at tt, 27 C, but the
reference's flicker rose with its smaller gate area: XMref1 and XMref2 gave
40% of the noise, and the oscillator fell to -91.1 dBc/Hz (tuning path
-94.0 dBc/Hz), 1.7 dB worse than the product. The stack's area is what holds
the tuning path's flicker down, so the lag and the noise trade through it,
and the trial is not in the product.

12. Fourth attempt: wider loads for the tails' resistors
--------------------------------------------------------

12.1 Where the headroom comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Operating-point runs of the ring at rest at ss, -40 C, band 4, vctrl at VH,
on copies of the product's netlist, gave the tail node and the tail's vdsat
below (the product: 0.144 V and 0.112 V, 32 mV above saturation).

.. list-table::
   :header-rows: 1

   * - Change
     - Tail node
     - Tail vdsat
     - Margin at rest
   * - Diode and cross-coupled loads 1.5 times as wide
     - 0.184 V
     - 0.112 V
     - 72 mV
   * - Input pairs 1.5 times as wide
     - 0.158 V
     - 0.112 V
     - 46 mV
   * - Tails and reference stack 1.5 times as wide
     - 0.143 V
     - 0.095 V
     - 48 mV
   * - All three, with the pairs' bodies on their tail node
     - 0.221 V
     - 0.095 V
     - 126 mV

The loads set the ring's common mode, vdd less their gate-source voltage
(0.81 V at ss, -40 C), and wider loads lower it most for the least cost.
Wider loads alone also lower the swing (0.469 V against 0.515 V at tt,
27 C) and with it qmax, so the cross-coupled devices were widened further,
to 0.75 of the diode instead of 0.625, which gives the swing back.

12.2 Runs
~~~~~~~~~

Each candidate was run as in section 11.1: the budget at tt, 27 C with its
own lock search, and the oscillator bench at ss, -40 C (headroom, alpha and
gain ratio) and at ss, 125 C (the top of the range). Loads gives the
diode's width factor and the cross-coupled devices' factor on top of it;
all candidates keep the tails, the reference stack and the shaper of the
product unless stated.

.. list-table::
   :header-rows: 1

   * - Loads
     - Other changes
     - ss, -40 C: headroom, alpha_min, ratio
     - ss, 125 C: fmax_mhz, ratio
     - tt, 27 C: L(1 MHz), power, lock
   * - 1.5, 1.2
     - pairs 1.5, isolated pair wells, 45 ohm
     - 0.179 V, 0.443, 1.097
     - not run
     - -95.4 dBc/Hz, 13.11 mW, band 5 at 0.926 V
   * - 1.5, 1.2
     - pairs 1.5, 45 ohm
     - 0.175 V, 0.501, 1.074
     - not run
     - -95.0 dBc/Hz, 11.83 mW, band 6 at 0.808 V
   * - 1.5, 1.2
     - pairs 1.5, isolated pair wells, 60 ohm
     - 0.145 V, 0.315, 1.188
     - not run
     - -95.8 dBc/Hz, 13.14 mW, band 5 at 0.934 V
   * - 1.8, 1.2
     - pairs 1.5, isolated pair wells, 60 ohm
     - 0.159 V, 0.405, 1.071
     - not run
     - -96.0 dBc/Hz, 13.64 mW, band 5 at 0.979 V
   * - 1.5, 1.2
     - pairs 1.5, 45 ohm, fixed capacitors of r1 and r2 at 2.75 um, of r3
       removed
     - 0.165 V, 0.440, 1.065
     - 979.1 MHz, 1.089
     - -95.7 dBc/Hz, 14.31 mW, band 4 at 1.044 V
   * - 1.5, 1.2
     - as above, tails 0.93 times as wide, 48.4 ohm
     - bench stopped: 2 rising clock edges in a reading of band 0
     - 933.4 MHz, 1.096
     - -94.9 dBc/Hz, 11.73 mW, band 5 at 0.868 V
   * - 1.5, 1.25
     - pairs 1.5, 50 ohm, fixed capacitors as above
     - 0.171 V, 0.448, 1.099
     - 952.9 MHz, 1.091
     - -95.3 dBc/Hz, 12.14 mW, band 5 at 0.839 V
   * - 1.5, 1.2
     - 45 ohm, fixed capacitors as above
     - 0.156 V, 0.399, 1.027
     - 1070.8 MHz, 1.094
     - -95.6 dBc/Hz, 13.49 mW, band 4 at 0.966 V
   * - 1.5, 1.2
     - 40 ohm, no fixed capacitors (the product now)
     - 0.163 V, 0.433, 1.055
     - 1095.7 MHz, 1.089
     - -95.4 dBc/Hz, 13.22 mW, band 4 at 0.942 V
   * - 1.4, 1.2
     - 40 ohm, no fixed capacitors
     - 0.158 V, 0.424, 1.033
     - 1115.1 MHz, 1.093
     - -95.2 dBc/Hz, 13.07 mW, band 4 at 0.929 V
   * - 1.5, 1.15
     - pairs 1.5, 45 ohm, no fixed capacitors
     - 0.141 V, 0.403, 1.004
     - 1023.3 MHz, 1.097
     - -95.0 dBc/Hz, 13.33 mW, band 4 at 0.950 V
   * - 1.5, 1.2
     - 43.5 ohm, tails 0.92 times as wide, no fixed capacitors
     - 0.173 V, 0.447, 1.088
     - 1040.3 MHz, 1.110
     - -95.7 dBc/Hz, 13.45 mW, band 4 at 1.056 V
   * - 1.5, 1.25
     - 43.5 ohm, tails 0.92 times as wide, no fixed capacitors
     - 0.192 V, 0.486, 1.172
     - 1014.0 MHz, 1.097
     - -94.9 dBc/Hz, 11.12 mW, band 5 at 0.817 V
   * - 1.5, 1.2
     - 50 ohm, tails 0.92 times as wide, no fixed capacitors
     - 0.161 V, 0.413, 1.102
     - 1036.9 MHz, 1.110
     - -95.8 dBc/Hz, 13.46 mW, band 4 at 1.059 V
   * - 1.5, 1.2
     - 45.5 ohm, tails 0.88 times as wide, no fixed capacitors
     - 0.177 V, 0.461, 1.142
     - 1010.3 MHz, 1.100
     - -94.6 dBc/Hz, 10.69 mW, band 5 at 0.814 V

The oscillator's power at the lock point follows vctrl through the tuning
current, about 1.1 mW for each 0.1 V at tt, 27 C, so candidates that lock in
different places compare by their noise and lock as well as their power.
The first four slowed the ring, because the wider devices add to each
node's load: the top band at VH at ss, -40 C fell from 1214.1 MHz to 962 to
1085 MHz. The fixed capacitors came out to give it back. Isolated wells for
the pairs bought 14 mV at rest and 4 to 5 mV of the bench's headroom, raised
the gain ratio at ss, -40 C with 60 ohm, and would need deep n-wells in the
drawn ring, so the product keeps the pairs on the substrate. Narrower tails
(less power) raised the gain ratio at ss, 125 C to 1.10 to 1.11. Two
trims of the shaper's NMOS tails (0.8 and 0.9 times, and both pairs at
0.85) lowered the gain at VL, not at VH, and took the ratio to 1.26 to
1.66 at ss, 27 C and ff, 125 C, the wrong way.

The candidate with 7% narrower tails stopped the oscillator bench at ss,
-40 C twice: a reading of band 0 held only 2 to 5 rising clock edges in a
window that the bench sizes for the expected frequency. The cause was not
traced; it was not taken further.

All figures of this section are from the schematic netlists, estimates
where they concern noise. The budget's runs used Icp = 31 uA and no lag.

12.3 The product
~~~~~~~~~~~~~~~~

The product takes the loads at 1.5 and 1.2 times (diode w=96, cross-coupled
w=72), 40 ohm under each tail and 202 ohm under the reference stack, and no
fixed capacitors. The resistors are drawn 20 um and 4 um wide at the same
ratio as in the runs above, for the tails' 2 mA. The budget's development
entry on that netlist at tt, 27 C gave -95.4 dBc/Hz at 13.22 mW (band 4 at
0.948 V). The model bench on it (``signoff sim signoff/stillock.toml model``
at tt, ss and ff, Icp of 31 uA, development runs) printed the figures below,
each at its corner's sign-off temperature and lock point, with the jitter
at the worst of the corner's points.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - L(1 MHz) free-running (ring, tuning path), dBc/Hz
     - -95.8 (-98.5, -99.3)
     - -95.4 (-98.5, -98.5)
     - -95.9 (-98.0, -100.3)
   * - Oscillator power
     - 13.25 mW
     - 9.25 mW
     - 16.28 mW
   * - Lock point
     - band 4 at 0.951 V
     - band 6 at 0.838 V
     - band 2 at 0.885 V
   * - rj_ps (worst point)
     - 6.552 ps
     - 6.885 ps
     - 6.489 ps
   * - Bandwidth over the corner's points
     - 2.031 to 2.365 MHz
     - 1.969 to 2.521 MHz
     - 1.937 to 2.306 MHz
   * - Least phase margin
     - 63.54 deg
     - 62.61 deg
     - 61.64 deg

The product before this change gave -92.8, -93.0 and -93.4 dBc/Hz and
8.41, 9.02 and 7.83 ps in the CI sign-off run at 152c42a. The bandwidths'
geometric mean over the 45 points came out at 2.168 MHz, and the pump
current's trim (``bench/icp_trim.py`` on these logs) asked for a scale of
0.980, so Icp was lowered by 2% in the bias block (XMocp from w=7.35 to
7.2). The oscillator bench at the nine points (10 um resistors, otherwise
the product) met the four range rows with fmax_mhz at least 1095.7 MHz
(ss, 125 C), fmin_mhz at most 517.5 MHz (ff, -40 C), overlap_pct at least
24.5% (ss, -40 C) and band_step_us at least 16.6 us (ff, -40 C). Its gain
ratio reached 1.118 at ss, 27 C, above the plan's 1.1, and 1.030 to 1.092
elsewhere: the wider loads bend ln f the other way from the former ring, so
that the gain is now highest at VH, and the shaper was fitted to the former
ring. alpha reached 0.763 (ss, 27 C), above the plan's 0.65, and fell to
0.433 at ss, -40 C (0.421 before).

The osc bench's settling check reruns every reading of a point with a
transient three times as long. On the product's netlists of commit 714b4de
(``signoff sim signoff/stillock.toml oscsettle --corner ss``, and again with
``--at temp=-40``) it read settle_diff_pct = 0.129 at ss, 125 C (386 s of
CPU) and 0.129 at ss, -40 C (409 s), against the bench's 0.5%, so the
bench's run lengths still settle with the slower part of the ring's step
response (Even tuning slope of the oscillator, section 8).

12.4 Status
~~~~~~~~~~~

The free-running oscillator meets -95 dBc/Hz at 1 MHz at every corner and
the jitter estimate meets the 7 ps stretch at every corner in the
development runs. The oscillator's power misses the plan's 12 mW at tt by
1.25 mW at the lock point (13.25 mW at 0.951 V), against 0.75 mW before;
narrower tails that would save it raised the gain ratio at ss, 125 C to
1.10 to 1.11 and moved the lock. The sign-off figures of this oscillator
are those of the CI run that the datasheet names.
