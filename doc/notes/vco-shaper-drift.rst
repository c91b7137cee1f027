Tuning shaper drift over the corners
====================================

1. Failure
----------

The tuning shaper must hold the gain at 800 MHz at VL within 1.1 times that at
VH at every point. In the oscillator bench on the netlist of 3b2f376 the ratio
was 1.238 at ss, -40 C, where the curve is concave, and 1.111 and 1.131 at
ff, 27 C and ff, 125 C, where it is convex. The other six points lay between
1.012 and 1.091. These are the figures of the CI run at 3b2f376, and the run of
the same netlist in section 6 reads the same. Scratch runs of the bench's
functions had read 1.230, 1.126 and 1.129 (Even tuning slope of the
oscillator, section 3).

2. Cause
--------

The drift comes mostly from the tail on the vctrl side of the PMOS pair. That
side's source sits at vctrl plus the gate voltage of its input device, and
near the end of steering it rises to within 0.17 V of vdd at ss, -40 C. The
tail was a copy of ibf with a saturation voltage near 0.4 V (0.37 V from the
model at ss, -40 C), so it left saturation there. At ss, -40 C its current fell from 97 uA at VL to 62 uA at VH, against
125 to 116 uA at ff, 125 C (DC sweeps of the oscillator bench's circuit, band
4, ring at rest). The pair stops adding current where the tail's current is
used up, so it stopped early where headroom was short, and the tuning current
bent least at the cold, slow corners.

A scratch sweep with both PMOS tails fed from a supply 0.6 V above vdd, through
ideal sources that exist only in that deck, showed the size of the effect. The
figure used from here on is the slope ratio, the slope of ln I at VL over that
at VH, with I the tail reference current and the slopes taken from a parabola
through VL, VMID and VH as the bench takes them.

.. list-table::
   :header-rows: 1

   * - Point
     - Slope ratio, 3b2f376
     - Slope ratio, PMOS tails on a raised supply
   * - tt, -40 C
     - 0.977
     - 0.810
   * - tt, 27 C
     - 0.877
     - 0.794
   * - tt, 125 C
     - 0.849
     - 0.814
   * - ss, -40 C
     - 1.006
     - 0.764
   * - ss, 27 C
     - 0.905
     - 0.773
   * - ss, 125 C
     - 0.867
     - 0.810
   * - ff, -40 C
     - 0.894
     - 0.796
   * - ff, 27 C
     - 0.831
     - 0.780
   * - ff, 125 C
     - 0.815
     - 0.792

The spread over the nine points falls from 0.19 to 0.05. The input devices'
share of the steering, the first reading of the cause, accounts for the rest.

The first form of the shaper put its top pair's tap at 0.90 of vdd, so that
pair ran in the soft turn-on of its input devices across the upper half of the
window, and d spread over 24 x 10^-3 (ratios up to 1.28). Moving the tap to
0.75 of vdd with a larger resistor cut the spread at tt, 27 C, ss, 125 C and
ff, -40 C to 2 x 10^-3. A lower PMOS tap (0.25 of vdd) and a mirror at l=1
each moved the ss, -40 C offset by about 1 x 10^-3 only, because neither gave
the vctrl-side tail its headroom back.

3. Target
---------

The ring bends ln f on its own, and by a different amount at each point. From
the bench runs on the netlist of 3b2f376, the log of the bench's gain ratio (VL
over VH) is close to the log of the current's slope ratio plus a ring term of
0.05 at ff, -40 C, 0.08 at ff, 27 C and ff, 125 C, 0.10 to 0.11 at tt, 0.12 to
0.15 at ss, 27 C and ss, 125 C, and 0.21 at ss, -40 C, where the ring's tail
headroom is smallest. The limit of 1.1 then sets a window on the slope ratio
at each point.

.. list-table::
   :header-rows: 1

   * - Point
     - Slope ratio allowed
   * - tt, -40 C
     - 0.812 to 0.981
   * - tt, 27 C
     - 0.822 to 0.994
   * - tt, 125 C
     - 0.823 to 0.985
   * - ss, -40 C
     - 0.739 to 0.893
   * - ss, 27 C
     - 0.804 to 0.965
   * - ss, 125 C
     - 0.798 to 0.950
   * - ff, -40 C
     - 0.865 to 1.030
   * - ff, 27 C
     - 0.839 to 1.015
   * - ff, 125 C
     - 0.839 to 1.014

