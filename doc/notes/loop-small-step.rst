Small reference step in lock
============================

1. Method
---------

Once the settling run of the loop bench meets its drift limit, its
reference steps 100 ps later and the run goes on for 20 more reference
cycles in the same ngspice session. The step lies inside the least UP/DN
overlap of about 214 ps, so it probes the pump near lock, where both of
its switches conduct in every cycle.

The reference of the settling deck is the sum of two pulse sources, one on
the usual timing and one 100 ps later, selected by a DC source ``varm``
through a behavioural source that feeds the reference buffer. Both pulse
sources are in the deck from the start, so each keeps its breakpoints. The
session pauses three quarters of a period after the last settling pause,
where both pulses are low, and there sets ``varm`` to 1 with ``alter``. The
selector output does not move at that instant, and the next reference edge
comes 100 ps late. The bench then checks every reference interval at the
PFD pin from ten cycles before the step to the last compared cycle. Each
must be one period within 10 ps, except the stepped one, which must be one
period and 100 ps. The controller's pins are checked over the whole run as
before, so a loss of lock, a change of band or a stopped oscillator fails
the run.

The first stepped cycle and the 19 after it are compared with the model.
The transistor run's settled offset is the mean of the ten cycles before
the step, so no further cycles are needed. The model's step scenario starts
from the settled control voltage of the settling run with the step that
the transistor run saw against its own offset. A first model run gives the
model's settled offset, and the second starts from the step plus that
offset, so that both sequences start at the same distance from their own
settled offsets. small_step_error_pct is the largest difference of the two
sequences, each less its settled offset, in percent of the step, through
the same function as model_error_pct.

2. Results
----------

The table below lists the figures of the loop bench runs
(``signoff sim signoff/stillock.toml loop``) at commit b04272c at tt and at
commit 6235b5a at ss and ff, whose bench code differs only by a comment.
Each is from the extracted pfdcp with the other blocks schematic, the
settling run at a largest step of 25 ps, and the model with its DC pump
current. The step seen is the first stepped cycle less the settled offset
of the transistor run.

====== ========= ================= ============ ============ ====================
Corner Step seen Transistor offset Model offset Model Icp    small_step_error_pct
====== ========= ================= ============ ============ ====================
tt     -98.8 ps  -15.5 ps          -2.5 ps      40.16 uA     31.81
ss     -99.7 ps  4.9 ps            -4.0 ps      31.52 uA     46.68
ff     -98.4 ps  -29.2 ps          -0.8 ps      51.24 uA     24.58
====== ========= ================= ============ ============ ====================

Runs of the same script at b04272c at ss and ff, with the band runs one at
a time, gave the same figures to the printed digit. Every run held lock
through the step, and every reference interval was within 10 ps of its
expected length. Every other row of the loop bench was met at all three
corners.

An earlier run at tt, at commit 8603fe4, started the model from the step
less the transistor offset alone. That left the model's first cycle 2.5 ps
off its own offset and gave 30.84%, so the second model run was added.

Relative to their settled offsets, the phase errors at tt were the
following (ps).

========== ============================================================
Sequence   Cycles 0 to 9 after the step
========== ============================================================
Transistor -98.8 -68.8 -39.5 -20.2 -5.9 1.4 5.5 7.3 8.6 8.9
Model      -98.8 -83.2 -65.8 -50.4 -37.4 -26.6 -17.8 -10.6 -4.7 0.0
========== ============================================================

The transistor loop takes back 60% of the step in two cycles and the model
in four. This fits the pump bench's curve. Within 130 ps of the
zero-charge skew the extracted pfdcp delivers 1.23 to 2.19 times its DC
current per unit of skew at tt (signoff/pending, pump_gain_near_lock), and
the model's pump takes the DC current. The same runs agree within 3.7 to
8.7% on the 2 ns start step (model_error_pct), probably because most of
its cycles lie far from lock, where the pump delivers its DC current. That
was not checked.

3. With the measured curve
--------------------------

The model's pump now takes the pump bench's charge against skew at each
window level and temperature (doc/notes/model-pump-gain.rst), and pfdcp
carries the enable gates of attempt 1 in doc/notes/pfdcp-pump-gain.rst.
The loop bench was run again at tt, ss and ff at commit a258e28, with the
extracted pfdcp and the other blocks schematic, and its figures are given
in the table below.

====== ========= ================= ============ ==================== ================
Corner Step seen Transistor offset Model offset small_step_error_pct model_error_pct
====== ========= ================= ============ ==================== ================
tt     -99.2 ps  3.0 ps            -1.9 ps      1.78                 1.15 and 2.24
ss     -99.9 ps  11.4 ps           -2.8 ps      2.33                 1.98 and 4.12
ff     -99.4 ps  -4.4 ps           -0.6 ps      2.01                 1.17 and 3.75
====== ========= ================= ============ ==================== ================

At tt the transistor loop now takes back 60% of the step in three cycles,
as the model does, and both overshoot by about 12 ps. The row is met at
every corner. The model agreement on the 2 ns start step improved as well,
from 3.7 to 8.7% to 1.2 to 4.1%.

4. Test
-------

tests/test_loop.py runs the model's 100 ps step from the parameter file of
tests/cases/loop_tt.params as it is and with the pump current 1.5 times
higher. Through model_error_pct the two sequences differ by 21.13% of the
step, and the model against itself gives 0. Through the bench's own
comparison the scaled model gives more than 20% and the measured one less
than 1%. The row is only just sensitive to a factor of 1.5. The same
parameter file with the pump current divided by 1.5 gives 19.67%, inside the
row, and a factor of 2 gives 36.80%. Those two figures come from a scratch
run of the same functions and are not tests.

Further tests cover the sequencing. A stand-in for the ngspice session
checks that the step is armed in the low half of the reference after the
last settling pause and that the 20 compared cycles start at the first
stepped edge, and a lost reference edge fails the run. The armed reference
alone, run in ngspice through the bench's session, steps once by 100 ps
and keeps the falling edge before the step on its old timing.
``python3 -m pytest -q tests`` passed all 369 tests at commit 6235b5a.
