Band trials that never released the dividers
============================================

1. Failure
----------

In the first cold start of the model (coldstart scenario, 27 C, the
parameter set tests/cases/model_params.txt) every band trial read as too
fast after 0 cycles. The search walked down to band 0, set the
calibration-failure status, and the sequencer restarted three times in
2 ms without lock.

2. Cause
--------

The trial block raised its release output, but the sequencer kept its own
divider reset and PFD request registers at their search values, so the
dividers stayed in reset for the whole trial. With no feedback edge the
halved feedback clock never toggled, and the feedback sense read a stopped
divider on every trial.

3. Fix
------

The divider reset and the PFD request of the sequencer are now the
sequencer's own registers combined with the trial's release, so that a
trial releases the dividers on its rising reference edge and the PFD
follows on the falling edge. The same run then kept band 4 and locked
93.9 us after reset, and every case of the logic bench passed.

All figures are from the real-number model around the register-transfer
logic, not from a schematic.
