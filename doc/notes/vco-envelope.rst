Oscillator band envelope over the corners
=========================================

1. Design
---------

The third band set (attempt 3) keeps the three-stage differential ring with
diode and cross-coupled loads and changes its tail, its V-to-I and its units.
The sizes below are those of attempt 3. The second phase-noise attempt later
doubled the ring at the same frequency (tails w=80, input pairs w=24, twice
the unit and fixed capacitance), stacked the tail reference and filtered the
fixed tail part. Its nine-point figures are in the note on the oscillator's
phase noise (section 4.2), and the sign-off figures in the datasheet.

The tail current is a fixed part plus a tuning part, both from the bias
block's resistor-defined 20 uA. The fixed part is a copy of that current
(34 uA). The tuning part comes from a V-to-I in which an amplifier holds the
top of a high_po resistor (about 27 kohm) at vctrl through a PMOS pass device,
so the pass current is vctrl / rvi, and a 2:1 copy of it (66 uA at VMID) joins
the fixed part in the tail reference diode. Both parts then scale with
vdd / R, and the tuning part moves the tail current by about 20% either way
across the window at every point. The amplifier has an NMOS pair for the
upper part of the window and a PMOS pair, folded through NMOS mirrors, for the
lower part, and it holds vs within 6 mV of vctrl from 0.55 to 1.3 V at the
six points swept. The stage tails are w=40, l=0.5 at 2.5 times the reference,
and the input pairs are w=12.

The seven thermometer units are sized from band runs at ff, -40 C and
ss, 125 C for equal steps in frequency, about 16 to 17% at ff and 17 to 19% at
ss, with narrow switches (0.08 um a femtofarad) so that the open units load the
top band lightly. The fixed load (3.26 um square a node) puts band 7 at VH at
950 MHz at ss, 125 C, which keeps the top band at ff, -40 C as low as the
range_high row allows.

2. Measurement
--------------

The oscillator bench (bench/osc.py) reads every band at VL, VMID and VH, and
every forced gate level of the band-step map, from a transient of its own that
starts at the operating point of that level. A first run of band 7 at VH sets
the length and time step of the others, so that each run holds about 8 cycles
of start-up and 6 measured cycles of that band (fewer for a band that runs
below its nominal ratio), with at least 50 time steps a cycle. alpha
is taken from a second run of each band at VH with 6 uA more in the tail
reference, and the tail headroom is the stage tail's mean drain voltage less
its mean saturation voltage over the measured cycles at VH. The gain at
800 MHz is 800 MHz times (df/dv)/f of every band that reaches 800 MHz in the
window, with the slope of a parabola through its three levels.

With ``--settle-check`` the bench runs every reading again with a transient
three times as long. The largest difference was 0.234% at ss, -40 C and
0.179% at ss, 125 C, against 0.5%, on the attempt-3 ring. On the present
ring (second noise attempt, V-to-I compensated at the pass gate, faster
band_fast) ``make osc-settle`` and the same bench at ss, -40 C gave 0.142%
at both temperatures with 12 cycles of start-up. The bench took 292 to 332 s
of CPU a point on one core, and the settling check about 13 to 15 minutes a
point.

The start-up was then cut from 12 to 8 cycles of the top band, to bring the
sign-off run's time down (every ring run of the osc, model, loop and pump
benches follows this plan). The settling check on the same ring, with
``signoff sim signoff/stillock.toml oscsettle --corner ss --at temp=-40`` and
``--at temp=125``, gave 0.160% at -40 C and 0.091% at 125 C against 0.5%
(751 and 727 s of CPU). The largest single differences were band 6 at VL
(799.77 against 798.88 MHz at -40 C) and one forced gate level of band 6
(1063.28 against 1062.28 MHz).

3. Attempts
-----------

The first two band sets were judged by the first form of the bench, which
stepped vctrl through VL, VMID and VH in one transient and misread every level
after the first at ss. The netlist that the project held until attempt 3,
that of attempt 1, was measured again with the present bench, and its figures
in section 4 replace the earlier ones. The table below gives the worst figure
of each attempt over the points run.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst figures
   * - 1
     - Band steps of 15% (units of 23.2 to 10.2 fF, fixed load 7.5 fF),
       nfet_01v8_lvt input pair for tail headroom, follower w=20 on a
       w=0.42 l=4 bias, V-to-I diode w=16 l=0.5
     - fmin 733.8 MHz (ff, -40 C), fmax 934.8 MHz (ss, 125 C),
       overlap -31.6% (ss, -40 C), first bench
   * - 2
     - As 1, with the follower back at w=10 on a w=0.42 l=1 bias
     - overlap -76.5% (ss, -40 C), first bench, so it was dropped
   * - 1, measured again
     - The netlist of attempt 1 in the present bench
     - fmin 733.3 MHz (ff, -40 C), overlap -19.8% (ss, -40 C),
       least a 0.034 (ss, -40 C), band_step_us 5.83 (ff, -40 C)
   * - 3
     - Resistor-set V-to-I with a complementary amplifier, tails w=40 l=0.5,
       input pair w=12, units of 36 to 17 fF for steps of about 17%, fixed
       load 26 fF, tapered slew capacitors
     - fmin 557.6 MHz (ff, -40 C), fmax 950.2 MHz (ss, 125 C),
       overlap 25.6% (ss, -40 C), band_step_us 12.33 (ff, -40 C)

