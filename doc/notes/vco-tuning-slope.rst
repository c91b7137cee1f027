Even tuning slope of the oscillator
===================================

1. Design
---------

At a fixed carrier the loop gain follows the slope of ln f against vctrl. The
former V-to-I gave a linear tuning current, vctrl / rvi copied 2:1 into the
tail reference, and f ~ I^alpha turned it into a concave curve whose gain at
800 MHz ran 1.42 to 1.84 times higher at VL than at VH. The shaper replaces it
with a tuning current that grows about exponentially with vctrl, so that ln f
rises evenly from VL to VH. The fixed part XMfix and the tail reference are
unchanged.

The shaper is built from three degenerated differential pairs against taps of
a local ladder. Each pair steers a resistor-defined tail current from nothing
to all of it over a range set by its degeneration resistor, and the ranges
overlap so that the slope of the total current rises across the window.

- A local ladder of twenty 1.2 kohm high_po units from vdd gives tlo, thi and
  thi2 at 0.30, 0.70 and 0.75 of vdd, so the taps follow VL and VH in ratio.
- A PMOS pair against tlo covers the lower part of the window and steers
  across most of it. Its tap-side drain feeds the tail reference directly,
  with no mirror. Its vctrl-side tail runs from a wide diode of its own at a
  low overdrive, so that it stays saturated when that side's source nears vdd
  (Tuning shaper drift over the corners, section 4).
- Two NMOS pairs against thi and thi2 join in from about 0.4 and 0.5 of vdd.
  Their vctrl-side drains share a 1:1 PMOS mirror (XMvp, XMvc) into the tail
  reference, whose gate keeps the name vg.
- A standing current of about 30 uA in the mirror keeps its pole fast near VL,
  where the NMOS pairs carry almost nothing. It replaces the constant part of
  the first attempts.
- Every tail current comes from the filtered fixed-part gate ibf, the NMOS
  ones and the vctrl-side PMOS tail through a long bias diode and a second
  filter near 120 kHz, so the bias block's mirror noise reaches the tails
  only below that corner.

The pairs work open loop. The former amplifier loop with its 8 pF gate
capacitor lagged vctrl by 5.9 ns at VMID (group delay from vctrl to the tail
bias net, tt, 27 C), against the 2 ns that the loop allows.

The next table lists the parts at tt, 27 C.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Current
     - Degeneration
   * - Local ladder
     - XRl1 to XRl20, XMlsw
     - 75 uA
     -
   * - PMOS pair against tlo
     - XMpt1, XMpt2, XMpi1, XMpi2, XRpd
     - 100 uA vctrl side, 140 uA tap side
     - 7.6 kohm
   * - Bias of the vctrl-side PMOS tail
     - XMpbn, XMpbd
     - 20 uA
     -
   * - NMOS bias
     - XMnf, XMnbd, XRnf, XMnbc
     - 20 uA
     -
   * - NMOS pair against thi
     - XMnt1, XMnt2, XMni1, XMni2, XRnd
     - 2 x 50 uA
     - 9.2 kohm
   * - NMOS pair against thi2
     - XMmt1, XMmt2, XMmi1, XMmi2, XRmd
     - 2 x 90 uA
     - 3.9 kohm
   * - Standing current and mirror
     - XMvbt, XMvp, XMvc
     - 30 uA, 1:1 copy
     -

With en low the ladder switch, the PMOS drain switches and the NMOS drain
switches open, XMoffg pulls vg to vdd and XMoffn pulls vbn to vss, so no
tuning current flows and the taps rest at vss through the ladder. The pair
sources are held only by their input devices in standby. An operating-point
run with en low (tt, 27 C) reads under 2 nA in every tail and in XMvc, and
0.10 mA for the whole bench circuit. The diode of the vctrl-side PMOS tail
stays on in standby from the held nbt and adds 20 uA once the circuit has
been enabled.

2. Attempts
-----------

