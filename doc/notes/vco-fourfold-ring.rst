Fourfold ring with wire loads
=============================

1. Design
---------

The oscillator is the fourfold ring of the note on the oscillator's phase
noise (sections 7.1 and 9.1). The ring, the tail reference, the fixed tail
part and the V-to-I output are four times as wide as in the second attempt,
XRvi is a quarter as long, the unit and fixed MIM capacitors have twice the
side, and each unit switch is one device of four fingers. The ring's
currents are those of that note and are not changed here.

The schematic now carries a wire estimate on every internal net, from the
oscillator floorplan sketch of the floorplan document (section 2), at
0.2 fF/um. The ring nodes r1p to r2n get 30 fF each, r3p and r3n 46 fF for
their return route to stage 1, and each unit node 1 fF. The other nets get
2 to 48 fF.

The fixed capacitors take the ring nodes' wire back. Each is smaller by its
node's wire estimate and by 7 fF more, which is the 1 fF of the seven open
unit nodes in the top band. The table below gives the sizes, with the
capacitance at tt.

.. list-table::
   :header-rows: 1

   * - Capacitors
     - Before
     - Now
   * - XCf1p to XCf2n (r1, r2)
     - 9.34 um square, 180.1 fF
     - 8.31 um square, 143.1 fF
   * - XCf3p, XCf3n (r3)
     - 9.34 um square, 180.1 fF
     - 7.82 um square, 127.1 fF

The unit capacitors and their switches keep their sizes. The step from one
band to the next depends on the units against the whole node load, and the
trim gives that load back, so the steps return to their former ratios. The
three stages also carry equal loads again, although r3's route is the
longest.

2. Runs
-------

Each run below is ``signoff sim signoff/stillock.toml osc --corner tt,ss,ff
-j 1``, the oscillator bench at the nine points on the schematic netlists of
vco, div2 and bias. Run R0 is the fourfold ring as it was committed, R1 adds
the wire estimates, and R2 adds the trimmed fixed capacitors. Least a is the
smallest half-range over the eight bands and Tail the least tail headroom at
VH. The first table gives run R0.

=========== ====== ======= ======= ====== ======== =======
Point       fmin   fmax    Overlap Step   Least a  Tail
            (MHz)  (MHz)   (%)     (us)            (V)
=========== ====== ======= ======= ====== ======== =======
tt, -40 C   376.7  1574.0  33.6    22.55  0.1063   0.321
tt, 27 C    351.8  1432.2  41.1    26.20  0.1172   0.373
tt, 125 C   344.6  1321.4  45.5    33.17  0.1207   0.433
ss, -40 C   264.0  1192.4  24.2    45.84  0.0962   0.171
ss, 27 C    246.7  1101.8  34.6    45.48  0.1148   0.231
ss, 125 C   241.9  1025.2  43.3    45.67  0.1257   0.304
ff, -40 C   560.7  2085.8  41.1    15.91  0.1084   0.473
ff, 27 C    523.3  1897.9  46.3    19.01  0.1144   0.514
ff, 125 C   510.0  1746.5  48.1    23.21  0.1139   0.555
=========== ====== ======= ======= ====== ======== =======

The wire estimates alone (run R1) gave the figures below.

=========== ====== ======= ======= ====== ======== =======
Point       fmin   fmax    Overlap Step   Least a  Tail
            (MHz)  (MHz)   (%)     (us)            (V)
=========== ====== ======= ======= ====== ======== =======
tt, -40 C   369.0  1477.4  37.0    25.40  0.1075   0.321
tt, 27 C    344.2  1343.7  43.8    26.68  0.1182   0.370
tt, 125 C   337.1  1242.0  47.8    33.72  0.1216   0.430
ss, -40 C   258.5  1127.5  27.3    48.20  0.0978   0.168
ss, 27 C    241.9  1038.1  37.7    43.87  0.1158   0.230
ss, 125 C   237.3  965.6   45.9    49.27  0.1263   0.303
ff, -40 C   547.0  1950.8  43.9    16.70  0.1091   0.473
ff, 27 C    511.4  1777.6  48.8    19.58  0.1157   0.512
ff, 125 C   498.5  1639.6  50.2    24.43  0.1146   0.555
=========== ====== ======= ======= ====== ======== =======

