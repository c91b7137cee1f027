Band search neighbour by feedback count
=======================================

The band search runs three successive-approximation trials, each of which
takes the sign of the frequency error from the kind of the first
loss-of-lock flag after a release. The base that the successive
approximation ends on and the band above it are then compared by a count
of feedback edges, and the band whose count is nearer the count in lock is
kept. A base at either end whose sign still points outward sets the
calibration-failure status as before.

1. Failure
----------

The search used to keep the neighbour by comparing the number of cycles
before each band's first flag, and kept the band above on equal numbers.
That number carries the release offset d0, the ring's phase at release and
the flag delay T, and the design review shows it failing at ff
(RV2-05, DR-19). With T = 4.6 ns and d0 = 1.68 ns, bands at -6% and +11.9%
of the target both flagged on the same cycle and the band above was kept,
which must tune -10.6% and locks near VL.

The new logic bench cases of section 4 were run on a copy of the earlier
RTL. 20 of the 40 cases missed. Six of them are at the exact geometric
midpoint of two bands, where the earlier rule kept the band above on
purpose. In the other 14 the band above was kept although the band below
was nearer: the ff case at seed 22, every case with bands at -6.6% and
+11.2% at T = 4.0 ns with d0 = 1.7 ns and at T = 5.5 ns with either d0,
both targets 1% below a midpoint and both targets just below band 3's VH.

2. Cause
--------

Each compared band drifts 1.0 to 2.4 ns a reference cycle against the
reference, so its first flag comes 2 to 6 cycles after release, and one
cycle is 17 to 50% of that. A start offset of d0 plus up to one ring period
moves the first flag by a cycle in either direction, and T and d0 change
with corner and extraction while the logic holds fixed thresholds.

3. Fix
------

The last two trials (steps 2 and 3 of the search) also count the edges of
fb_half while the ring runs free at the preset with the pump off. The
count is made by rtl/stillock_fcount.sv inside the trial block, with one
counter on each edge of fb_half, so that one count is one feedback period.
The trial's settle and release sequence is unchanged: the dividers are
released on a rising reference edge with the pump off, and the PFD is
enabled on the following falling edge. The count's settings are listed in
the following table.

======================== ================ ==========================================
Setting                  Value            Note
======================== ================ ==========================================
Window                   256 cycles       gate from a clk_ref flop, opened 4 cycles
                                          after release
Count in lock            256              fb at 50 MHz, 0.39% a count
Gate synchroniser        2 flops          one pair on each edge of fb_half
Hold before the read     48 cycles        both counters stop within 36 cycles
Counter width            9 bits each      saturate at 511, sum of 10 bits
Stalled trial            count 1023       read as too fast
Counted trial length     309 cycles       after the band settle, against at
                                          most 261 for a first-flag trial
======================== ================ ==========================================

The gate enters each edge's domain through its own two flops, so each
counter counts its own edges that fall inside the window, and the sum is
within one count of 256 times the feedback frequency over 50 MHz. The sum
is read into the reference domain 48 cycles after the gate has fallen. A
live fb_half changes level within 9 reference cycles, because otherwise
the stall detector fires, so no bit can still move when it is read. A
trial that sees no feedback edge for 8 cycles ends at once as too fast,
with a count of 1023, so a stopped divider never wins the comparison.

The error of each candidate is the distance of its count from 256, and the
band above is kept only when its error is strictly smaller. An exact tie
keeps the base. The distance is taken on the count and not on its
logarithm. At the geometric midpoint of two bands 19% apart the band below
is nearer in frequency by 0.76% of the target (1.94 counts). Each count is
off by less than one, so after rounding the band below is never farther,
and the tie rule keeps it. The bench therefore expects the band below at
the geometric midpoint.

fb_half is now a clock of the flow. Its constraint is an 8 ns period, a
4.0 GHz ring, which lies above the divider chain's highest clock at every
corner (2.13 to 3.94 GHz in the divider bench of the sign-off run), and it
is asynchronous to clk_ref.

4. Cases and results
--------------------

Every figure of this section comes from the real-number model around the
RTL in the logic bench (``signoff sim signoff/stillock.toml logic``) on the
synthetic parameter file tests/cases/model_params.txt and copies of it,
with 19% band steps. The new cases are listed in the following table.
Release delay is the time from the releasing reference edge to the first
feedback edge, to which each case adds a seeded random fraction of a ring
period.

