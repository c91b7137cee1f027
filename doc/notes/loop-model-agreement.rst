Model agreement with the transistor loop
========================================

1. Method
---------

The loop bench compares the real-number model with two transistor runs,
the settling run (front end on transistors, oscillator and dividers
fitted) and the ten-cycle run with every block on transistors. For each,
the model's step scenario starts from the same band, control voltage and
first phase error, and runs as many cycles as the settling run. Its
parameter file comes from the model bench's block runs at the corner's
temperature, except the locked band, whose record is the fitted
oscillator's curve. Each sequence is taken less its settled offset, the
mean of its last ten cycles, because the model does not carry the static
offset of the pump and PFD. The ten-cycle run has no settled part of its
own and takes the settling run's offset. model_error_pct is the largest
difference of the two sequences over the cycles that both hold, in percent
of the transistor run's first error less its settled offset.

2. Results
----------

The figures of the two runs at tt are listed in the table below. The first
run used the oscillator netlist and bench functions before their revision
and a settling run of a fixed 200 cycles, with the model run for as many
cycles. The second run used the revised oscillator, the pipe session that
ends the settling run by its slope criterion, and model runs of 400 cycles.

====== ============= ====== =========== ================= ============ ===============
Run    Compared with Cycles First error Transistor offset Model offset model_error_pct
====== ============= ====== =========== ================= ============ ===============
first  settling run  200    2011 ps     19.5 ps           -1.9 ps      1.57
first  ten-cycle run 11     1914 ps     19.5 ps           -1.8 ps      3.37
second settling run  100    2021 ps     -11.1 ps          -0.3 ps      3.36
second ten-cycle run 11     1754 ps     -11.1 ps          -0.3 ps      33.60
====== ============= ====== =========== ================= ============ ===============

In both runs the model follows the settling run closely, with a slightly
deeper undershoot (-206 ps against -168 ps in the second run) and a slower
tail.

3. Failure
----------

With the revised oscillator the ten-cycle run on transistors fails the
20% row. Its phase error falls from 1754 ps to 1005 ps in the first
reference cycle and then by about 10% a cycle (731, 655, 584 ps), while the
model falls by 10 to 25% a cycle from the start (1584, 1335, 1073 ps). The
settling run, whose oscillator is the same ring fitted at the lock point,
agrees within 3.4%, so the difference lies in the transistor ring and
dividers of the ten-cycle run. A ring whose frequency is still settling
after its enable would explain both the first-cycle jump and the slow
decay, but this was not checked. The first run, with the earlier
oscillator, agreed within 3.4% on the same metric.

4. Test
-------

The short test of the loop bench scales the pump current or the locked
band's gain by 2 or by 1/2 in the parameter file of the first run and runs
the same step scenario against its recorded settling run. Those models
give 37.1, 32.3, 37.6 and 32.6%, so each fails the 20% row, while the
measured model gives 1.65%.

All figures in this note are from the schematic netlists, in two loop bench
runs at tt, each made with ``signoff sim signoff/stillock.toml loop --corner tt``.

5. Sign-off run and what was ruled out
--------------------------------------

The sign-off run of the final netlists (oscillator of the second noise
attempt, filter with C1 45 pF and C2 1.0 pF, pump at 43.6 uA) gives
1.48 to 1.90% against the settling run and 30.6 to 48.1% against the
ten-cycle run at tt, ss and ff, so the row stays open. This is the first
recorded attempt.

Two causes were checked on the ten-cycle deck of a loop bench run at tt
(attempt-3 oscillator) and ruled out. Releasing the dividers two reference
cycles later, after the ring and its V-to-I have settled, left the first
cycle's fall unchanged (1777 to 1087 ps). The same deck with the pump held
off showed the ring at 799.86 MHz from 20 ns on, within 0.02% of the fitted
curve. With the pump on, the ring ran at 844 MHz over the 10 ns after the
first UP pulse while vctrl rose by 18 mV, about six times the frequency
step that the ring's static gain of 375 MHz/V gives. The ring therefore
answers the filter's fast ripple more strongly than its static curve, which
the fitted settling run and the model both take as instantaneous. The
V-to-I loop's step response is the next thing to measure.

6. Second attempt: the V-to-I's fast path
-----------------------------------------

6.1 Method
~~~~~~~~~~