A slope ratio that stays between 0.865 and 0.893 at every point meets all nine
windows. The former shaper spanned 0.815 to 1.006, and the ring term makes the
cold, slow corner need the most convex current while it had the least.

4. Fix
------

The vctrl-side PMOS tail (XMpt1) now takes its gate from a wide diode at about
1 uA a square (XMpbd, w=20, l=1), fed with 20 uA by a copy of the NMOS bias
diode (XMpbn). The tail is w=102, l=1 and carries about 100 uA at a low
overdrive. The tap-side tail (XMpt2) stays on ibf. While the pair steers, its
output is the tap-side tail plus the resistor's current, so the vctrl-side
tail and its diode reach the tail reference only through the degeneration,
and their noise adds little.

The PMOS input devices are l=0.35 (was 0.5), whose lower threshold lowers the
vctrl-side source by about 0.1 V at ss, -40 C (1.35 V against 1.45 V at VMID).
At w=210 their gate area is 74 um2 against 93 um2 before.

The pairs, the standing current and the mirror were then sized by a fit of
the nine slope ratios to the middle of their windows, from DC sweeps, with the
tail reference current at VMID, its noise at 1 MHz and the input capacitance
held to the former values. The mirror is narrower and longer (w=20, l=0.6
against w=40, l=0.5), which lowers its thermal noise at about the same pole.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
   * - PMOS tails XMpt1 / XMpt2
     - 11.76 / 11.76 um on ibf
     - 102 um on pbt / 14.7 um on ibf
   * - PMOS inputs XMpi1, XMpi2
     - w=185.2, l=0.5
     - w=210, l=0.35
   * - PMOS degeneration XRpd
     - 4.6 kohm
     - 7.6 kohm
   * - NMOS pair against thi, tails and resistor
     - 10.67 um, 9.3 kohm
     - 10.8 um, 9.2 kohm
   * - NMOS pair against thi2, tails and resistor
     - 16.9 um, 3.4 kohm
     - 19.3 um, 3.9 kohm
   * - Standing current XMvbt
     - 40 uA
     - 30 uA
   * - Mirror XMvp, XMvc
     - w=40, l=0.5
     - w=20, l=0.6
   * - Diode of the vctrl-side tail XMpbd, XMpbn
     -
     - 20 uA, always on

The diode branch stays on in standby, from the held nbt, because the tail's
gate (about 1 pF) would take about 40 ns to recharge from 20 uA at a wake,
by an estimate from its gate charge. A hold switch between diode and gate was
tried. It raised the noise at the tail bias net at 1 MHz from 3.53 to
3.58 nV/rtHz through its own channel noise, so it was dropped. The branch adds 20 uA to the standby current once the circuit
has been enabled. An operating-point run with en low from the start reads
0.101 mA for the bench circuit both before and after, because nbt then rests
at vss.

5. Attempts
-----------

Each step was first run as DC sweeps of vctrl at the nine points over the
oscillator bench's circuit (bias, vco and div2, band 4, ring at rest), in a
scratch folder with the kit's corner libraries. The estimated ratio is the
bench's gain ratio predicted from the slope ratio and the ring terms of
section 3.

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Slope ratio over the nine points
     - Estimated ratio, worst
   * - DC 1
     - Both PMOS tails on a raised supply (ideal sources, scratch only)
     - 0.764 to 0.814
     - not estimated
   * - DC 2
     - Vctrl-side tail on its own diode, w=105
     - 0.802 to 0.925
     - 1.151
   * - DC 3
     - DC 2 with the PMOS inputs at l=0.35
     - 0.785 to 0.845
     - 1.097 at best after a uniform shift
   * - DC 4
     - DC 3 fitted, mirror w=20, l=0.6, hold switch on the diode
     - 0.835 to 0.934
     - 1.059, noise 3.58 nV/rtHz
   * - DC 5
     - DC 4 without the hold switch (attempt 1)
     - 0.835 to 0.934
     - 1.059, noise 3.53 nV/rtHz

