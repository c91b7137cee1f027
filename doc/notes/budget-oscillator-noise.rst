Oscillator phase noise over its budget
======================================

1. Failure
----------

The jitter budget puts the random jitter of the 200 MHz clock at 28.06 ps
at tt, 27 C, 35.18 ps at ss, 125 C and 27.85 ps at ff, -40 C, against
the 10 ps row (budget runs tt_27C, ss_125C and ff_-40C of model/budget.py,
schematic, estimates from simulated sensitivities and device noise). The
plan allows 6.8 ps to the oscillator with L(1 MHz) at most -97 dBc/Hz at
800 MHz. The free-running oscillator reaches -81.7 dBc/Hz at tt, 27 C.
The filter resistors (1.41 ps together) and the pump (1.07 ps) sit close to
their plan figures of 1.3 and 1.0 ps, at a loop gain of 1.18.

2. Cause
--------

Two parts of the oscillator each miss the budget on their own. The table
below splits the free-running phase noise at 1 MHz (run tt_27C).

.. list-table::
   :header-rows: 1

   * - Part
     - L(1 MHz) at 800 MHz
     - Jitter in the loop
   * - Tail reference, V-to-I and bias block (tuning path)
     - -83.1 dBc/Hz
     - 23.77 ps
   * - Ring devices
     - -87.6 dBc/Hz
     - 14.73 ps
   * - Ring devices, white noise alone
     - -88.5 dBc/Hz
     -

The tuning path carries the noise of every device that sets the tail current,
and the ring turns the current's relative noise straight into frequency noise.
At 1 MHz the largest shares of the free-running noise are the tail reference
diode XMref (27.5%, mostly flicker), the bias block's mirror diode XMnd at 5
uA (24.3%, mostly thermal, copied up by the mirror ratios), the tails XMt1 to
XMt3 (14.0%, mostly thermal noise that the pair steers to one output at a
time) and the bias output XMovco (6.7%). Within the ring, the tails give 54%
of its noise at 1 MHz and the input pairs 30%. The bias line has no filter,
although the plan's budget assumes one below 100 kHz.

The ring's white floor alone is above -97 dBc/Hz as well, so a quieter bias
does not close the row by itself.

The revised oscillator (amplifier-loop V-to-I, tail reference diode at
l=0.5) gives 28.62 ps at tt, 27 C, 24.38 ps at ss, 125 C and 32.22 ps at
ff, -40 C, with L(1 MHz) of -80.7 to -80.9 dBc/Hz (budget runs of the same
command on that revision). Its tail reference diode XMref alone gives 47%
of the free-running noise at 1 MHz at tt and 55% at ff, mostly flicker, and
the tails 20 to 22%.

3. Fix
------

The fix belongs to the oscillator and bias blocks and is not made here. The
figures point at these changes, each to be judged with the budget at all
three corners:

- The fixed part of the tail current is filtered below about 100 kHz, with
  the tuning part kept fast, because the loop needs the V-to-I's bandwidth.
- The bias chain starts at a higher current and copies up by smaller ratios,
  so that its small-current devices no longer set the relative noise.
- The tail reference diode gets more gate area against flicker, and the tails
  a larger overdrive against thermal noise.
- The ring's white floor needs more current into proportionally more node
  capacitance, about 3 dB for each doubling at the same frequency.
