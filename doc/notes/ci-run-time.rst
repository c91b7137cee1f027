Sign-off run over its time
==========================

1. Failure
----------

``.ci/run`` took 54 minutes (3265 s) in a fresh clone on 8 cores, against
45 at most: the spec check 2242 s, the faults check 939 s (the filter
fault's three model bench runs), the rest 84 s. The spec check keeps every
core busy, so its length is the CPU time of all its benches over 8.

2. Cause
--------

Ring transients are most of that CPU time. Every bench that needs the
oscillator measures it again (benches share no results): the osc bench at
nine points, the model bench at three temperatures a corner, the loop and
pump benches for their lock points, and the model bench three times more in
the faults check. Bench CPU at tt in runs on this machine (``signoff sim``,
several benches side by side): osc 438 s a point, model 1643 s, loop 1117 s,
pump 331 s, divider 151 s a point. Four things cost more than they gave:

- Every ring run started up over 12 cycles of the top band, where the
  settling check showed 0.142% against the 0.5% allowed.
- The loop bench measured every band at its temperature, with the step
  profiles, only to find the lock point: about 40 ring runs. The lock
  searches of the loop and pump benches ran without a ceiling, at a time step
  set for 2.8 GHz and 20 ns of each band's nominal cycles, three times the
  cost of a planned run. The pump bench ran them in one session.
- The divider's reach bisection ran both ends of its range (1 and 6 GHz)
  first, nine runs a point where seven decide it.
- The model bench ran its scenarios one after another and held the jitter
  budget until the ring step fit was done, so that at a corner alone it left
  cores idle for minutes (367 s of wall time at ff), which the faults check
  pays three times.

3. Fix
------

- Start-up of 8 top-band cycles. The settling check on the present ring
  gave 0.160% at ss, -40 C and 0.091% at ss, 125 C (doc/notes/vco-envelope.rst,
  section 2). One ss, -40 C session of 20 band runs took 105 s against 146 s.
- The loop bench measures the probe band and the three bands around the
  carrier on the band-run plan (a first run of the top band sets its
  ceiling), beside the block runs, and its model file holds those bands and
  no step profile: the model's oscillator stops with an error if a run uses
  a band or a band step that its file lacks (tests/test_loop.py shows that a
  file with the locked band alone gives the same step run and that a cold
  start on it stops). The oscillator fit around the lock point uses the same
  plan. At tt its gain was 380.2 MHz/V against 389.8 with the old plan and
  381.2 with runs twice as long at half the step, so the planned runs read
  the gain closer, and model_error_pct fell from 5.76 to 4.73% in the
  ten-cycle comparison.
- The pump bench's lock search and gain runs follow the same plan in two
  sessions: 171 s of CPU at tt against 331 s, with the same phase offsets.
  Its gain at VMID read 404.8 against 391.0 MHz/V (the 20 mV steps make the
  gain sensitive to reading noise of 0.05%); the gain feeds only the spur
  estimate, which moved by 0.3 dB.
- The reach bisection runs the bottom of its range only when its first
  midpoint fails and the top only when every midpoint divides: seven runs a
  point, with the same figure (2.541 at tt, 27 C as in the sign-off run).
- The model bench writes its parameter file as soon as the three
  temperatures are measured and runs the relock, cold start and two
  temperature ramps side by side (the hot ramp in its own process, with the
  same figures), uses 8 and 3 band-run sessions at its own and the other
  temperatures, and starts the jitter budget's ring and noise runs before
  the ring step fit, whose fast part and lag the loop shaping takes at the
  end. At ff alone it took 321 s against 367 s of wall time. The first
  version of this stopped every estimate at the loop shaping, because the
  budget read its tuning noise into the name of the new argument; a model
  bench run at ss showed it before the sign-off run, and the argument is now
  tuning_fit. A model run's
  CPU time is now that of its own process: the 200 s printed for the ramp at
  tt before held the budget's ngspice runs that ended at the same time; the
  ramp itself took 53 s.
- alpha is read at bands 0, 4 and 7 (it falls with the band, 0.649 to 0.567
  at tt, 27 C over all eight in the sign-off run, 0.649 to 0.563 over the
  three), with 20 uA more in the tail reference instead of 6 uA, so that
  reading noise moves it less (band 0 at ss, -40 C read 0.566 and 0.612 in two
  runs with 6 uA). The top-band probe runs once as long as a planned run
  instead of twice.

4. Result
---------

``.ci/run`` on a fresh clone after the fix, with the drawn pfdcp's own
configuration added beside stillock.toml, took 47 minutes (2832 s): the
spec check 1949 s (from 2242 s), the faults check 840 s (from 939 s). It is
still over the 45 minutes allowed. The loop benches set the end of the spec
check: they start after the nine osc points and the pump's mismatch samples
(about 590 s in), and their settling and ten-cycle runs took 880 to 1040 s
each with every core busy. The faults check is set by two faults of about
14 minutes each, the filter fault's three model bench runs (836 s) and the
div2 fault's nine divider runs (807 s); the reach bisection now runs two
transients where the first midpoint and the bottom both fail, against one
before.

A second run of the same commit with twelve bench slots on the 8 cores
(``signoff run -j 12``), so that the loop benches and the filter fault's
three corners would start earlier, took 50 minutes (2983 s): the spec check
about 2030 s and the faults check 875 s. Every bench ran longer side by side,
and the loop benches started at 556 s against 588 s, so the slots were left
at the default.


5. With the extracted pfdcp
---------------------------

Once the models configuration simulated the extracted pfdcp, ``.ci/run`` on
a fresh clone with shared/ beside it, at commit 24fd468, ran the spec
check of stillock.toml for about 55 minutes, against 32 before. The loop
benches took 34 to 41 minutes a corner, their settling
runs 1755 to 1916 s and their ten-cycle runs 1375 to 1463 s with every core
busy, against 880 to 1040 s on the schematic pfd and cp. The pump benches
took 15 minutes at tt and ss, and at ff the bench passed its 20 minute limit
and was stopped before its last sweep, so reference_spur was not measured at
ff and the spec check of stillock.toml failed. signoff/pfdcp.toml
passed (SIGNOFF PASS). The whole run took 83 minutes (4956 s): the spec
check 3385 s, in which 20 of 27 items passed (the six pending rows and
reference_spur at ff), and the faults check 1532 s with 3 of 3 faults
caught, which ran beside a separate pump bench run at ff. The pump bench's
limit is now 45 minutes. A whole ``.ci/run`` with the new limit was not run
before this note was written. A separate
``signoff sim signoff/stillock.toml pump --corner ff`` with the new limit,
run beside the faults check, took 30 minutes with its 20 mismatch samples
and gave a reference spur of -85.3 to -70.2 dBc at ff.


6. With the controller in the loop runs
---------------------------------------

With the controller of rtl/ in the loop bench's runs, the short transistor
run grew from 10 to 24 reference cycles, so that the controller declares
lock and enables the output before the power is read, and the logic's flow
joined the spec check. Beside a sign-off run the flow took 18 minutes to
reach detailed routing, against 7.7 minutes for the whole flow alone, so
its bench limit is 60 minutes and the loop bench's 110. ``.ci/run`` in a
fresh clone at commit 025ce29 took 75 minutes (4478 s) and exited 0.
The faults check took 769 s. The loop benches' short runs took 1189 to
1655 s each in development runs on a lightly loaded machine. Two earlier
whole runs were stopped: one at commit 263f268, where the flow failed under
``make check`` (doc/notes/logic-flow.rst), and one at b8fc631, stopped after
31 minutes to raise the flow's limit.


7. With the fourfold ring, the tuning shaper and the wake runs
---------------------------------------------------------------

``.ci/run`` in a fresh clone at commit 7c8561c took 107 minutes (6452 s) and
exited 2. pytest passed 348 tests in 230 s, signoff/pfdcp.toml passed
(SIGNOFF PASS), and in stillock.toml the spec check took 4900 s with 28 of 31
items passed and the faults check 1521 s. The model bench, which now runs
the ring's wake at three temperatures (about 300 s of CPU each at tt), was
given 60 minutes, and the loop benches took about an hour each. The three
failed spec items were pending rows whose figures were met in that run
(bandwidth, jitter and ramp_tracking), which signoff fails as stale. The
failed fault was div2_narrow_latch_pullup: at ss, -40 C the faulty chain no
longer divided at the converter clock with the leaf wire loads in, and the
divider bench stopped on its duty measurement before it printed the reach.
The three rows were then removed from signoff/pending, and the divider bench
prints the reach when the chain does not divide at the converter clock,
with no duty figure. No whole run was made after those two changes.

Before that run, a development run of the model bench at tt, ss and ff at
once, with three ngspice sessions each, beside a release run, the loop bench
and the whole transistor loop, passed its 40 minute limit at every corner
and printed nothing, because the bench prints its figures at the end. The
wake runs add about 300 s of CPU a corner, so the model bench's limit is now
60 minutes. Alone at ss it took 10 minutes.


8. With the pump's charge curve and the small step in lock
-----------------------------------------------------------

The pump bench now measures the charge against skew at three levels, the
model bench at three levels and three temperatures, and the loop bench's
settling run takes a 25 ps largest step and a 100 ps step in lock at its
end. A fresh-clone ``.ci/run`` at commit b1f1b14 was stopped after 40
minutes, because the model bench at ss had failed on an out-of-memory kill
(doc/notes/model-bench-memory.rst). After the fix, ``.ci/run`` in a fresh
clone at commit 3b2f376, alone on the 8-core machine, took 54 minutes
(3225 s of wall time, 364 minutes of user CPU) and exited 0. pytest passed
387 tests, signoff/pfdcp.toml ended SIGNOFF PASS, and stillock.toml ended
SIGNOFF OPEN, its spec check passing 29 of 31 items in 2277 s (the two
failed ones, bandwidth and pump_gain_near_lock, on the pending list) and its
faults check 3 of 3 in 934 s. The loop benches' settling runs took 1152 to
1476 s with the small step. The 30-minute aim is still missed.


9. With the loop re-centred
---------------------------

With the pump at 31 uA, C1 of 60 pF and the even tuning slope, ``.ci/run``
in a fresh clone at commit 152c42a, alone on the 8-core machine with
HOME=/nonexistent, took 52 minutes (3147 s of wall time, 351 minutes of
user CPU) and exited 0. pytest passed 392 tests, signoff/pfdcp.toml ended
SIGNOFF PASS, and stillock.toml ended SIGNOFF OPEN, its spec check passing
30 of 31 items in 2228 s (the failed one, pump_gain_near_lock, on the
pending list) and its faults check 3 of 3 in 901 s. The 30-minute aim is
still missed.


10. With the tail resistors and the ramps from the window's edge
----------------------------------------------------------------

With the oscillator's tail resistors and wider loads, the pump 2% lower and
the model bench's two extra ramps from the window's edge, ``.ci/run`` in a
fresh clone at commit 714b4de, alone on the 8-core machine with
HOME=/nonexistent, took 61 minutes (3643 s of wall time, 403 minutes of
user CPU) and exited 0. pytest passed 392 tests in 372 s, signoff/pfdcp.toml
ended SIGNOFF PASS, and stillock.toml ended SIGNOFF OPEN, its spec check
passing 30 of 31 items in 2504 s (the failed one, pump_gain_near_lock, on
the pending list) and its faults check 3 of 3 in 1077 s. The spec check took
276 s longer than at 152c42a and the faults check 176 s longer; the two
extra ramps take 13 to 19 s of CPU each a corner and run beside the other
scenarios, so most of the difference was not traced to one bench. The
30-minute aim is still missed.

A second fresh-clone ``.ci/run`` at commit cc827d2, whose changes after
714b4de are documents and the crossings script, took 60 minutes (3577 s of
wall time, 408 minutes of user CPU) and exited 0, with the spec check of
stillock.toml passing 30 of 31 items in 2613 s and its faults check 3 of 3
in 942 s. Its table of rows matched that of 714b4de figure for figure.


11. With the lock run and the mismatch bandwidths
-------------------------------------------------

With the loop bench's lock run and its twin beside the settling run, and
the pump bench's samples at ss measuring their own slope, filter, gain and
lag, a fresh-clone ``.ci/run`` at commit ebf733e was started alone on the
8-core machine at 15:55. pytest passed 469 tests in 379 s and
signoff/pfdcp.toml ended SIGNOFF PASS. The run took 78 minutes
(4679 s of wall time) and exited 0, the spec check of stillock.toml taking
3836 s and its faults check 3 of 3 in 822 s. Its spec check passed 33 of 36
items: pump_gain_near_lock failed as listed, and two pending rows for the
lock run at ss were refused because nothing failed under them, so they were
removed after the run. The 50-minute aim is missed by 28 minutes. The lock side takes 681 to 716 s alone at tt and ff and
about 960 s at ss in development runs, inside the settling run's time, so
the growth comes from the added CPU load beside the other benches, about
1700 s of it in the pump bench's samples.


12. With the control half's repairs
-----------------------------------

The sign-off run of the landing at 2cf268c took 5106 s. With the band
search's feedback count, the band-step profiles up and down, the mid-step
relocks (six model scenarios a corner) and the edge-noise runs of the
budget (about 35 s of CPU a corner), a fresh-clone ``.ci/run`` at commit
60e22c0 was started alone on the 8-core machine at 22:14 with an empty
HOME. pytest passed 524 tests in 389 s and signoff/pfdcp.toml ended SIGNOFF
PASS. The run took 84 minutes (5023 s of wall time) and exited 0,
the spec check of stillock.toml taking 3887 s and its faults check 3 of 3
in 1118 s. Its spec check passed 33 of 34 items, and the one missed,
pump_gain_near_lock, is on the pending list, so the run ended SIGNOFF OPEN.
The model bench's CPU time at tt rose from 1498 to 2155 s in development
runs with two sessions; the rise was not split by run. The 30-minute aim
is still missed.


13. With the drawn oscillator
-----------------------------

With every bench of signoff/stillock.toml on the extracted vco and pfdcp,
their fingers joined (commit 11cb85d), and signoff/vco.toml beside it, a
fresh-clone ``.ci/run`` was started at 02:01 with an empty HOME, alongside
a few development runs of the oscillator. pytest passed 565 tests in
492 s. The run took 88 minutes (5281 s of wall time) and ended SIGNOFF FAIL
(doc/notes/vco-layout.rst, section 5). The spec check of stillock.toml
began at 02:02, the loop benches at 02:15 after the osc bench's nine
points, and the faults check took 1167 s. The osc bench of vco.toml at tt
did not finish within its 8 minutes beside the other runs, so its limit is
now 30 minutes. Magic's own extraction of the oscillator takes three times
the CPU time of the schematic, and the joined one about the same as the
schematic.

With the PLL's benches back on the oscillator's schematic and vco.toml
beside them, a fresh-clone ``.ci/run`` at commit f224624 was started alone
on the 8-core machine at 03:40 with an empty HOME. pytest passed 566 tests
in 507 s. The run took 95 minutes (5707 s of wall time) and exited 0.
signoff/pfdcp.toml and signoff/vco.toml ended SIGNOFF PASS, vco.toml's
spec check taking 519 s. The spec check of stillock.toml passed 33 of 34
items in 4424 s, the one missed (pump_gain_near_lock) on the pending list,
and its faults check 3 of 3 in 1265 s, so it ended SIGNOFF OPEN. The spec
check took 537 s longer than at 60e22c0, with the same benches on the same
netlists, beside vco.toml's three osc runs on Magic's extraction. The
60-minute aim is missed by 35 minutes.
