Lock run with every block on transistors
========================================

1. Method
---------

The loop bench runs a third transient beside its settling run and its short
transistor run, on a core of its own: every block on transistors, pfdcp
extracted, started in lock. It is built only from figures that exist before
the settling run ends.

* Lock voltage. Two runs of the core with the pump and PFD off hold vctrl at
  the fitted oscillator's lock point and 1 mV above it. The dividers are
  released at 300 ns, once the ring has settled, and the feedback period of
  each run is read over its edges 2 to 5. The control voltage of a
  20.000 ns period is interpolated between the two, and the feedback edges
  of the first cycles with it. Where the result lies more than 2 mV outside
  the pair, a second pair is run around it. The two runs go side by side.
* First edges. The controller's release cannot place the first edges in
  lock, so the controller's pins come from sources through the same kit
  buffers. The PFD and pump are enabled three quarters of a period after
  the second feedback edge, and the reference source is delayed so that its
  edge reaches the PFD pin at the pump curve's zero-charge skew before the
  third.
* Held cycles and step. Twelve cycles are held, and a run whose held cycles
  drift more than 2 ps a cycle fails as not in lock. The reference then
  arrives 100 ps late, and 20 cycles follow.
* Twin. The same deck with its step armed after the end runs once more. Its
  held cycles must match the lock run's within 0.5 ps. The run's answer to
  the step is the stepped sequence less the twin's.
* Model. From the run's filter state (C1, vcp and vctrl) one cycle before
  the step, read 5 ps before that cycle's first pin edge, the model runs
  twice, stepped and not, and its answer is the difference. The model's
  phase frame is the zero-charge skew, and its frequency scale is fitted so
  that it replays the held cycles from their own starting state.
  transistor_small_step_pct is the largest difference of the two answers in
  percent of the step. The gain ratio r is the scale on the model's pump
  charge (its DC current and its measured curve together) that fits the 20
  cycles best, by a grid from 0.3 to 3 and a golden-section search to 0.2%.
  bandwidth_in_lock_mhz is the loop equations' bandwidth at every carrier
  point of the corner's temperature with the pump's slope at lock times r.

The whole run (`make loop-full`) is compared the same way from its kept
state (build folder, full_state.json), with the line through its last ten
held cycles as its twin, because it is settled to 0.2 ps a cycle before its
step. `python3 bench/loop.py --compare FOLDER` makes the comparison again.

2. Failures met
---------------

The first comparison fitted both the model's frequency scale and a phase
offset to the held cycles, and measured the step against them. At tt it read
10.9% with a gain ratio of 0.853, and the fitted model still missed by
7.8%. The held cycles were not settled: the pump bench's zero-charge skew
(27.4 ps) is not exactly the loop's own equilibrium (about 21 ps at tt), so
the phase moved from 26.4 to 15.1 ps over the twelve held cycles. The two
fitted figures traded against each other, and the model replayed the held
cycles with its vctrl 0.39 mV away from the run's. With the twin the slow
motion drops out of both answers, and the same data read 1.69% with a gain
ratio of 1.027. The twin costs one more transistor run of the same length.

The first ring runs released the dividers at 5 ns and read the period over
edges 4 to 7. At tt the ring's period still shrank by about 1 ps a cycle
over its first four edges, and at ss, 125 C by 3 to 7 ps a cycle after
150 ns, so the held cycles there drifted by 8.3 ps a cycle and the run
failed as not in lock. The ring's bias and tuning nets settle slowly from
the operating point, so the dividers are now released at 300 ns.

At ss the lock run still fails as not in lock after three recorded
attempts. Released at 5 ns, with the period read over edges 4 to 7, its held
cycles drifted by -8.33 ps a cycle. Released at 300 ns, with the period
read over edges 2 to 5, they drifted by -3.16 ps a cycle (19 ps step, a
second pair of ring runs 3 mV from the fitted lock point). With the period
taken from the line through the ring runs' periods at the middle of the
held cycles, since the ring's period still shrank by about 1 ps a cycle
after 300 ns, they drifted by -11.89 ps a cycle: right after the pump is
enabled the period falls by a further 15 ps and recovers over about ten
cycles, which the ring runs with the pump off cannot show. That reading was
dropped for the mean over edges 2 to 5, the method of the runs at tt and
ff. The cause of the step in period at enable is not traced. A run not in
lock prints the failure, and its two rows go unmeasured at that corner while
the loop bench's other rows stand. In the fresh-clone CI run at ebf733e,
with the same method, the lock run at ss held with a drift of 0.851 ps a
cycle, because its lock point there came out differently from the
development run's, so the failure at ss depends on the start and was not
traced further.

With the release at 300 ns every corner stopped with a time step too small
at 75 ns at a 20 ps largest step, on the branch of the out_en pin's source,
and ran through at 19 ps. The lock side therefore runs at 19 ps, and where
ngspice stalls it is run again whole at 95% of the step, as the short run
is, because every run of it must keep one step.

3. Results
----------

The table below lists the development runs of the lock side alone
(``bench/loop.py --lock-only`` on the headers and extracted netlists of
signoff runs at the three corners, 19 ps largest step, dividers released at
300 ns, period read over edges 2 to 5), pfdcp extracted and the other blocks
schematic. The bandwidth is over the carrier points of the corner's
temperature at the fitted gain ratio.

====== ============ ============== ============ ================== ================ ==========
Corner Held drift   fb alternation Gain ratio   transistor_small_  Bandwidth in     Wall time
       (ps a cycle) (ps)                        step (%)           lock (MHz)       (s)
====== ============ ============== ============ ================== ================ ==========
tt     -0.759       -0.097         1.008        1.73               1.987 to 2.205   681
ss     -3.16        not read       not read     not read           not read         about 960
ff     -0.286       -0.228         1.004        2.10               2.116 to 2.324   716
====== ============ ============== ============ ================== ================ ==========

The whole run at tt (datasheet, section 8) was compared the same way from
its kept state and agrees within 1.46% at a gain ratio of 1.004, and its
answer to the step lies within 1.3 ps of the lock run's at tt at every
compared cycle. Its held offset was 16.3 ps with a drift of 0.138 ps a
cycle, where the lock run at tt started at the pump bench's zero-charge skew
of 27.4 ps and drifted by -0.76 ps a cycle.

At tt and ff the lock run and the model differ by at most 2.1% of the step,
and the gain ratio lies within 1% of 1, so no part was swapped between the
settling run and the lock run to locate a difference.

The fresh-clone CI run at ebf733e gave the figures below, pfdcp extracted
and the other blocks schematic.

====== ============ ============== ============ ================== ================
Corner Held drift   fb alternation Gain ratio   transistor_small_  Bandwidth in
       (ps a cycle) (ps)                        step (%)           lock (MHz)
====== ============ ============== ============ ================== ================
tt     -0.677       -0.010         1.003        1.88               1.992 to 2.202
ss     0.851        0.079          0.990        3.47               2.180 to 2.434
ff     -0.333       0.292          1.050        4.10               2.185 to 2.371
====== ============ ============== ============ ================== ================