Each attempt was first sized in DC sweeps of vctrl over the oscillator bench's
circuit (bias, vco and divider, ring at rest, band 4), reading the tail
reference current I at VL, VMID and VH. The figure d is
ln I(VMID) - (ln I(VL) + ln I(VH)) / 2, negative for a convex current. The
ring itself bends ln f by about 2 to 8 x 10^-3 at the ends of the window, so
d near -6 x 10^-3 at tt, 27 C straightens ln f. The next table gives the
attempts. The gain ratio is the larger of the gains at 800 MHz at VL and VH
over the smaller, from band runs of the oscillator bench's functions in a
scratch folder (every band scaled to 800 MHz, bands 0 and 7 unless noted).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - d (10^-3) at tt 27, ss -40, ss 125, ff -40, ff 125
     - Gain ratio
   * - 0
     - Former linear V-to-I
     - 18.2, 16.5, not run, not run, 15.3
     - 1.49 to 1.64 at tt, 27 C, 1.62 to 1.84 at ss, -40 C, 1.42 to 1.45
       at ff, 125 C (bands 0, 4, 7)
   * - 1
     - Constant part of 70 uA, PMOS pair at 0.30, NMOS pairs at 0.70 and
       0.90 of vdd, mirror without standing current
     - -6.1, -8.0, -18.9, not run, -10.0
     - 1.01 to 1.05 at ss, -40 C (bands 0, 4, 7)
   * - 2
     - Standing current of 40 uA in the mirror in place of the constant part
     - -6.1, -4.4, -18.5, 5.9, -11.1
     - 1.24 to 1.28 at ss, 125 C, 1.19 to 1.27 at ff, -40 C, 1.16 at
       ff, 125 C, 1.07 to 1.16 at ss, -40 C
   * - 3
     - Second NMOS pair moved to 0.75 of vdd with 0.6 times its current and
       1.7 times its resistor
     - -8.6, 1.0, -7.4, -9.6, not run
     - not run, span of ln I 18% too wide
   * - 4
     - Attempt 3 with the pairs scaled back to the former span
     - -6.9, 1.9, -7.8, -5.9, -12.4
     - not run
   * - 5
     - Bias diode, NMOS tails and standing source at l=4, filter capacitor
       doubled, NMOS pairs rebalanced
     - -7.4, 0.3, -8.1, -6.3, -11.7
     - section 3
   * - 6
     - Vctrl-side PMOS tail on its own diode, PMOS inputs at l=0.35, pairs
       and mirror refitted (the present netlist)
     - -6.7, -8.6, -8.8, -4.3, -7.7
     - 1.018 to 1.061 at the nine points (oscillator bench)

Attempt 1 tuned evenly at ss, -40 C but its tuning path lagged 3.8 ns at VL,
because the mirror carried almost no current there. Attempt 2 fixed the lag
and showed that the top pair at 0.90 of vdd worked in the soft turn-on of its
input devices across the upper half of the window, which made the curve bend
with temperature. Attempt 3 moved that pair down so that it is steered by its
resistor over most of the window, and took the spread of d at tt, ss, 125 C
and ff, -40 C from 24 x 10^-3 to 2 x 10^-3. Attempt 5 replaced the short bias
devices, whose flicker raised the noise at the tail bias net (section 5).

Two checks on the remaining offset at ss, -40 C changed little. The PMOS pair
against a tap at 0.25 of vdd moved d there by 1 x 10^-3, and a mirror at l=1
moved it by 1.1 x 10^-3 against 0.8 x 10^-3 at tt, 27 C.

3. Gains at the nine points
---------------------------

Sections 3 to 6 describe attempt 5. Attempt 6 and its figures, with the same
bench on attempt 5 beside them, are in Tuning shaper drift over the corners,
sections 4 to 9.

The oscillator bench's sign-off function (bench/osc.py as committed, with
the new kvco800_ratio_max line) was run on attempt 5 at every point, one point
at a time in a scratch folder with one ring session at a time. The next
table gives the gain at 800 MHz of each band that reaches it, and the ratio.

