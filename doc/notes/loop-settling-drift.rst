Settling run judged while still drifting
========================================

1. Failure
----------

The settling run of the loop bench stopped after a fixed 100 reference
cycles. In the first sign-off run at ss its phase error was still falling
about 0.5 ps a cycle at cycle 100, so lock_wander_ps read the tail of the
settling (12.2 ps of the 20 ps limit) rather than the locked loop.

2. Cause
--------

After a phase step the type-II loop settles in two parts: the fast
correction at the loop bandwidth and a slow tail set by R1 and C1 (about
0.8 us, 41 reference cycles), whose size depends on the loop gain. The
step of about 2 ns leaves a tail of tens of ps at cycle 100 at a low gain.

3. Fix
------

The settling run is one transient in an ngspice pipe session. It is paused
every 25 reference cycles from cycle 100 on, and its phase errors are read.
The run goes on until the slope of the phase error over the last ten cycles
is under 0.2 ps a cycle, or until 400 cycles. The bench prints the number
of cycles that it ran and the slope, and judges lock_wander_ps and
static_phase_error_ps over the last ten cycles of that run.

In a run at tt of fixed length (200 cycles, before the pipe session was
written), the phase error fell from 2011 ps to -173 ps at cycle 22 and
stayed within 1 ps of zero from cycle 100 to cycle 150. It then rose to
19 ps within ten cycles and held there to cycle 200, with a slope of
0.004 ps a cycle. At cycle 145 (2.9 us after enable) the mean supply
current of the front end fell by about 0.4 uA for good and vctrl moved by
0.5 mV, so a block of the front end changes its operating point there. The
cause is not isolated.

With the pipe session, a later run at tt (pump, PFD and window comparator
netlists revised in between) stopped at cycle 125 with a slope of
0.014 ps a cycle and a static phase error of -10.5 ps, in 395 s. It did not
reach cycle 150, so the static phase error that the bench reports depends
on the point where the slope criterion ends the run as long as the front
end moves that late.

All figures in this note are from the schematic netlists, in two loop
bench runs at tt, each made with
``signoff sim signoff/stillock.toml loop --corner tt``.
