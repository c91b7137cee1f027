Transistor loop stopped at the slow corner
==========================================

1. Failure
----------

In the first sign-off run, the ten-cycle transistor run of the loop bench at
ss, 125 C, 1.71 V stopped at 225 ns with "timestep too small" on an inner
source node of the bias block's islew stack (five long NMOS in series
carrying 1 uA). The tt and ff runs finished.

2. Cause
--------

The cause was not isolated. The inner nodes of the stack carry almost no
current at 125 C and see only junction capacitance, which is where the
trapezoidal method usually rings. The same deck ran to the end with the gear
method, and with the trapezoidal method and a node shunt, so the circuit
itself is not at fault.

3. Fix
------

The transistor decks of the loop bench keep the trapezoidal method and add
``rshunt=1e12``, a 1 Tohm shunt from every node to ground. It draws 1 pA at
1 V, far below the 15 nA that the filter leakage budget allows, and the
ss run then finished with the same cycle count as the gear run.

All figures in this note are from the schematic netlists, in the loop bench
of the first sign-off run and in reruns of its ten-cycle deck.

4. Largest step of the settling run
-----------------------------------

4.1 Failure
~~~~~~~~~~~

The settling run holds the oscillator and dividers as a fitted phase model,
and it ran at a largest step of 50 ps (STEP_FIT). In an earlier rerun of the
ff settling deck of the last sign-off run at that step, the phase error
alternated by 5 to 7 ps from cycle to cycle between cycles 60 and 90, and by
about 0.3 ps at 25 ps. Its lock_wander_ps of 7.87 ps, against 1.71 ps at tt,
was therefore set by the time step.

4.2 Runs
~~~~~~~~

The settling run was taken at 50, 25 and 12.5 ps at tt, ss and ff, each in
a loop bench run of its own from the same lock point, with the drift limit
and the 100 ps step in lock of the bench. The 25 ps runs are those of the
whole loop bench. The others left out the short transistor run
(``--settle-only --settle-step``) and ran their band runs one at a time
(``--ring-jobs 1``). The table below gives their figures. The times are
the wall times of the one-thread ngspice session up to the drift limit and
to the end of the small step. No other run of this work shared the
session's core, so they stand close to its CPU time.

====== ======= ====== ============== ===================== ============ ============= ====================
Corner Step    Cycles lock_wander_ps static_phase_error_ps To the limit With the step small_step_error_pct
====== ======= ====== ============== ===================== ============ ============= ====================
tt     50 ps   100    1.40           -15.80                297 s        358 s         33.43
tt     25 ps   100    1.17           -15.58                475 s        574 s         31.81
tt     12.5 ps 100    1.40           -16.02                808 s        970 s         32.68
ss     50 ps   125    1.06           3.85                  303 s        352 s         47.11
ss     25 ps   125    0.81           4.85                  531 s        640 s         46.68
ss     12.5 ps 125    0.86           5.00                  967 s        1113 s        45.61
ff     50 ps   100    2.51           -29.80                297 s        355 s         27.55
ff     25 ps   100    0.43           -29.26                484 s        571 s         24.58
ff     12.5 ps 100    0.37           -28.78                751 s        933 s         24.43
====== ======= ====== ============== ===================== ============ ============= ====================

The ten cycles before the small step (cycles 89 to 98 after enable at tt
and ff and 114 to 123 at ss, one cycle later than the lock window) read as
follows, in ps.

====== ======= ===========================================================
Corner Step    Phase error
====== ======= ===========================================================
tt     50 ps   -16.5 -16.2 -15.9 -15.7 -15.5 -15.4 -15.6 -15.3 -15.2 -15.1
tt     25 ps   -16.1 -15.9 -15.8 -15.6 -15.5 -15.4 -15.2 -15.1 -15.0 -14.9
tt     12.5 ps -16.6 -16.4 -16.2 -16.1 -15.9 -15.8 -15.6 -15.5 -15.4 -15.3
ss     50 ps   3.4 3.5 3.5 3.7 4.0 4.1 4.3 4.3 4.4 4.5
ss     25 ps   4.5 4.6 4.7 4.8 4.9 5.0 5.1 5.2 5.2 5.3
ss     12.5 ps 4.7 4.8 4.9 5.0 5.1 5.1 5.2 5.3 5.4 5.5
ff     50 ps   -30.5 -29.5 -29.7 -30.2 -30.0 -29.3 -30.4 -28.1 -29.8 -30.2
ff     25 ps   -29.4 -29.3 -29.3 -29.3 -29.3 -29.2 -29.0 -29.0 -29.2 -29.1
ff     12.5 ps -28.9 -28.9 -28.8 -28.8 -28.7 -28.7 -28.7 -28.6 -28.6 -28.6
====== ======= ===========================================================

4.3 Fix
~~~~~~~

STEP_FIT is now 25 ps. Halving it to 12.5 ps moves lock_wander_ps by 0.23,
0.05 and 0.06 ps and static_phase_error_ps by 0.44, 0.15 and 0.48 ps at tt,
ss and ff. At 25 ps and below the last cycles fall or rise smoothly, and
the wander is the remaining drift of 0.04 to 0.16 ps a cycle over nine
cycles. At 50 ps the ff run still jumps by up to 2.3 ps between
neighbouring cycles in its last ten, and by 6 ps at cycle 87, just before
them, so its wander is six times that at 25 ps. small_step_error_pct moves
by less than 1.1 points between 25 and 12.5 ps, and by 3 points at ff
between 50 and 25 ps.

The settling run to its drift limit takes 1.6 to 1.8 times as long at
25 ps as at 50 ps, and the small step adds 87 to 109 s. The whole loop bench
at 25 ps (``signoff sim signoff/stillock.toml loop``, commits b04272c and
6235b5a) took 10.3 minutes at tt, 11.4 at ss and 10.1 at ff on a machine
shared with other work, with short transistor runs of 486, 421 and 549 s,
well inside its limit of 110 minutes. At ss the settling run with its step
(640 s) now outlasts the short run and sets the bench's time, about 5
minutes more than at 50 ps. At tt and ff the two runs take about as long.
The whole CI was not run.

All figures in this section are from the extracted pfdcp with the other
blocks schematic, in runs at commit b04272c. The tt run at 25 ps is
``signoff sim signoff/stillock.toml loop --corner tt``. The ss and ff runs
at 25 ps are the whole loop bench with ``--ring-jobs 1``, and the runs at
50 and 12.5 ps are settle-only runs, each under a scratch copy of the
configuration that adds the options.