Attempt 1 on the oscillator bench is the netlist of DC 5, at commit 7ef0d5b
(attempt 6 in Even tuning slope of the oscillator, section 2). Later commits
change only comments in the netlist. It was run at all nine points, one point at a time with
``signoff sim signoff/stillock.toml osc --corner C --at temp=T`` on the
schematic. The unchanged netlist (vco.spice as at 3b2f376) was run the same
way for comparison. No second or third attempt was needed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - kvco800_ratio_max, worst point
     - CPU time of the nine runs
   * - Unchanged netlist
     - 1.238 at ss, -40 C
     - 841 s
   * - Attempt 1
     - 1.061 at ff, 125 C
     - 805 s

The CPU times of attempt 1 were 92, 89 and 84 s at tt (-40, 27 and 125 C),
90, 92 and 88 s at ss, and 107, 86 and 77 s at ff. The estimate of section 3
predicted the nine ratios of attempt 1 within 0.03.

6. Gains at the nine points
---------------------------

The next table gives, for each band that holds 800 MHz, the gain at 800 MHz
at VL / VMID / VH in MHz/V and the ratio, from the oscillator bench on the
schematic. The rows marked before are the unchanged netlist, those marked
after are attempt 1 (commit 7ef0d5b).

.. list-table::
   :header-rows: 1

   * - Point
     - Netlist
     - Band and gains
     - kvco800_ratio_max
   * - tt, -40 C
     - before
     - band 3: 414.8 / 399.4 / 383.2, band 4: 406.9 / 390.1 / 373.1
     - 1.091
   * -
     - after
     - band 3: 402.1 / 396.9 / 387.6, band 4: 395.9 / 387.7 / 376.7
     - 1.051
   * - tt, 27 C
     - before
     - band 4: 414.9 / 426.1 / 426.3
     - 1.027
   * -
     - after
     - band 4: 404.7 / 414.5 / 414.3
     - 1.024
   * - tt, 125 C
     - before
     - band 4: 412.6 / 434.2 / 440.6, band 5: 408.8 / 427.8 / 433.0
     - 1.068
   * -
     - after
     - band 4: 404.1 / 416.3 / 417.7, band 5: 401.8 / 410.4 / 409.8
     - 1.034
   * - ss, -40 C
     - before
     - band 5: 408.0 / 364.4 / 329.5
     - 1.238
   * -
     - after
     - band 5: 376.9 / 372.0 / 364.1
     - 1.035
   * - ss, 27 C
     - before
     - band 5: 431.8 / 426.6 / 416.6, band 6: 421.1 / 411.9 / 399.8
     - 1.053
   * -
     - after
     - band 5: 412.2 / 423.3 / 424.4, band 6: 398.5 / 408.6 / 409.6
     - 1.030
   * - ss, 125 C
     - before
     - band 6: 447.5 / 455.6 / 453.0, band 7: 435.5 / 439.0 / 434.3
     - 1.012
   * -
     - after
     - band 6: 426.1 / 439.2 / 440.8, band 7: 414.4 / 423.4 / 423.0
     - 1.034
   * - ff, -40 C
     - before
     - band 1: 382.1 / 399.0 / 403.7, band 2: 377.7 / 394.0 / 398.5
     - 1.057
   * -
     - after
     - band 1: 379.9 / 387.6 / 386.8, band 2: 375.9 / 383.5 / 382.8
     - 1.018
   * - ff, 27 C
     - before
     - band 1: 385.8 / 415.2 / 426.9, band 2: 381.8 / 411.8 / 424.1
     - 1.111
   * -
     - after
     - band 1: 383.6 / 399.3 / 403.0, band 2: 381.4 / 396.4 / 400.0
     - 1.051
   * - ff, 125 C
     - before
     - band 2: 369.6 / 403.0 / 418.1, band 3: 367.5 / 399.7 / 414.4
     - 1.131
   * -
     - after
     - band 2: 369.7 / 386.9 / 392.3, band 3: 367.7 / 383.8 / 388.7
     - 1.061

