Transistor loop stopped at the slow corner
==========================================

1. Failure
----------

In the first sign-off run, the ten-cycle transistor run of the loop bench at
ss, 125 C, 1.71 V stopped at 225 ns with "timestep too small" on an inner
source node of the bias block's islew stack (five long NMOS in series
carrying 1 uA). The tt and ff runs finished.

2. Cause
--------

The cause was not isolated. The inner nodes of the stack carry almost no
current at 125 C and see only junction capacitance, which is where the
trapezoidal method usually rings. The same deck ran to the end with the gear
method, and with the trapezoidal method and a node shunt, so the circuit
itself is not at fault.

3. Fix
------

The transistor decks of the loop bench keep the trapezoidal method and add
``rshunt=1e12``, a 1 Tohm shunt from every node to ground. It draws 1 pA at
1 V, far below the 15 nA that the filter leakage budget allows, and the
ss run then finished with the same cycle count as the gear run.

All figures in this note are from the schematic netlists, in the loop bench
of the first sign-off run and in reruns of its ten-cycle deck.