The top band at VH ran 5.4 to 6.5% slower at the nine points and band 0 at
VL 1.9 to 2.4% slower. With the trim (run R2) the figures are these.

=========== ====== ======= ======= ====== ======== =======
Point       fmin   fmax    Overlap Step   Least a  Tail
            (MHz)  (MHz)   (%)     (us)            (V)
=========== ====== ======= ======= ====== ======== =======
tt, -40 C   379.6  1578.5  34.2    25.58  0.1062   0.322
tt, 27 C    353.7  1436.3  41.2    27.25  0.1171   0.372
tt, 125 C   346.2  1324.9  45.7    34.34  0.1207   0.432
ss, -40 C   266.5  1203.7  24.0    49.77  0.0964   0.170
ss, 27 C    248.7  1113.2  34.6    47.94  0.1146   0.230
ss, 125 C   243.7  1035.8  43.2    46.94  0.1253   0.304
ff, -40 C   562.1  2073.4  41.5    16.61  0.1077   0.473
ff, 27 C    524.7  1887.9  46.7    19.53  0.1147   0.513
ff, 125 C   511.2  1737.2  48.4    24.76  0.1139   0.555
=========== ====== ======= ======= ====== ======== =======

Against R0 the top band runs 0.3% faster at tt, 0.9 to 1.0% faster at ss and
0.5 to 0.6% slower at ff, and band 0 runs 0.2 to 0.9% faster. The spread
comes from the MIM capacitance, which is highest at ss and lowest at ff,
while a wire estimate is the same at every corner. The limits are met at
every point with at least the margins that the project keeps (3% on the
range, so fmax_mhz at least 948 and fmin_mhz at most 660): fmax_mhz is at
least 1035.8 MHz (ss, 125 C), fmin_mhz at most 562.1 MHz (ff, -40 C),
overlap_pct at least 24.0% (ss, -40 C) and band_step_us at least 16.61 us
(ff, -40 C). The band steps are 3 to 13% longer than in R0, because the gate
nets sw1 to sw7 add 45 fF each to their slew capacitors.

The gain at 800 MHz of every band that reaches 800 MHz inside the window is
given below for R0 and R2.

=========== ===== ======================= =======================
Point       Band  R0, VL / VMID / VH      R2, VL / VMID / VH
                  (MHz/V)                 (MHz/V)
=========== ===== ======================= =======================
tt, -40 C   3     484.7 / 383.5 / 309.7   479.7 / 382.7 / 311.8
tt, -40 C   4     470.4 / 374.4 / 303.9   470.9 / 374.4 / 303.6
tt, 27 C    4     502.4 / 399.4 / 324.9   503.1 / 399.5 / 324.6
tt, 125 C   4     500.3 / 401.9 / 330.5   499.7 / 402.2 / 331.4
tt, 125 C   5     495.8 / 396.5 / 324.3   495.1 / 396.5 / 324.7
ss, -40 C   5     489.8 / 368.8 / 279.8   489.3 / 368.2 / 279.2
ss, 27 C    5     523.5 / 410.3 / 328.4   523.9 / 410.5 / 328.3
ss, 27 C    6     506.2 / 396.1 / 315.7   506.4 / 395.5 / 314.6
ss, 125 C   6     545.0 / 427.7 / 343.6   544.8 / 427.3 / 343.1
ss, 125 C   7     528.5 / 413.0 / 329.6   528.5 / 412.3 / 328.4
ff, -40 C   1     458.5 / 371.3 / 307.4   457.8 / 370.8 / 307.1
ff, -40 C   2     452.6 / 366.9 / 303.9   453.8 / 366.8 / 302.8
ff, 27 C    1     469.6 / 381.6 / 317.4   473.3 / 382.1 / 315.7
ff, 27 C    2     475.6 / 380.0 / 310.7   473.2 / 379.5 / 311.4
ff, 125 C   2     453.8 / 369.4 / 307.3   455.6 / 369.2 / 305.8
ff, 125 C   3     454.7 / 366.5 / 301.9   453.4 / 366.2 / 302.1
=========== ===== ======================= =======================

