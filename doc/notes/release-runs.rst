Release runs
============

1. pfdcp
--------

``signoff run signoff/pfdcp.toml --release`` was run once at commit
7d8259c, on the drawn block at tt, ss and ff. It printed the lines below,
and its last line is SIGNOFF PASS.

.. code-block:: text

   signoff 1.6c: pfdcp (analog, sky130); logs in build/signoff/pfdcp
   N/A   rebuilt      no [[rebuilt]] view is listed
   N/A   lef          no block is handed over with a LEF
   PASS  lock         2 of 2 items passed, 0 s
   PASS  pex          1 of 1 items passed, 5 s
           note: wire resistance is extracted only where parasitics = "rc"
   PASS  lvs          1 of 1 items passed, 5 s
   PASS  drc          1 of 1 items passed, 20 s
           note: density rules run only on cells with density = true
           note: antenna rules are not run
   PASS  spec         2 of 2 items passed, 102 s
           note: the project's own commands, whose figures are taken as printed: offset
           note: mismatch was not simulated
   N/A   goals        no [[goal]] has a bound
   PASS  faults       1 of 1 items passed, 7 s
   figures: pfdcp.area_um2=25808
   SIGNOFF PASS pfdcp: 6 passed; not applicable: lef, rebuilt, goals

2. stillock
-----------

``signoff run signoff/stillock.toml --release`` was run once at commit
f27a359, in a fresh clone with the locked files beside it, on the netlists of
that commit (pfdcp extracted, the other blocks schematic). The machine was
shared with the whole transistor loop at tt and, from its second half on,
with development runs of the model bench at three corners, the loop bench at
tt and the oscillator bench. The spec stage took 6729 s and the faults stage
2146 s. Its status lines were these, each cut at 160 characters, and its last
line is SIGNOFF FAIL.

.. code-block:: text

   signoff 1.6c: stillock (models, sky130); logs in build/signoff/stillock
   PASS  lock         2 of 2 items passed, 0 s
   FAIL  spec         23 of 27 items passed, 6729 s
           error reference_spur: 1 of 3 runs gave no value: at ff, the command of bench pump had not finished after 45 minutes (patience = 3 triples every time-out
           fail bandwidth: 1.299 MHz (at least 1.5, at most 3) at ss; 51 values from 1.299 to 2.968, 2 outside [open: best 1.30 to 2.97 MHz at ss in the sign-off r
           fail jitter: 17.765 ps (at most 10) at ss; 3 values from 15.022 to 17.765, 3 outside [open: best 15.0 ps at ff, 16.8 ps at tt and 17.8 ps at ss in the s
           fail ramp_tracking: 0 (at least 1) at tt; 3 values from 0 to 1, 1 outside [open: best 0 band steps at tt and at the fast-hot crossing over the ramp from
   N/A   goals        no [[goal]] has a bound
   FAIL  faults       1 of 3 items passed, 2146 s
           fail logic_drift_direction: no item of spec:logic_bench went from pass to fail (error logic_bench: 1 of 1 runs gave no value: at tt, the command of benc
           fail div2_narrow_latch_pullup: no item of spec:divider_reach went from pass to fail (error divider_reach: 2 of 9 runs gave no value: at tt temp=-40, the
   SIGNOFF FAIL stillock (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The lines headed N/A for logic, liberty, arcs, reference and rebuilt, and
the notes, are left out above. Three rows fail on the figures that
signoff/pending lists at that commit (bandwidth, jitter, ramp_tracking), so
the release bars, which allow nothing open, could not pass. The other
failures are time-outs: the pump bench at ff ran past its 45 minutes, and in
the faults stage the logic bench and the divider bench at tt, -40 C ran
past theirs, so two planted faults were not seen to fail. The same benches
finished inside their limits in the CI run at commit 025ce29, which had the
machine to itself, which points to the shared machine as the cause. The release run was not repeated on a quiet
machine.
