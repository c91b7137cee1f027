Dummy node tracking error
=========================

1. Failure
----------

The dummy node must stay within 10 mV of vcp from 0.25 to 0.75 vdd at every
point, because its error on the steering nodes' capacitance is a line of the
static phase error budget. With both currents steered to the dummy branch, the first cut of the pump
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

The third cut held 20 mV but not 10 mV. Its DC tracking error (vdum - vcp)
over 0.25 to 0.75 vdd is listed below.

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


The third cut's error at the nine points, from bench/cp_track.py, was -14.1
to +11.7 mV, largest at the ends of the range. Taking the pump's source and
sink out of the same sweep left at most 4.4 mV, so most of the error is the
idle difference of the two currents, which grows towards the ends of the
range through their output conductance and flows through the buffer's
output. At 0.25 vdd only the PMOS-input half works and sets that output
resistance alone, at 0.75 vdd only the NMOS-input half.

In the fourth cut the input pairs were lengthened to 2 um and the NMOS half's
loads to 4 um, which removes most of the systematic offset, and both tails
were raised four times (NMOS half 80 uA, PMOS half 160 uA) with the widths
scaled to keep the current densities, which lowers the output resistance in
proportion. The pump then draws 309 uA at tt, 27 C instead of 131 uA
(0.56 mW instead of 0.24 mW, bias block not counted). Doubling only the tails
of the third cut reached -12.1 to +8.6 mV, and the longer devices alone
-10.5 to +12.1 mV.

The fourth cut's input pairs put 1.4 pF on vcp (AC sweep at ss, 27 C,
against 0.17 pF before), more than half of C2, and in a pump bench sample at
ss the charge per unit skew fell from 42 to 36 uA at VH because part of the
pump charge went into those gates. The gates now see vcp through a 1 Mohm
xhigh_po resistor. Above about 80 kHz the buffer then loads vcp with
1.5 Mohm and 9 fF, and the same sample gave 43 uA again at every lock point,
with phase offsets of 17, 31 and 38 ps at VL, VMID and VH against 18, 33
and 44 ps with the third cut.

The fourth cut's error at the nine points is listed below, over the whole
range and at VL, VMID and VH.

======== ====== ===== ================ ======= ========= =======
Process  Temp   VDD   Range (mV)       VL (mV) VMID (mV) VH (mV)
======== ====== ===== ================ ======= ========= =======
tt       -40 C  1.80  -6.6 to +3.7     +1.6    -1.4      -4.5
tt       27 C   1.80  -6.8 to +4.4     +2.0    -1.1      -4.1
tt       125 C  1.80  -6.7 to +5.8     +2.4    -0.8      -3.8
ss       -40 C  1.71  -7.5 to +3.3     +1.3    -1.8      -4.7
ss       27 C   1.71  -6.9 to +3.8     +1.6    -1.3      -4.4
ss       125 C  1.71  -6.8 to +4.8     +2.1    -0.9      -3.8
ff       -40 C  1.89  -6.6 to +4.4     +2.1    -1.2      -4.3
ff       27 C   1.89  -6.8 to +5.1     +2.4    -0.9      -4.0
ff       125 C  1.89  -6.9 to +7.7     +2.7    -0.8      -4.1
======== ====== ===== ================ ======= ========= =======

At the crossings the error spans -6.6 to +9.9 mV at ff, 125 C, 1.71 V (the
upper end at 0.25 vdd, 0.1 mV inside the limit), -6.6 to +4.2 mV with ff
devices and high passives at -40 C, and -7.5 to +5.6 mV with ss devices and
low passives at 125 C.

The pump bench at ss with 20 mismatch samples (signoff sim, pump bench,
ss corner) printed an error of 3.1 to 6.6 mV at the worst of VL, VMID and VH,
and phase offsets of 9.6 to 91.3 ps. Over the whole range from 0.25 to
0.75 vdd the worst sample reached -10.0 mV at 0.75 vdd, on the limit, so
the upper end of the compliance range has no margin under mismatch. Doubling
the NMOS half once more (160 uA) moved the nominal upper end by only 0.7 to
1.6 mV for another 0.14 mW and was not kept. The nominal run gave offsets of
32, 37 and 42 ps and reference spurs of -101 to -91 dBc.

4. Known limit
--------------

With one input pair active the buffer can now source or sink 80 to 160 uA,
more than the 50 uA that reaches the dummy node while only one current goes
to vcp (acquisition with a large phase error). The third cut could handle
only 20 to 40 uA there, and its dummy node moved towards a rail. The input
resistor makes the dummy node follow vcp with a time constant of about
2 us, which matters only while vcp moves during acquisition. The fourth
cut was not simulated in that case.

All figures in this note are from the schematic netlist of cp, in DC sweeps
of vcp with the pump idle. The first three cuts were run in scratch decks
that are not kept in the project (the first table with an ideal 10 uA bias
current, the rest with the bias block in place). The fourth cut's figures
are from the development testbench bench/cp_track.py at the nine points,
with the bias block in place. The pump bench prints the same error at VL,
VMID and VH in every run, including its mismatch samples. The pump bench
figures of the input resistor are from bench/pump.py run directly with the
header of mismatch sample 4 at ss, once with each cut.
The crossing figures come from the same testbench with a kit header written
for each crossing.