The gains moved by at most 1.0% from R0 to R2, in the same bands.

3. Against the noise note
-------------------------

Section 9.5 of the note on the oscillator's phase noise gives the fourth
attempt at ss, -40 C and ff, -40 C, from runs on a copy of the repository.
R0 runs the same oscillator and reads band 0 at VL higher by 3.0% and 2.8%
(264.0 against 256.3 MHz, 560.7 against 545.6 MHz) and the top band at VH
higher by 0.9% (1192.4 against 1181.5 MHz, 2085.8 against 2067.6 MHz). The
overlap reads 24.2 against 22.5% and 41.1 against 40.2%, and the band step
45.84 against 46.18 us and 15.91 against 15.55 us. The tail headroom
(0.171 and 0.473 V) and the least a (0.0962 and 0.1084) agree within
0.002 V and 0.0001. The cause of the 3% at the bottom of the range was not
traced. Section 9.5 gives no gains from the osc bench.

4. Run time
-----------

One osc bench point took 149 to 206 s of CPU. The nine points took 1550 s
in R0, 1667 s in R1 and 1652 s in R2, and each run lasted 16 to 18 minutes
with one point at a time. The bench runs two ring sessions of a point side
by side, and its switch-driver run goes beside them for about 50 s, so a
point holds three ngspice processes for that time.

5. Settling check and divider
-----------------------------

The settling check of the osc bench reruns every reading of a point with a
transient three times as long and reports the largest change. It was run on
the final netlist of R2 with ``signoff sim signoff/stillock.toml oscsettle
--corner ss`` (ss, 125 C, 1.71 V) and once more with ``--at temp=-40``. The
table below gives its figures against the bench's 0.5%.

============= ================= =========
Point         settle_diff_pct   CPU (s)
============= ================= =========
ss, 125 C     0.151             582
ss, -40 C     0.114             536
============= ================= =========

The divider bench was run on the same netlist with ``signoff sim
signoff/stillock.toml divider --corner tt``. Its figures are given below.
The reach ratio is the chain's highest clock over the top band at VH.

=========== ========== ============ ============ ============
Point       duty_pct   Top band     Chain limit  reach_ratio
                       (MHz)        (MHz)
=========== ========== ============ ============ ============
tt, -40 C   49.883     1578.1       3475.8       2.202
tt, 27 C    50.120     1435.6       3574.5       2.490
tt, 125 C   50.363     1325.5       3727.8       2.812
=========== ========== ============ ============ ============

The 20 mismatch samples at tt gave a duty cycle of 49.901 to 50.328%
(sigma 0.102), inside the 49 to 51% row, and the divider_reach row asks
for at least 1.1. The bench was not run at ss or ff.

6. Failures
-----------

6.1 Range lost to the wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the wire estimates alone (R1), fmax_mhz fell from 1025.2 to 965.6 MHz
at ss, 125 C. The range_high row still held, but with 1.9% above the 948 MHz
that the project's 3% margin asks for. The ring nodes' 30 to 46 fF and the
open unit nodes' 7 fF add about 6% to a top-band node of about 0.7 pF. The
fix is the trim of section 1, which brought fmax_mhz at ss, 125 C back to
1035.8 MHz.

6.2 Half-range and alpha at ss, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In every run the least half-range a at ss, -40 C (0.0962 to 0.0978) is
below the plan's 0.10, and alpha there falls to 0.429 to 0.438 against the
plan's 0.5, with the tails 0.168 to 0.171 V above saturation. Both come
from the ring's currents and the V-to-I, which the capacitors do not touch,
and they stand as the datasheet records them for the former ring (section
6.1). The highest alpha over the nine points reads 0.652 in R0 (ss, 27 C),
0.672 in R1 (ss, 125 C) and 0.659 in R2 (ss, 27 C and ff, 27 C), just above
the plan's 0.65. R0 and R2 differ by at most 1% in frequency, so that end lies
within the reading's scatter.

All figures in this note are from the schematic netlists with estimated wire
loads where stated. No layout of the oscillator exists.