The band_step_us of attempt 1 measured again, 5.83 us at ff, -40 C, is below
the 9.2 us recorded before, because the present map reads each forced gate
level from its own operating point.

4. Figures at the nine points
-----------------------------

The oscillator bench gave the figures below for attempt 3. Least a is the
smallest half-range over the eight bands, alpha and the tail headroom are
taken at VH with the highest tail current, and a gain range covers the bands
that reach 800 MHz in the window.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - Least a
     - Alpha
     - Tail headroom (V)
     - Gain at VL (MHz/V)
     - Gain at VMID (MHz/V)
     - Gain at VH (MHz/V)
     - band_step_us
     - Longest step (us)
     - band_fast step (us)
   * - tt, -40 C
     - 362.8
     - 1528.1
     - 37.2
     - 0.1139
     - 0.569 to 0.696
     - 0.311
     - 493.1
     - 391.8
     - 318.1
     - 21.96
     - 24.82
     - 1.70
   * - tt, 27 C
     - 339.2
     - 1364.9
     - 42.7
     - 0.1206
     - 0.612 to 0.674
     - 0.373
     - 497.5 to 500.7
     - 395.8 to 403.2
     - 322.0 to 332.5
     - 21.28
     - 25.07
     - 1.55
   * - tt, 125 C
     - 332.0
     - 1237.0
     - 45.1
     - 0.1209
     - 0.570 to 0.639
     - 0.439
     - 469.6 to 476.1
     - 386.4 to 390.8
     - 324.8 to 327.9
     - 30.59
     - 30.99
     - 2.06
   * - ss, -40 C
     - 247.3
     - 1161.5
     - 25.6
     - 0.1024
     - 0.475 to 0.615
     - 0.156
     - 501.4 to 516.9
     - 374.1 to 387.9
     - 281.1 to 294.4
     - 39.38
     - 44.74
     - 2.88
   * - ss, 27 C
     - 231.5
     - 1045.3
     - 35.6
     - 0.1188
     - 0.570 to 0.712
     - 0.222
     - 522.3
     - 409.4
     - 327.6
     - 44.06
     - 48.82
     - 3.12
   * - ss, 125 C
     - 227.9
     - 950.2
     - 41.4
     - 0.1238
     - 0.594 to 0.664
     - 0.304
     - 502.5 to 515.8
     - 402.5 to 416.3
     - 329.2 to 343.7
     - 41.11
     - 42.37
     - 2.64
   * - ff, -40 C
     - 557.6
     - 2035.5
     - 45.6
     - 0.1144
     - 0.546 to 0.644
     - 0.470
     - 472.0 to 478.8
     - 379.2 to 383.5
     - 311.7 to 314.4
     - 12.33
     - 14.92
     - 0.94
   * - ff, 27 C
     - 518.5
     - 1828.9
     - 48.9
     - 0.1198
     - 0.552 to 0.641
     - 0.515
     - 470.0
     - 382.3
     - 318.3
     - 16.93
     - 17.34
     - 1.22
   * - ff, 125 C
     - 501.4
     - 1651.6
     - 48.2
     - 0.1165
     - 0.560 to 0.635
     - 0.570
     - 430.3 to 436.4
     - 358.2 to 360.2
     - 303.4 to 304.2
     - 19.79
     - 20.10
     - 1.42