Every point now meets 1.1. The ratio rises at one point, ss, 125 C, from 1.012
to 1.034, and falls at the other eight. The gain at VMID falls by up to 4.1%
(tt, 125 C) and rises by 2.1% at ss, -40 C, where the upper half of the
window no longer tunes less than the lower half.

7. Other oscillator figures
---------------------------

The next table gives the other figures of the same runs, before and after.
The four judged rows are range_low (fmin_mhz, at most 680 MHz), range_high
(fmax_mhz, at least 920 MHz), band_overlap (overlap_pct, at least 10%) and
band_step_time (band_step_us, at least 8 us). All are met at every point
before and after.

.. list-table::
   :header-rows: 1

   * - Point
     - Netlist
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - band_step_us
     - half_range_min / max
     - alpha_min / max
     - tail_headroom_v
     - band_fast_step_us
   * - tt, -40 C
     - before
     - 383.5
     - 1602.6
     - 36.4
     - 26.41
     - 0.1130 / 0.1329
     - 0.507 / 0.649
     - 0.316
     - 0.66
   * -
     - after
     - 386.6
     - 1609.3
     - 35.7
     - 26.46
     - 0.1108 / 0.1299
     - 0.504 / 0.640
     - 0.314
     - 0.66
   * - tt, 27 C
     - before
     - 354.5
     - 1457.1
     - 44.5
     - 26.96
     - 0.1229 / 0.1377
     - 0.537 / 0.664
     - 0.364
     - 0.61
   * -
     - after
     - 355.5
     - 1450.3
     - 42.7
     - 27.21
     - 0.1199 / 0.1341
     - 0.545 / 0.677
     - 0.366
     - 0.62
   * - tt, 125 C
     - before
     - 345.0
     - 1341.2
     - 49.3
     - 33.64
     - 0.1271 / 0.1357
     - 0.576 / 0.635
     - 0.425
     - 0.71
   * -
     - after
     - 343.0
     - 1320.2
     - 46.9
     - 35.18
     - 0.1234 / 0.1311
     - 0.578 / 0.628
     - 0.435
     - 0.75
   * - ss, -40 C
     - before
     - 265.8
     - 1195.8
     - 21.9
     - 48.52
     - 0.1043 / 0.1248
     - 0.426 / 0.585
     - 0.172
     - 0.91
   * -
     - after
     - 269.7
     - 1214.1
     - 23.7
     - 50.01
     - 0.1048 / 0.1224
     - 0.421 / 0.598
     - 0.166
     - 0.94
   * - ss, 27 C
     - before
     - 248.1
     - 1116.3
     - 36.3
     - 48.70
     - 0.1198 / 0.1362
     - 0.524 / 0.666
     - 0.229
     - 0.96
   * -
     - after
     - 250.3
     - 1122.5
     - 35.7
     - 49.04
     - 0.1164 / 0.1331
     - 0.518 / 0.657
     - 0.227
     - 0.97
   * - ss, 125 C
     - before
     - 241.9
     - 1042.6
     - 46.1
     - 48.95
     - 0.1311 / 0.1416
     - 0.578 / 0.663
     - 0.300
     - 0.99
   * -
     - after
     - 242.6
     - 1033.7
     - 43.7
     - 48.64
     - 0.1260 / 0.1358
     - 0.580 / 0.679
     - 0.305
     - 0.98
   * - ff, -40 C
     - before
     - 569.5
     - 2125.0
     - 45.2
     - 16.59
     - 0.1152 / 0.1302
     - 0.549 / 0.632
     - 0.463
     - 0.48
   * -
     - after
     - 570.0
     - 2113.1
     - 43.5
     - 16.69
     - 0.1124 / 0.1285
     - 0.568 / 0.630
     - 0.465
     - 0.49
   * - ff, 27 C
     - before
     - 526.6
     - 1924.2
     - 50.5
     - 19.56
     - 0.1224 / 0.1330
     - 0.550 / 0.651
     - 0.502
     - 0.55
   * -
     - after
     - 525.0
     - 1902.0
     - 48.5
     - 19.22
     - 0.1189 / 0.1304
     - 0.557 / 0.649
     - 0.509
     - 0.53
   * - ff, 125 C
     - before
     - 509.0
     - 1760.3
     - 52.4
     - 24.56
     - 0.1197 / 0.1290
     - 0.552 / 0.633
     - 0.546
     - 0.62
   * -
     - after
     - 502.1
     - 1722.9
     - 50.2
     - 24.31
     - 0.1182 / 0.1264
     - 0.552 / 0.648
     - 0.560
     - 0.63

