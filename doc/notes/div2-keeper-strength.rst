div2 half latch stops the first stage at ff, -40 C
==================================================

1. Failure
----------

With the x half latch first sized at w=0.42 l=1, the first stage stopped
dividing at 2 GHz at ff, -40 C, 1.89 V. q1 had no edges after start-up.

2. Cause
--------

The keeper fights the series pull-up of x while the clock is low. At -40 C the
keeper was strong enough that x reached only 0.75 V in the 250 ps low phase,
below the trip point of the half-latch inverter, so the keeper never released.

3. Fix
------

The keeper length was raised to 4 um and the series pull-up widened from 1 to
1.5 um. The first stage then divides at 2 GHz at ff, -40 C and at 1.5 GHz at
ss, 125 C, 1.71 V, above the ring's reach at both corners.

All figures in this note are from the schematic netlist of div2 in scratch
test decks driven through kit clock buffers, which are not kept in the
project.
