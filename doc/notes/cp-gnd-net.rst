Pump dummy sink switch tied to ground
=====================================

1. Failure
----------

In the first DC check of the pump at tt, 27 C, the sink current was never
steered to the dummy node. With DN low the internal node ``nsnk`` fell to
16 mV and the sink stopped conducting, so the dummy buffer saw only the
source current.

2. Cause
--------

The gate net of the dummy sink switch was named ``gnd``. ngspice treats
``gnd`` as the global ground node, also inside a subcircuit, so the gate
was held at 0 V and the output of its NAND gate was shorted to ground.

3. Fix
------

The four switch gate nets were renamed ``gpmain``, ``gpdum``, ``gnmain``
and ``gndum``. Net names inside ip/ must never be ``gnd`` or ``0``.

The failure was seen on the schematic netlist of cp in a scratch DC deck at
tt, 27 C, which is not kept in the project.