The same bench gave the figures below for attempt 1, measured again.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - Least a
     - Alpha
     - Tail headroom (V)
     - Gain at VL (MHz/V)
     - Gain at VMID (MHz/V)
     - Gain at VH (MHz/V)
     - band_step_us
     - Longest step (us)
     - band_fast step (us)
   * - tt, -40 C
     - 495.7
     - 1720.5
     - 35.6
     - 0.0933
     - 0.512 to 0.653
     - 0.207
     - 444.5 to 453.7
     - 338.9 to 344.8
     - 260.3 to 264.2
     - 9.82
     - 20.18
     - 0.68
   * - tt, 27 C
     - 434.1
     - 1490.0
     - 47.3
     - 0.1088
     - 0.566 to 0.655
     - 0.258
     - 496.3 to 504.8
     - 377.7 to 382.1
     - 291.9 to 293.8
     - 12.25
     - 18.29
     - 0.83
   * - tt, 125 C
     - 387.8
     - 1286.6
     - 56.6
     - 0.1244
     - 0.572 to 0.618
     - 0.336
     - 541.5 to 544.6
     - 409.2 to 412.5
     - 315.7 to 319.3
     - 19.02
     - 30.45
     - 2.04
   * - ss, -40 C
     - 352.8
     - 1248.0
     - -19.8
     - 0.0337
     - 0.162 to 0.375
     - 0.077
     - 432.5
     - 232.1
     - 71.3
     - 18.26
     - 32.53
     - 1.23
   * - ss, 27 C
     - 305.5
     - 1161.2
     - 33.7
     - 0.0942
     - 0.455 to 0.657
     - 0.121
     - 501.9 to 515.2
     - 354.1 to 371.0
     - 245.5 to 266.0
     - 17.41
     - 33.59
     - 1.14
   * - ss, 125 C
     - 272.0
     - 1006.8
     - 49.1
     - 0.1232
     - 0.585 to 0.690
     - 0.207
     - 562.5 to 565.7
     - 416.7 to 426.4
     - 313.3 to 327.7
     - 19.72
     - 32.73
     - 1.26
   * - ff, -40 C
     - 733.3
     - 2240.3
     - 48.2
     - 0.0971
     - 0.521 to 0.602
     - 0.358
     - 453.4
     - 347.4
     - 269.9
     - 5.83
     - 8.72
     - 0.44
   * - ff, 27 C
     - 642.2
     - 1961.0
     - 55.9
     - 0.1131
     - 0.538 to 0.619
     - 0.397
     - 500.1 to 501.4
     - 379.6 to 380.4
     - 293.7 to 294.2
     - 6.20
     - 10.51
     - 0.53
   * - ff, 125 C
     - 574.5
     - 1698.2
     - 60.0
     - 0.1231
     - 0.529 to 0.603
     - 0.461
     - 519.5 to 522.2
     - 394.5 to 398.0
     - 304.6 to 312.3
     - 11.99
     - 31.53
     - 2.29

5. Spread
---------

The spread S of one band is its largest frequency at VMID over the nine
points divided by its smallest, gathered from the nine bench logs with
``python3 bench/osc.py --spread``. It is given below for both netlists.

.. list-table::
   :header-rows: 1

   * - Band
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Attempt 1, measured again
     - 2.635
     - 2.615
     - 2.580
     - 2.538
     - 2.491
     - 2.429
     - 2.358
     - 2.278
   * - Attempt 3
     - 2.442
     - 2.427
     - 2.404
     - 2.370
     - 2.327
     - 2.276
     - 2.219
     - 2.160

6. Loop gain
------------

The loop gain of the plan's section on the loop is Icp x R1 x Kvco800 divided
by its value at 50 uA, 8.2 kohm and 300 MHz/V. With Icp x R1 proportional to
vdd, the gains of section 4 give a loop gain per 50 uA of pump current from
0.890 (ss, -40 C, VH) to 1.676 (ff, -40 C, VL), a span of 1.88 against the
window's 1.71. No pump current puts every point inside 0.84 to 1.44. A pump
current of 45.0 uA centres the span at 0.80 to 1.51, 47.2 uA holds the low
end at 0.84 and gives 1.58 at ff, -40 C, and 43.0 uA holds the high end and
gives 0.76 at ss, -40 C. Without ss, -40 C the span is 1.037 to 1.676, which
fits the window with a pump current of 40.5 to 43.0 uA. The 7% spread of Icp x R1 over the corners comes on
top of these figures.

7. Status
---------

Attempt 3 meets range_low (557.6 MHz at ff, -40 C against 680 MHz),
range_high (950.2 MHz at ss, 125 C against 920 MHz, 3.3% above it),
band_overlap (25.6% at ss, -40 C against 10%) and band_step_time
(12.33 us at ff, -40 C against 8 us) at all nine points. The tracking steps
lie between 12.33 and 48.82 us and the band_fast steps between 0.94 and
3.12 us.

The following targets of the plan are still open.

- The least half-range a lies between 0.1024 and 0.1384 over the bands and
  points, above 0.13 at seven points. The spread of a follows alpha, which
  lies between 0.475 (band 7 at ss, -40 C) and 0.712 (ss, 27 C).
- The loop gain spans 1.88 over the nine points, against 1.71 (section 6).
  The low end is ss, -40 C at VH, where the light bands follow the tail
  current least.
- Band 7 reaches 2035.5 MHz at VH at ff, -40 C, so the divider chain must
  toggle at 2.24 GHz there.
- The forced-gate map of a band step overshoots the next band's frequency
  (band step overshoot note), so the step times read through it need a full
  transient of one step to confirm them.

All figures in this note are from the schematic netlist of vco, in the osc
bench at the nine points (a header of the kit's corner sections with
-40, 27 or 125 C), and in its settling check at ss, -40 C and ss, 125 C.