.. list-table::
   :header-rows: 1

   * - Point
     - Band
     - Gain at VL / VMID / VH (MHz/V)
     - kvco800_ratio_max
   * - tt, -40 C
     - 3, 4
     - 417.7 / 399.7 / 381.8, 408.1 / 390.3 / 372.7
     - 1.095
   * - tt, 27 C
     - 4
     - 415.2 / 427.2 / 427.8
     - 1.030
   * - tt, 125 C
     - 4, 5
     - 413.7 / 434.7 / 440.7, 409.8 / 427.8 / 432.2
     - 1.065
   * - ss, -40 C
     - 5
     - 406.0 / 363.9 / 330.1
     - 1.230
   * - ss, 27 C
     - 5, 6
     - 428.0 / 426.0 / 418.1, 414.9 / 410.7 / 402.0
     - 1.032
   * - ss, 125 C
     - 6, 7
     - 447.6 / 455.5 / 452.8, 435.6 / 439.1 / 434.3
     - 1.012
   * - ff, -40 C
     - 1, 2
     - 380.1 / 398.5 / 404.2, 379.2 / 394.0 / 397.5
     - 1.063
   * - ff, 27 C
     - 1, 2
     - 381.5 / 415.0 / 429.5, 380.6 / 411.4 / 424.3
     - 1.126
   * - ff, 125 C
     - 2, 3
     - 369.2 / 401.8 / 416.5, 367.5 / 400.0 / 414.9
     - 1.129

Six points meet 1.1. At ss, -40 C the curve is still concave (1.230) and at
ff, 27 C and ff, 125 C it is convex (1.126 and 1.129), so the shape drifts
with process and temperature by about twice the allowance. Against the former
V-to-I, whose ratio was 1.42 to 1.84, the spread of the loop gain at a point
falls to within 1.23 to 1.

3.1 Local slope
~~~~~~~~~~~~~~~

The three-point gains hide the shape between the points. The slope of ln I
against vctrl, from the DC sweeps at tt, 27 C, is given next in 1/V for the
former V-to-I and for attempt 5. The slope of ln f is alpha times it, plus the
ring's own bend.

.. list-table::
   :header-rows: 1

   * - vctrl / vdd
     - 0.35
     - 0.40
     - 0.45
     - 0.50
     - 0.55
     - 0.60
     - 0.65
   * - Former V-to-I
     - 0.96
     - 0.89
     - 0.83
     - 0.78
     - 0.74
     - 0.71
     - 0.69
   * - Attempt 5
     - 0.61
     - 0.76
     - 0.87
     - 0.96
     - 0.92
     - 0.82
     - 0.70

The ends now match, but the slope peaks near VMID, where the PMOS pair fades
out while the NMOS pairs turn on, and the local spread (1.57 to 1) is no
smaller than the former one (1.39 to 1). The loop therefore still sees a gain
that changes by about half across the window, highest near VMID rather than
at VL. Flattening that crossover, with a third NMOS pair or a wider PMOS
range, is the next step, and the figure to judge it by is the local slope,
not the three-point ratio alone.

3.2 Other figures
~~~~~~~~~~~~~~~~~

The other oscillator figures of the same runs are given next.

.. list-table::
   :header-rows: 1

   * - Point
     - half_range_min / max
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - band_step_us
     - alpha_min / max
     - tail_headroom_v
   * - tt, -40 C
     - 0.1145 / 0.1317
     - 381.5
     - 1597.8
     - 35.5
     - 24.60
     - 0.511 / 0.671
     - 0.315
   * - tt, 27 C
     - 0.1229 / 0.1377
     - 352.5
     - 1453.0
     - 44.4
     - 26.07
     - 0.539 / 0.670
     - 0.364
   * - tt, 125 C
     - 0.1272 / 0.1354
     - 343.1
     - 1337.7
     - 49.2
     - 32.94
     - 0.579 / 0.629
     - 0.425
   * - ss, -40 C
     - 0.1035 / 0.1244
     - 263.7
     - 1184.5
     - 22.0
     - 46.38
     - 0.450 / 0.548
     - 0.174
   * - ss, 27 C
     - 0.1210 / 0.1358
     - 246.0
     - 1105.0
     - 36.3
     - 44.15
     - 0.528 / 0.657
     - 0.229
   * - ss, 125 C
     - 0.1311 / 0.1414
     - 240.2
     - 1031.8
     - 46.3
     - 46.54
     - 0.580 / 0.662
     - 0.300
   * - ff, -40 C
     - 0.1145 / 0.1313
     - 567.6
     - 2136.2
     - 44.7
     - 15.83
     - 0.526 / 0.617
     - 0.463
   * - ff, 27 C
     - 0.1213 / 0.1330
     - 525.4
     - 1934.5
     - 50.2
     - 18.76
     - 0.551 / 0.656
     - 0.503
   * - ff, 125 C
     - 0.1206 / 0.1293
     - 507.4
     - 1769.6
     - 52.1
     - 22.82
     - 0.553 / 0.632
     - 0.547

