div2 chain reach against the fastest band
=========================================

1. Requirement
--------------

The four-stage chain must divide correctly at 1.1 times the ring's highest
frequency (band 7 at VH) at each of the nine corner and temperature points,
so that no band the search can choose stops the feedback divider. The
divider bench finds the chain's highest clock by bisection in log frequency
(1 to 6 GHz, seven halvings, 1.4% resolution), with the clock driven through
a kit clkbuf_2 and a copy of the oscillator's clock gate and output inverter.
The chain carries the core's wire estimates and the output buffer on the
converter tap. A run passes when every stage toggles at exactly half its
clock (period within 5%) over 64 clock cycles after 8 cycles of settling.
The ring's highest frequency is measured in the same run with the
oscillator bench's frequency function.

2. Failure
----------

With the first netlist the chain's reach fell with temperature. At tt,
-40 C it reached 2.38 GHz against 1.72 GHz for the ring (ratio 1.39), and at
ff, -40 C 3.15 GHz against 2.24 GHz (1.41). The planned ring reaches about
2.7 GHz at ff, -40 C, which would have left a ratio of 1.17. Above its reach
the first stage divided by 3.

3. Cause
--------

The half latch that holds node x low (keeper) fights the series pull-up of
x in every clock-low phase until its own inverter switches. The keeper's
inverter was a balanced minimum pair, so it released the keeper only once x
had passed about half the supply. At -40 C the pull-up stack is slow, and in
a short clock-low phase x did not rise far enough before the clock rose.
Taking the keeper out raised the reach, and gating the keeper with the clock
did not, which points to the inverter's trip point.

4. Fix
------

The keeper's inverter is skewed to a low trip point (NMOS 1 um, PMOS
0.42 x 0.3 um), so a rising x turns the keeper off early. The keeper device
itself is unchanged (0.42 x 4 um), and it still holds x against leakage.
The chain divides correctly from a 200 MHz clock at ff, 125 C at 1.89 V and
1.71 V, where the last stage's clock phases are 20 ns long. The clock pin's
load is unchanged.

The reach at the nine points is listed in the table below, with the duty
cycle of the converter clock from the same run.

======== ====== ===== =========== =========== ======= ========
Process  Temp   VDD   Ring (MHz)  Chain (MHz) Ratio   Duty (%)
======== ====== ===== =========== =========== ======= ========
tt       -40 C  1.80  1719        3476        2.02    49.88
tt       27 C   1.80  1492        3575        2.40    50.12
tt       125 C  1.80  1288        3728        2.89    50.36
ss       -40 C  1.71  1247        2519        2.02    49.58
ss       27 C   1.71  1161        2664        2.30    49.94
ss       125 C  1.71  1007        2857        2.84    50.40
ff       -40 C  1.89  2243        4472        1.99    49.91
ff       27 C   1.89  1959        4472        2.28    50.09
ff       125 C  1.89  1701        4599        2.70    50.22
======== ====== ===== =========== =========== ======= ========

The two stages of the duty bench draw 0.141 to 0.189 mW, about 2% more than
with the first netlist.

At the fast, hot, low-supply crossing (ff, 125 C, 1.71 V) the chain reaches
3888 MHz against 1545 MHz for the ring (ratio 2.52), with a duty cycle of
50.19%.

All figures in this note are from the schematic netlists of div2, outbuf,
vco and bias in bench/divider.py, run at the nine points with the
development decks' kit headers (vco as it stood in the project at the time
of the run). The 200 MHz checks and the stage-1 waveform are from the same
bench's chain deck run at single frequencies.
The crossing figures come from the same testbench with a kit header written
for each crossing.
