Model integration step
======================

1. Check
--------

The model advances the filter and the feedback phase every 1 ns. Each
scenario was run once at that step and once at 0.1 ns, with the parameter
set tests/cases/model_params.txt and the default seed, through
model/sim.py. The results are listed in the table below.

============================================ ============ ============
Run                                          Step 1 ns    Step 0.1 ns
============================================ ============ ============
coldstart, 27 C: cold_start_us, band         93.859, 4    93.859, 4
relock, 100 us standby: relock_us            0.76         0.76
ramp, 20 C/ms: ramp_flags, ramp_band_steps   0, 2         0, 2
ramp: CPU time                               20.7 s       234 s
step, +2 ns at VMID: phase at cycle 5        875.853 ps   875.907 ps
step, +2 ns at VMID: phase at cycle 20       -202.901 ps  -202.838 ps
step, +2 ns at VMID: vctrl after 100 cycles  0.899948 V   0.899949 V
============================================ ============ ============

Over all 100 cycles of the step runs the two steps differ by at most
0.84 ps for a 2 ns start with vctrl at VMID, and 1.19 ps for a -2 ns start
from 0.8 V, under 0.06% of the start. The 1 ns step is kept.

2. CPU time
-----------

The full temperature ramp (-40 to 125 C and back at 20 C/ms, 16.5 ms or
825,000 reference cycles after a cold start) took 20.7 s of CPU on one
core in Verilator 5.046, built with -O3 and -CFLAGS -O2. The build takes
about 30 s more.

All figures are from the real-number model, not from a schematic.