The worst values over the nine points move little. The highest fmin_mhz is
570.0 MHz against 569.5, the lowest fmax_mhz 1033.7 MHz against 1042.6, the
least overlap 23.7% against 21.9% and the shortest band step 16.69 us against
16.59 us. The tuning range of a band is about 3% narrower, so half_range_min
falls by up to 0.005 (ss, 125 C) and the largest half_range_max falls from
0.1416 to 0.1358. The least tail headroom falls from 0.172 to 0.166 V at
ss, -40 C, because the tail reference current at VH is 4% higher there.

8. Lag, input capacitance, noise and power
------------------------------------------

Ac, .noise and operating-point runs of the same scratch circuit at tt, 27 C
(band 4, ring at rest) give the figures below for the unchanged netlist (as
at 3b2f376) and attempt 1 (7ef0d5b), both schematic. The delay is the group
delay from vctrl to the tail bias net vbn between 1 and 2 MHz, and the input
capacitance is read at 2 MHz. The noise is that at vbn at 1 MHz. The current
is the bench circuit's supply current.

.. list-table::
   :header-rows: 1

   * - vctrl
     - Delay before / after
     - Input capacitance before / after
     - Noise before / after
     - Supply current before / after
   * - VL
     - 2.34 / 2.39 ns
     - 187 / 186 fF
     - 3.56 / 3.47 nV/rtHz
     - 5.756 / 5.805 mA
   * - VMID
     - 1.83 / 1.75 ns
     - 199 / 154 fF
     - 3.55 / 3.53 nV/rtHz
     - 6.959 / 6.998 mA
   * - VH
     - 1.33 / 1.45 ns
     - 234 / 133 fF
     - 3.55 / 3.50 nV/rtHz
     - 8.540 / 8.532 mA

The pairs still work open loop. The input capacitance is at or below the
former value at all three levels, so the filter's C3 needs no change. The
supply current rises by at most 0.05 mA, or 0.09 mW at tt. The delay at VL
and VH rises by 0.05 and 0.12 ns, and falls by 0.08 ns at VMID, near the
lock point.

The ring step bench (``signoff sim signoff/stillock.toml ringstep --corner C``,
schematic, at the corners' own temperatures) gives the lag at the lock point.
The unchanged netlist was run the same way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point before / after
     - ring_step_tau_ns before / after
     - ring_step_gain_mhz_per_v before / after
   * - tt, 27 C
     - band 4, 0.9014 / 0.9032 V
     - 1.79 / 1.64
     - 493.8 / 489.0
   * - ss, 125 C
     - band 6, 0.8984 / 0.9065 V
     - 2.59 / 2.51
     - 513.6 / 490.8
   * - ff, -40 C
     - band 1, 1.0216 / 1.0298 V
     - 1.41 / 1.04
     - 446.3 / 413.0

The lag falls at all three corners. At ss, 125 C it stays above 2 ns, as it
was before. The step gain falls by 1 to 7%.

9. Status
---------

Attempt 1 meets kvco800_ratio_max of at most 1.1 at all nine points on the
schematic (worst 1.061 at ff, 125 C), and every judged row of the oscillator
bench stays met. The oscillator settling check
(``signoff sim signoff/stillock.toml oscsettle --corner C --at temp=T``,
schematic, attempt 1) was run at three points.

.. list-table::
   :header-rows: 1

   * - Point
     - settle_diff_pct
     - CPU time
   * - ss, -40 C
     - 0.168
     - 308 s
   * - tt, 27 C
     - 0.140
     - 295 s
   * - ff, 125 C
     - 0.164
     - 284 s

The following was not run on the new netlist: the settling check at the other
six points, the model bench (gains, lag, C3 and the transistor wake), the loop
bench and its power figure, the pump bench, the budget's phase noise entry,
and any extracted or layout run. The wake of the
vctrl-side tail was judged from its gate charge, not simulated.
