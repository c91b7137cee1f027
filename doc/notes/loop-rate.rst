Transistor loop simulation rate
===============================

1. Measurement
--------------

The closed loop was run with every analog block on transistors, from the
schematic netlists at tt, 27 C, on one core while other simulations loaded
the machine. The deck holds about 630 MOSFETs: 565 in the core (the
oscillator alone has 165 after its parallel units were merged, the PFD
124) and the kit buffers that drive the reference and the control pins.

The measured rates are listed in the table below. The first two runs are
the ten-cycle run of bench/loop.py (255 ns, the dividers released at
25 ns).

=================== =============== ================= =========================
Largest time step   Time points     Time on one core  Note
=================== =============== ================= =========================
5 ps                51,160          977 s             first oscillator cut
20 ps               not recorded    296 s             second oscillator cut
5 ps                not recorded    4081 s            whole run, 855 ns, make loop-full
=================== =============== ================= =========================

2. Consequence
--------------

At 5 ps, 3 us of loop time would take about 3.2 hours a corner, far over
the 30 minutes that the specification allows. The loop bench therefore
uses the specification's two-run form at every corner:

* the settling run closes the PFD, pump, filter, bias and window
  comparators on transistors around an oscillator and divider chain that are
  fitted to the oscillator bench at the same corner (a quadratic band curve
  through three points 30 mV apart around the lock point, integrated as a
  phase in feedback cycles), and gives start_error_ps, lock_wander_ps and
  static_phase_error_ps;
* the ten-cycle run puts every block on transistors, starts at the fitted
  oscillator's lock point (beside the settling run, which used to set its
  start until the two runs were put side by side), releases the dividers on a
  reference edge and enables the PFD and pump on the next falling edge. It
  gives count_error, correction_sign, release_fb_ns and power_mw.

The ten-cycle run uses a 20 ps largest step (about 60 a ring cycle), which
is enough for the cycle count, the correction and the power, but not for
phase figures. The whole transistor run at 5 ps stays outside CI as
``make loop-full``, and its recorded result is in the datasheet.

3. Agreement of the two runs
----------------------------

In the first sign-off run the phase error of the ten-cycle run at tt fell to
0.04 of its start after ten cycles, against 0.19 in the settling run. The
fitted oscillator then came from one transient with three control levels,
which read part of the ring's settling as gain (doc/notes/loop-lock-point.rst).
With the fit taken from three separate transients, the two runs at tt fall
to 0.071 (transistors) and 0.048 (fitted oscillator) of their start after
ten cycles. The model agreement row will compare them directly.