The least a rises from 0.0954 to 0.1035 at ss, -40 C, because the upper half
of the window no longer tunes less than the lower half. The largest a is
0.1414 at ss, 125 C, above 0.13, and bands 0 to 2 exceed 0.13 at most points.
The spread of a over bands and points comes from alpha, as before. The band
centres at VMID are 0.6 to 1.5% lower than with the former V-to-I (bands 0, 4
and 7 at tt, 27 C, ss, -40 C and ff, 125 C).

4. Lag and input capacitance
----------------------------

The ring step bench gives the lag of the tuning path at the lock point. The
next table gives its figures at tt, 27 C, from ``signoff sim`` on the
schematic.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Lock point
     - ring_step_tau_ns
     - ring_step_gain_mhz_per_v
   * - Attempt 1
     - band 4, 0.910 V
     - 2.03
     - 353.2
   * - Attempt 5
     - band 4, 0.912 V
     - 1.74
     - 492.9

The former V-to-I lagged 5.37 ns at tt, 27 C (Oscillator phase noise over
its budget, section 9.4). In ac runs from vctrl to the tail bias net at
tt, 27 C the group delay of attempt 5 is 2.3 ns at VL, 1.9 ns at VMID and
1.5 ns at VH, of which the tail reference's own pole takes about 1.4 ns. The
lag meets 2 ns at the lock point and in the upper half of the window, and
exceeds it by about 0.3 ns near VL, where the NMOS pairs and their mirror
carry little current.

The step gain at the lock point, 492.9 MHz/V, is 15% above the bench's gain
at VMID (427.2 MHz/V for band 4), because the bench takes the slope of a
parabola through VL, VMID and VH while the step sees the local slope. Section
3.1 gives that slope.

The shaper's input capacitance at vctrl, from the same ac runs at 1 to
10 MHz, is 187 fF at VL, 199 fF at VMID and 234 fF at VH, against 23 to 33 fF
for the former V-to-I, whose loop bootstrapped its input devices. It counts in
the filter's C3, whose outside part (0.42 pF in the ring step bench) has to
shrink by about 0.17 to 0.21 pF to keep C3.

5. Noise and power
------------------

The budget's development entry was not run. In its place, .noise runs at
tt, 27 C (band 4, VMID, ring at rest) compare the noise at the tail bias net,
which reaches the frequency through the same ring. The next table gives it
for the former V-to-I and for attempt 5.

.. list-table::
   :header-rows: 1

   * - Offset
     - Former V-to-I
     - Attempt 5
   * - 10 kHz
     - 34.4 nV/rtHz
     - 87.6 nV/rtHz
   * - 100 kHz
     - 9.6 nV/rtHz
     - 17.7 nV/rtHz
   * - 1 MHz
     - 3.75 nV/rtHz
     - 3.54 nV/rtHz
   * - 3 MHz
     - 3.27 nV/rtHz
     - 2.89 nV/rtHz
   * - 10 MHz
     - 3.05 nV/rtHz
     - 2.66 nV/rtHz

Above about 500 kHz the tuning path is quieter, because the pairs' resistors
set less transconductance into the tail reference than the former 2:1 copy
and no amplifier or pass device adds to it. Below that the bias block's
mirror diode (15% of the noise over 10 kHz to 100 MHz), now copied into more
current through ibf, and the tail reference stack lead, and the loop
suppresses them. Weighting both spectra with 1/f^2 and a second-order
high-pass at 1.0 to 2.5 MHz gives 0.90 to 0.95 times the former tuning
jitter, which would put the 5.1 ps of the fourfold ring near 4.6 to 4.9 ps.
These are estimates from simulated sensitivities and device noise, not the
budget's figure. Attempt 4, with a bias diode and tails at l=1, gave
4.49 nV/rtHz at 1 MHz, above the former path.

