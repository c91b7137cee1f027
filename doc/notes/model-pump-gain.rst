Loop bandwidth on the pump's gain at lock
=========================================

1. Failure
----------

The model bench now takes the loop's phase detector gain from the pump's
charge against skew near lock instead of the DC current of the switches held
on. On the extracted pfdcp at tt, every one of the 15 bandwidth figures lies
outside the 1.5 to 3 MHz window, at 4.111 to 5.688 MHz, with loop gains of
1.94 to 2.44 against the window of 0.84 to 1.44. The phase margin is 55.86 to
61.04 degrees against its minimum of 55, and the worst jitter is 6.363 ps.
On the DC current, the same run gives bandwidths of 1.897 to 2.245 MHz,
phase margins of 62.96 to 63.28 degrees and 8.602 ps of jitter at the worst
point.

All figures come from one run,
``STILLOCK_SPICE_SESSIONS=2 signoff sim signoff/stillock.toml model --corner tt``.

2. Cause
--------

Within 40 ps of its zero-charge skew the drawn pump delivers 1.78 to 2.12
times the charge per unit of skew that its DC current gives, as the table
below shows. The loop was designed for a gain near the DC current, so at
each point the bandwidth is 2.0 to 2.6 times what the DC current gives, and
the margin is 2 to 7 degrees less.

=======  =====  ================  ==========  =====
Temp     Level  Slope at zero     DC current  Ratio
=======  =====  ================  ==========  =====
-40 C    VL     74.22 uA          41.62 uA    1.783
-40 C    VMID   82.43 uA          41.81 uA    1.971
-40 C    VH     80.32 uA          41.73 uA    1.925
27 C     VL     73.08 uA          39.98 uA    1.828
27 C     VMID   82.96 uA          40.16 uA    2.066
27 C     VH     80.69 uA          40.02 uA    2.016
125 C    VL     72.99 uA          37.51 uA    1.946
125 C    VMID   79.60 uA          37.64 uA    2.115
125 C    VH     78.18 uA          37.47 uA    2.086
=======  =====  ================  ==========  =====

3. Fix
------

None in the model. The pump is to be redrawn so that its slope at lock lies
within 0.9 to 1.1 times its DC current, and the model bench is to be rerun
on it. The model's own pump already follows the measured curve, so its
scenarios need no change when the pump does.

4. Result with the redrawn enable gates
---------------------------------------

With the pump's enable gates of attempt 1 in doc/notes/pfdcp-pump-gain.rst,
the slope at the zero-charge skew over the DC current is 1.24 to 1.37 at tt,
1.32 to 1.51 at ss and 1.21 to 1.32 at ff, and the bandwidth reads 2.53 to
3.25 MHz at tt, 2.25 to 3.70 MHz at ss and 2.53 to 3.04 MHz at ff, with
phase margins of 60.4 to 64.3 degrees and jitter of 6.9 to 8.0 ps (model
bench of the fresh-clone ``.ci/run`` at commit 3b2f376). The bandwidth row
stays in signoff/pending until the pump's gain near lock is settled and the
loop is re-centred on it.
