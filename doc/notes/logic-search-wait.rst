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

All figures are from the real-number model around the register-transfer
logic, not from a schematic.