The oscillator, the bias block and one div2 load were simulated alone at
tt, 27 C, band 4, from the lock point of 0.944 V, with the loop filter
between an ideal source and vctrl. Two inputs were applied. A 10 mV step
with a 100 ps edge at the filter's input reaches vctrl through R3 and C3,
and a charge pulse of 43.6 uA for 1.75 ns into vcp has the size of the
ten-cycle run's first UP pulse. The ring's frequency was read period by
period, together with vs, the pass gate (vg) and the drain current of the
tail copy. An AC analysis gave the copy current against vctrl and the
V-to-I loop gain, with the amplifier's feedback input broken by an
inductor, at tt, ss and ff, at -40, 27 and 125 C and at VL, VMID and VH
(27 points). These decks are scratch decks. The step run was then kept as
the ring step bench, which fits the ring's phase edge by edge to
f = f0 + K (r + (1 - r) / (1 + s tau)) (vctrl - v0). A fast ratio r above 1
is a fast path that peaks, and r = 0 is a plain lag of tau.

6.2 Mechanism
~~~~~~~~~~~~~

The table below gives the ring's answer to both inputs before the fix.
Excess phase is the ring phase gained over the static curve driven by the
same vctrl, in ring cycles and in ps at the feedback edge.

============ =================== ================== ==========================
Input        Peak deviation      Settled deviation  Excess phase after 20 ns
============ =================== ================== ==========================
10 mV step   +24.9 MHz at 9 ns   +3.8 MHz           +0.27 cycles (+340 ps)
76 fC pulse  +89.2 MHz at 9 ns   none               +0.67 cycles (+831 ps)
============ =================== ================== ==========================

The pulse reproduces the ten-cycle run. Its ring peaked at 888.8 MHz, and
the run's ring peaked at 889.0 MHz after its first UP pulse. The 831 ps
matches the 786 ps by which the run's first cycle fell further than the
model's (1757 to 738 ps against 1754 to 1521 ps in the sign-off run).

The cause is the V-to-I's compensation. Its two-stage loop had a Miller
capacitor (3 pF with 3.3 kohm in series) from vg to vs. The amplifier's
output current flows through that capacitor into vs, which only the pass
device feeds, so the pass current that the tail copies 2:1 is
vs / rvi + gm (vctrl - vs). While vs lags vctrl the tail therefore carries
about gm rvi (6 at tt) times the static change. After the step, vs took
25 ns to reach vctrl while the copy current peaked at 5.5 uA against
0.8 uA settled. In AC terms the copy current has a zero at
1 / (2 pi rvi Cc), near 2 MHz. Over the 27 points its gain reaches 7.5 to
17.5 times the static value between 21 and 63 MHz, and at 2 MHz, inside the
loop bandwidth, it is 1.27 to 1.81 times with 33 to 48 degrees of lead. The
V-to-I loop itself had 41 to 86 degrees of phase margin. Coupling through
the bias was ruled out, because the fixed part's current moved by less than
0.04 uA and the bias pin by less than 0.1 mV during the pulse.

6.3 Fix
~~~~~~~

The Miller capacitor and its resistor were replaced by a PMOS capacitor
from vg to vdd (w 60 um, l 20 um, about 8 pF), which sets the loop's
dominant pole at vg. Its current comes from vdd and not through the pass
device, so the copy carries vs / rvi alone. Over the same 27 points the copy
gain peaks at 1.073 at most, lies within 0.3% of its static value at 2 MHz
with 1.8 to 7.0 degrees of lag, and the V-to-I loop crosses at 15 to
50 MHz with 76.9 to 83.4 degrees of phase margin.

The step fits before and after the fix are listed in the table below. The
tt rows and the last two rows come from the ring step bench, the ss and ff
rows at 27 C from the scratch step deck with the same fit.

===================== ====== ========== ===== ======= ======================
Point                 Ring   K (MHz/V)  r     tau     Excess phase
===================== ====== ========== ===== ======= ======================
tt, 27 C, band 4      before 340        9.97  10.8 ns +0.330 cycles (+412 ps)
tt, 27 C, band 4      after  382        0     5.5 ns  -0.021 cycles (-26 ps)
ss, 27 C, band 6      before 354        9.88  14.2 ns +0.448 cycles
ss, 27 C, band 6      after  411        0     5.9 ns  -0.024 cycles
ff, 27 C, band 1      before 322        10.2  7.3 ns  +0.215 cycles
ff, 27 C, band 1      after  337        0     5.2 ns  -0.018 cycles
ff, 125 C, band 1     after  313        0     7.5 ns  -0.024 cycles
ss, -40 C, band 6     after  384        0     3.7 ns  -0.014 cycles
===================== ====== ========== ===== ======= ======================

