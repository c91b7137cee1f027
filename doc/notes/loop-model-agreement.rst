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
