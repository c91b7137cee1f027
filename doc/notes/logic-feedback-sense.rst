Stopped divider read as a slow oscillator
=========================================

1. Failure
----------

A divider that stops leaves the PFD with reference edges alone. UP stays
high, so ref_fast is set on every cycle and fb_fast never is. Worked from
the phase slip per cycle (not simulated), a ring that runs 2 to 9% slow
gives the same pattern for 8 cycles or more between cycle slips, and a
ring over 15% slow gives it from the first cycle of a trial. The flags alone can therefore not tell a stopped divider from a
slow ring, and a rule built on them would step a slow band down.

2. Cause
--------

The tri-state PFD saturates when the feedback misses an edge, and its
flags carry the sign of the phase error, not the presence of feedback
edges.

3. Fix
------

The controller takes one more input, fb_half, the feedback clock divided
by two in a fifth div2 stage on fb. It is first sampled on the falling
reference edge, because in lock the feedback edge sits on the rising edge,
and then passes two rising-edge flops. When it has not changed for 8
reference cycles the feedback is taken as stopped. A trial then reads as
too fast with the largest error, and a running loop steps the band down
with band_fast and waits for the search wait before it looks again. Both
set the no-feedback bit of the band register.

The analog core must provide fb_half. In the model it toggles on every
rising feedback edge and is held low with the dividers. The logic bench
cases divider_stop_search and divider_stop_running (stop at 900 MHz with
the band set 25% fast) kept band 3, as the search should, and recovered
from a stop during lock.

All figures are from the real-number model around the register-transfer
logic, not from a schematic.
