Dummy node tracking error
=========================

1. Failure
----------

With both currents steered to the dummy branch, the first cut of the pump
held the dummy node 22 mV below vcp at vcp = 0.9 V, tt, 27 C, against the
20 mV limit. That cut had 5 uA tails in each half of the dummy buffer.

2. Cause
--------

In the idle state the buffer carries the difference of the source and
sink currents. The sink was 3.5% high at mid-rail, because its reference
mirror works at a larger drain voltage than the source (1.8 uA), and a
single-stage follower has a closed-loop output resistance of about
1/gm, which was 12 kohm.

3. Fix
------

The sink width was trimmed from 40 um to 38.6 um, which matches the two
currents at mid-rail, and both buffer tails were raised to 20 uA with
wider input pairs. The output resistance is now about 10 kohm and the
residual mismatch over the compliance range is at most 2.7 uA. The DC
tracking error (vdum - vcp) over 0.25 to 0.75 vdd is listed below. It is
within the limit everywhere except at the bottom of the range at the
ff, 125 C crossing, which is 1.6 mV over.

=============== ======= ================
Corner          vdd (V) Error (mV)
=============== ======= ================
tt, 27 C        1.80    -11.1 to +15.5
ss, 125 C       1.71    -12.3 to +18.9
ss, -40 C       1.71    -11.8 to +12.4
ff, -40 C       1.89    -11.2 to +14.2
ff, 125 C       1.89    -11.6 to +21.6
=============== ======= ================

4. Known limit
--------------

The buffer can source or sink 20 uA with one input pair active and 40 uA
with both, less than the full pump current. While only one current
reaches vcp for a long time (acquisition with a large phase error) the
dummy node moves towards a rail. Lock is
not affected, because in lock both currents are on the dummy node except
during the reset pulse.
