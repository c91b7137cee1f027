Dummy node tracking error
=========================

1. Failure
----------

With both currents steered to the dummy branch, the first cut of the pump
held the dummy node 22 mV below vcp at vcp = 0.9 V, tt, 27 C, against the
20 mV limit. That cut had 5 uA tails in each half of the dummy buffer.

The second cut (section 3) met the limit at the corners, but not at the
bottom of the range at ff, 125 C. A DC sweep of vcp from 0.25 to 0.75 vdd
with the pump idle and the bias block in place gave a peak error of
+24.2 mV at 1.89 V and +31.7 mV at 1.71 V, both at vcp = 0.25 vdd.

2. Cause
--------

In the idle state the buffer carries the difference of the source and
sink currents. In the first cut the sink was 3.5% high at mid-rail,
because its reference mirror works at a larger drain voltage than the
source (1.8 uA), and a single-stage follower has a closed-loop output
resistance of about 1/gm, which was 12 kohm.

At the bottom of the range at ff, 125 C the error had two parts. The
current difference (2.1 uA) on the 4.3 kohm output resistance gave 9 mV.
The other 15 mV was a systematic offset of the PMOS-input half, which
works alone there. Its input device on the diode side has its drain at the
NMOS load's gate voltage (0.65 V), and with vcp at 0.47 V it was left with
0.16 V across it, at the edge of saturation. Doubling the length of the
loads and the input pair removed only 5 mV, so output conductance was not
the main term.

3. Fix
------

In the second cut the sink width was trimmed from 40 um to 38.6 um, which
matches the two currents at mid-rail, and both buffer tails were raised to
20 uA with wider input pairs.

In the third cut the PMOS-input half has low-threshold NMOS loads (32/4),
which lowers the diode voltage to 0.52 V and gives the input device 0.28 V
at 0.25 vdd. Its tail was doubled to 40 uA with the input pair
widened to 64/1, which lowers the output resistance where this half works
alone. The buffer draws 20 uA more from the supply.

The DC tracking error (vdum - vcp) over 0.25 to 0.75 vdd after the third
cut is listed below. It is within the limit at every corner and at the
fast, hot, low-supply crossing.

=============== ======= ================
Corner          vdd (V) Error (mV)
=============== ======= ================
tt, 27 C        1.80    -12.6 to +8.6
ss, 125 C       1.71    -12.9 to +9.1
ss, -40 C       1.71    -11.7 to +6.4
ff, -40 C       1.89    -12.0 to +8.7
ff, 125 C       1.89    -13.9 to +11.7
ff, 125 C       1.71    -12.6 to +13.8
=============== ======= ================

4. Known limit
--------------

The buffer can source or sink 20 to 40 uA with one input pair active,
less than the full pump current. While only one current reaches vcp for a
long time (acquisition with a large phase error) the dummy node moves
towards a rail. Lock is not affected, because in lock both currents are on
the dummy node except during the reset pulse.

All figures in this note are from the schematic netlist of cp, in DC sweeps
of vcp with the pump idle, run in scratch decks that are not kept in the
project (the first table with an ideal 10 uA bias current, the last with the
bias block in place).
