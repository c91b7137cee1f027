Search wait against the slowest band_fast step
==============================================

1. Failure
----------

A search trial that measures a band still moving after its band_fast step
reads the sign of the band it came from. The first plan waited 128
reference cycles (2.56 us), while band_fast steps of up to 6.19 us were
measured at ss, 125 C.

2. Check
--------

The logic bench cases slow_band_fast_band5_-1.25% and
slow_band_fast_band3_+1.25% use band_fast steps that take 6.19 us from
start to end at every temperature, with the band set shifted so that the
search crosses the target between two trials. In a copy of the RTL whose
default search wait was cut to 128 cycles, the first case kept band 6
instead of 5, and the second kept band 1 instead of 3 and never locked
(three restarts in 400 us). With the default wait of 512 cycles (10.2 us)
both cases kept the right band and locked 84 us after reset.

3. Fix
------

The search wait is 512 cycles by default and can be set to 256, 1024 or
2048 cycles in the detector register, so that a corner with slower steps
can be served.

4. Slower steps of the present band set
---------------------------------------

The band_fast step of the present oscillator takes longer than the default
wait at ss. The model bench of the sign-off run (schematic netlists) gives
its 10% and 100% points at 8.13 and 11.11 us at 27 C and at 9.78 and
12.63 us at 125 C, against 10.24 us for 512 cycles. A cold start of the
model at ss, 125 C read band 6 at 577.5 MHz and band 7 at 632.9 MHz
(755.2 and 883.2 MHz when settled), kept band 7 by elimination and set the
calibration-failure status, although band 7 holds 800 MHz in the window
there. At ss, 27 C the first trial of band 6 read 710.4 MHz against
822.2 MHz and the search still ended in band 6. With a default wait of 1024
cycles in a copy of the logic, every trial at ss, 27 C and 125 C read the
settled band, no status was set, and a cold start took 135 us instead of
84 us. The default wait and the slow step of the logic bench
(SLOW_FAST_STEP, 6.19 us) are still the old ones.

All figures are from the real-number model around the register-transfer
logic. The model parameters of section 4 come from block runs of the
schematic netlists.

5. Fix of the slower steps
--------------------------

The oscillator's band_fast current was raised instead of the wait. The
fast part of the slew reference diode was narrowed from 2.62 to 0.87 um
and the slow part widened to keep 42 um in all, so that band_fast copies
48 times the tracking current instead of 16 times, and the tracking steps
do not change. In the block runs of the model bench at ss on the schematic
(a scratch run of bench/model.py's measure_temperature with the changed
oscillator), the band_fast step reaches 100% at 3.23 us at 27 C and at
3.71 us at 125 C, against the 10.24 us of the default wait, and the
slowest tracking step ends at 195.2 us against 195.3 us before. The logic
bench keeps its slow case of 6.19 us, which is now slower than any
measured step.