The single-pole fit does not hold the old response exactly (0.012 cycles
rms against 0.001 after the fix), which is why its K falls short of the
static gain. After the fix the charge pulse peaks at 810.9 MHz, and the
excess phase 20 ns after it is -0.028 cycles (-34 ps). The oscillator
bench at tt, 27 C gives every band frequency and figure as before, to the
printed digit (band 4 at 672.2, 783.3 and 885.0 MHz). From an operating
point with en low at tt, the ring's first edge now comes 66 ns after en
instead of 27 ns, and vs settles within 1 mV after 92 ns instead of 133 ns.

The remaining lag of 3.7 to 7.5 ns costs 2 to 7 degrees at 2 MHz, which
neither the fitted settling run nor the model holds. A smaller capacitor
(w 40 um) halves that lag (1.0 to 4.4 degrees) but lets the copy gain peak
at up to 1.31 times, so the 60 um device was kept. The noise voltage at the
tail reference node in a .noise run at tt, 27 C is unchanged up to 1 MHz
and falls above it (9.4 to 5.8 nV/rtHz at 10 MHz, 17.8 to 5.4 nV/rtHz at
30 MHz), because the amplifier's output noise no longer reaches the tail
through the Miller capacitor.

6.4 Result
~~~~~~~~~~

The loop bench figures with the fixed oscillator are listed in the table
below.

====== ============= ====== =========== ================= ============ ===============
Corner Compared with Cycles First error Transistor offset Model offset model_error_pct
====== ============= ====== =========== ================= ============ ===============
tt     settling run  100    2020 ps     -3.8 ps           -0.3 ps      2.44
tt     ten-cycle run 11     1758 ps     -3.8 ps           -0.3 ps      6.03
ss     settling run  125    2018 ps     40.4 ps           -0.8 ps      1.90
ss     ten-cycle run 11     1018 ps     40.4 ps           -0.8 ps      4.14
ff     settling run  100    2011 ps     17.2 ps           0.0 ps       1.72
ff     ten-cycle run 11     1504 ps     17.2 ps           0.0 ps       3.85
====== ============= ====== =========== ================= ============ ===============

At tt the ten-cycle run now gives 1758, 1590, 1343, 1096, 877, 678, 511,
361, 237, 129 and 41 ps against the model's 1755, 1522, 1251, 998, 774, 579,
412, 269, 148, 47 and -38 ps. The transistor run trails the model by up to
100 ps, which fits the remaining lag. Before the fix the same comparison
gave 46.47% at tt, 48.13% at ss and 30.61% at ff in the sign-off run.

At ss, 125 C the ten-cycle run with its largest step of 20 ps stopped at
225 ns with a time step too small at the source of the V-to-I's folding
device (Map6). The waveforms up to 224 ns were quiet (vg moved 3.5 mV and
vs stayed within 7 mV of vctrl), and the same deck with a largest step of
19 ps ran through, so this is a numerical trap like the one the 1 Tohm
shunt works around at that corner. The ss figures above come from a run
with 19 ps.

All figures in this section are from the schematic netlists. The loop and
oscillator figures come from runs of ``signoff sim signoff/stillock.toml loop``
at tt, ss and ff and ``osc`` at tt (27 C only), on a scratch copy of the
project whose benches ran fewer ngspice sessions at once, which does not
change a reading.

7. Status
---------

Met. With the loop filter of C1 55 pF and C2 0.8 pF and the pump at
40.2 uA, the sign-off run gives 2.40, 1.87 and 2.04% against the settling
run and 5.76, 4.10 and 4.58% against the ten-cycle run at tt, ss and ff. The
loop bench now takes the ten-cycle run once more at 95% of its largest step
when ngspice stops with a time step too small; the sign-off run did not
need it. The real-number oscillator still follows vctrl at once, while the
loop equations of the model bench hold the V-to-I's lag from the ring step
bench.
