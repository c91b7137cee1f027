div2 loses its state in a long clock phase at ff, 125 C
=========================================================

1. Failure
----------

A chain of five div2 stages was driven at 200 MHz at ff, 125 C, 1.89 V. The
fourth stage, clocked at 25 MHz, toggled twice in each clock cycle, so q4 ran
at 50 MHz instead of 12.5 MHz. The same chain at 800 MHz divided correctly.

2. Cause
--------

After a rising clock edge that drives the state node low, node x of the input
latch floats low for the whole clock-high phase. The off series pull-up leaks
more than the off pull-down at the fast-hot corner, and x rose to about 0.5 V
in 15 ns. The evaluate stack then discharged y, and the output stage fought
its own pull-down, so the state node settled near mid-rail and q flipped. The
state node floats in the same way while the clock is low.

3. Fix
------

A half latch holds x low (an inverter on x driving a weak nfet, w=0.42 l=4),
and a weak inverter from q holds the state node (w=0.42 l=1). With both, the
chain divides correctly from 200 MHz at ff, 125 C at 1.89 V and 1.71 V, with
12.5 MHz at q4.

All figures in this note are from the schematic netlist of div2 in scratch
test decks driven through kit clock buffers, which are not kept in the
project.