An operating-point run of the same circuit draws 6.97 mA at VMID against
6.77 mA with the former V-to-I, and 5.77 to 8.55 mA against 5.39 to 8.14 mA
from VL to VH, about 0.4 mW more at tt.

6. Status
---------

The three-point ratio meets 1.1 at six of the nine points and misses it at
ss, -40 C (1.230), ff, 27 C (1.126) and ff, 125 C (1.129). The note on the
shaper's drift over the corners gives the cause. The local slope still spreads
about 1.57 to 1 across the window (section 3.1), so the even slope is not yet
reached in the loop's terms. The lag at the lock point is 1.74 ns at
tt, 27 C, within 2 ns. The following was not run: the budget's development entry,
the model bench with the new gains, lag and C3, the settling check of the
oscillator bench, the wake from standby, and the estimated wire loads of the
new nets (ltop, tlo, thi, thi2, ps1, ps2, ns1, ns2, ms1, ms2, nbt).

All figures in this note are from the schematic netlist of vco, in the
oscillator bench's functions, DC, ac and .noise runs in a scratch folder, and
the ring step bench through ``signoff sim`` where stated.

7. Standby of the NMOS bias filter
----------------------------------

The shaper's NMOS tails take their gate from a filter of about 250 kohm and
5.4 pF (about 1.4 us). In standby the filter's diode carries no current, so
the filter would discharge and the NMOS pairs would come back over microseconds
after a wake. This was found by reading the netlist, not in a run. A hold
switch (XMnhs) now opens in standby so that the filter keeps its charge, as
the fixed part's filter already did. The model bench's transistor wake on the
netlist with the switch (CI run at 7c8561c, schematic) put the ring within 1%
of its frequency 21.2 to 24.5 ns after en at the corners' lock points.

8. Ring step with the wider loads
---------------------------------

The oscillator's fourth noise attempt (Oscillator phase noise over its
budget, section 12) widened the ring's loads and put resistors under the
tails. The model bench's ring-step fits on that netlist (development runs,
Icp of 31 uA) gave a fast part of 0.00 to 0.61 and a lag of the rest of
1.6 to 3.5 ns at -40 and 27 C and 3.7 to 13.8 ns at 125 C, against 1.1 to
3.1 ns with the former ring (CI sign-off run at 152c42a). The ring step
bench (``signoff sim signoff/stillock.toml ringstep --corner tt --at
temp=125``) was run on copies that change one thing at a time, and its
figures are given below.

.. list-table::
   :header-rows: 1

   * - Netlist
     - ring_step_fast_ratio
     - ring_step_tau_ns
     - ring_step_gain_mhz_per_v
   * - Former ring
     - 0.265
     - 3.11
     - 421.1
   * - Product: loads 1.5 and 1.2 times, 40 ohm tail resistors
     - 0.613
     - 11.17
     - 455.6
   * - Loads 1.5 and 1.2 times, no tail resistors
     - 0.685
     - 11.87
     - 496.5
   * - Loads 1.5 times, cross-coupled 1.0 times, 40 ohm
     - 0.490
     - 8.49
     - 514.5
   * - Loads 1.5 times, cross-coupled 1.1 times, 40 ohm
     - 0.563
     - 9.59
     - 509.6

The slow part comes with the wider loads, and the tail resistors leave it
nearly as it is. It grows with the cross-coupled share, which suggests the
ring's swing settling after a step of its current, since the cross-coupled
pair's negative conductance cancels more of the diode's. That was not
traced further. More of the step is now immediate, so the slow part is a
smaller share of a larger lag: at 2 MHz the two-part fit at tt, 125 C lags
about 3 degrees against about 2 for the former ring. The loop equations,
the model and the jitter budget take the fitted response at every point,
and the model bench's bandwidth and phase margin rows are met with it. The
plan's 2 ns is missed by more than before (signoff/pending).
