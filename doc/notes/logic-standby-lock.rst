Lock held for one cycle into standby
====================================

1. Failure
----------

In the relock scenario of the model (standby of 1, 10 and 100 us at
27 C), the assertion that lock implies a running loop failed once at
every standby entry. Lock fell one reference cycle after the pump
request had already been withdrawn.

2. Cause
--------

The lock detector was enabled by the sequencer's running state, which
leaves RUN on the same rising edge that withdraws the pump request. The
detector saw the old state on that edge and cleared lock one edge later.

3. Fix
------

The detector is disabled directly by the synchronised standby request,
the standby register bit and the enable bit, so lock falls on the edge
that starts standby. The relock runs then ended with no assertion
failure, a relock of 0.76 us and no loss of lock after wake.

All figures are from the real-number model around the register-transfer
logic, not from a schematic.