=============================== ========= ========= ========= ================ ======
Cases                           T (ns)    d0 (ns)   Seeds     Bands, target    Kept
=============================== ========= ========= ========= ================ ======
count_ff                        4.6       1.68      21, 22    4 at -6%,        4
                                                              5 at +11.9%
count_T, band 4 at -6.6%        4.0, 5.5  1.0, 1.7  31 to 33  5 at +11.2%      4
count_T, band 4 at +6.6%        4.0, 5.5  1.0, 1.7  31 to 33  3 at -10.4%      4
count_midway_band3, band5       5.0       model     11, 13    geometric        3, 5
                                                              midpoint
count_midway, target -1%, +1%   5.0       model     12        1% either side   nearer
                                                              of the midpoint
count_midway_ff                 4.6       1.68      11, 13    midpoint of 3    3
                                                              and 4
count_vh_band3                  5.0       1.68      14        1.5 and 2%       3
                                                              below VH
count_vl_band4                  5.0       1.68      14        1.5 and 2%       4
                                                              above VL
=============================== ========= ========= ========= ================ ======

A release delay of "model" is the model divider's own 0.4 ns plus a random
ring phase. The VL cases run on bands that tune 8% below their centre and
12% above it, because with the file's own bands (11.5% below) no target
within 2% of a band's VL is nearer that band's centre than the band
below's. Each case expects the band whose centre is nearest the target by
ratio, which agrees with the count rule in every case above, or the band
below at the exact midpoint.

The whole bench, 75 cases with the earlier ones, gave failures = 0 on the
new RTL (run build/dev/logic_2, 46 s of CPU). The counts read by the trials,
printed with the bench's +trace option on the same build, are given in the
following table against 256 times the band's frequency over 800 MHz.

================================ =========== ============ ======
Case                             Band        Frequency    Count
================================ =========== ============ ======
count_ff, seed 22                4           752.00 MHz   241
count_ff, seed 22                5           894.88 MHz   286
count_midway_band3, seed 11      3           733.36 MHz   235
count_midway_band3, seed 11      4           872.70 MHz   279
divider_stop_search              2           706.16 MHz   226
divider_stop_search              3           840.34 MHz   269
calfail_bottom                   0           1037.23 MHz  332
calfail_bottom                   1           1234.31 MHz  395
================================ =========== ============ ======

Every count is within one of its expected value (240.6, 286.4, 234.7,
279.3, 226.0, 268.9, 331.9 and 395.0). The Icarus test
tests/test_trial_count.py runs the trial block alone against a steady
fb_half and checks the count within one edge at five rates, an odd count
at some phase, saturation, the stalled and uncounted trials and the trial
length. Copies of the RTL with the falling counter moved to the rising
edge, with a window of 257 cycles and with a doubled single-edge count
each failed two to four of its tests.

The model's cold start from tests/cases/model_params.txt (coldstart
scenario of model/sim.py) took 93.86 us to lock before the change and
100.74 us after it, because the two counted trials last 309 cycles each.
The planted logic fault (drift tracking stepping the wrong way) still gives
failures = 3 in a patched copy of the tree. The reset test reads no unknown
output.

The flow (``signoff sim signoff/stillock.toml flow``, run build/dev/flow_2)
routed in 4.2 minutes with no violation, and its script counted 1802
cells with 14896 um2 of cell area. The worst setup slack is 1.245 ns (slow corner, pump_en to its
port, as before), and the worst hold slack 0.103 ns (fast corner, in the
falling-edge gate synchroniser of the count). The worst fb_half path is
the falling-edge counter's carry chain, with 1.70 ns of setup slack at the
slow corner.

5. Flow failure
---------------

The first flow run with fb_half as a clock (run build/dev/flow_1) stopped
in the final report and was ended after 13 minutes with the report still
waiting. fb_half was still listed with the analog flags, so it carried an
input delay on clk_ref and a maximum delay, and the report timed that as a
data path through fb_half's clock tree to a dummy load cell (clkload22) of
clock tree synthesis. The flow's worst-path picture then failed on that
cell's unconnected output (GUI-0111) and the report never finished. fb_half
was taken off the list of flags, and its stall sample is cut from clk_ref
by the clock groups. The next run finished with the figures of section 4.

6. Status
---------

The fix is in the RTL, and the logic bench, the reset test and the flow
meet their rows with it. Neither the loop bench's transistor runs nor a
whole sign-off run have been made with the new logic, and the model bench
was not run. The loop bench
starts its controller in WAKE after a search, so its runs do not reach the
count. The datasheet's description of the search and the flow note's
constraint table still describe the first-flag choice and fb_half as a
flag input.
