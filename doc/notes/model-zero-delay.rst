Model run stopped by a zero delay
=================================

1. Failure
----------

The model bench stopped at ss in the relock scenario and at ff in the
temperature ramp with Verilator's runtime error ZERODLY (a #0 delay executed
in a model built with --no-sched-zero-delay). The tt runs were not hit.

2. Cause
--------

The divider model schedules each feedback edge at the time that its
integrated ring phase reaches the next half period. When that time fell
less than half a femtosecond after the current tick, the computed delay
rounded to zero at the model's 1 fs precision.

3. Fix
------

An edge due within 1 fs of the tick is now taken at once, without a delay.
The ff parameter file of the failed run then gave the ramp at 20 C per ms
in 24 s of CPU with no flag, and every scenario ran at tt, ss and ff in the
sign-off run.
