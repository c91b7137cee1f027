Model bench over its CPU target
===============================

1. Failure
----------

The model bench is meant to take about 10 minutes of CPU a corner on one
core. At tt it took 924 s, split as in the table below. At ss the block
and oscillator runs alone took 743 s, and at ff, with the revised
oscillator bench functions, 714 s.

=============================================== ===========
Part                                            CPU
=============================================== ===========
pump, filter, flag delay and hysteresis decks   about 65 s
band curves and band step drivers, 3 points     about 560 s
model build and scenarios (ramp 30 s)           58 s
jitter budget                                   239 s
=============================================== ===========

2. Cause
--------

The oscillator runs are those of the oscillator bench, repeated at -40,
27 and 125 C: every band at VL, VMID and VH, five forced gate levels in
two bands and one 400 us driver transient a temperature. The model needs
all eight bands, because the cold start searches them, and the step
profiles at each temperature, because the ramp tracks through them.

3. Fix
------

None yet. The bench entry asks for 30 minutes. The block decks were cut
to what each figure needs (the leakage copy runs at 125 C alone), so the
remaining time lies in the oscillator runs and the jitter budget, which
are shared with their own benches and should be cut there.

All figures in this note are from the schematic netlists, in the model
bench runs with ``signoff sim signoff/stillock.toml model --corner tt`` and
``--corner ss`` and ``--corner ff``.
