Wire loads inside the divider and bias leaves
=============================================

1. Change
---------

The internal nets of div2 and bias now carry estimated wire capacitors at
0.2 fF/um of route length, from the sketches in Floorplan of the undrawn
leaves, sections 2 and 3. div2 gains 9.6 fF on five nets, with 3.4 fF on the
state node and 2.4 fF on x as the largest. bias gains about 110 fF on 37
nets, with 20 fF each on pgx and nd and 15 fF on vmid_tap as the largest.
The nets between blocks keep the loads they already had in the analog core.

2. Divider
----------

The divider bench was run at tt, ss and ff before and after the change,
with its reach rows at -40, 27 and 125 C and its 20 mismatch samples of the
duty cycle at each corner. The ring's top band (band 7 at VH) is the
oscillator schematic as it stands, which has no internal wire loads of its
own yet. The table below gives the figures at the nine points.

======= ====== ===== ====== ======= ======= ======= ======= ======= ======= ======= =======
\                           Chain (MHz)     Reach ratio     Duty (%)        Two stages (mW)
--------------------------- --------------- --------------- --------------- ---------------
Process Temp   VDD   Ring   Before  After   Before  After   Before  After   Before  After
                     (MHz)
======= ====== ===== ====== ======= ======= ======= ======= ======= ======= ======= =======
tt      -40 C  1.80  1574   3476    2938    2.209   1.867   49.88   49.87   0.159   0.178
tt      27 C   1.80  1432   3574    3108    2.497   2.171   50.12   50.08   0.162   0.181
tt      125 C  1.80  1322   3728    3108    2.820   2.351   50.36   50.28   0.168   0.187
ss      -40 C  1.71  1193   2519    2130    2.112   1.785   49.58   49.66   0.141   0.159
ss      27 C   1.71  1102   2702    2316    2.451   2.101   49.94   49.87   0.144   0.161
ss      125 C  1.71  1026   2818    2382    2.747   2.322   50.40   50.25   0.149   0.166
ff      -40 C  1.89  2084   4472    3780    2.146   1.814   49.88   49.90   0.176   0.198
ff      27 C   1.89  1898   4472    3942    2.356   2.078   50.07   50.07   0.181   0.202
ff      125 C  1.89  1746   4599    3834    2.634   2.195   50.25   50.20   0.189   0.211
======= ====== ===== ====== ======= ======= ======= ======= ======= ======= ======= =======

The chain's highest clock falls by 12 to 17%. The reach ratio falls from
2.112 to 2.820 to 1.785 to 2.351, and its least value is still at ss,
-40 C, well above 1.1. The ring's top band is unchanged to 0.1 MHz,
since the bias block's wire loads do not move its output currents. The duty
cycle of the 20 mismatch samples at each corner spans the ranges in the
table below.

======= ================= =================
Process Before (%)        After (%)
======= ================= =================
tt      49.90 to 50.33    49.85 to 50.31
ss      50.09 to 50.75    49.92 to 50.62
ff      49.75 to 50.02    49.78 to 50.07
======= ================= =================

Both rows of the bench hold at every point and sample, so no leaf needed a
change. The two divider stages of the duty deck draw about 12% more power.

3. Bias
-------

The bias block's checks were run at the sign-off point of each corner
(27 C, with the corner's supply and passives), with the kit header of
bench/points.py in place of each deck's own corner lines. The output
currents, ladder taps, power and power-up time in bench/bias_check.sp, and
the thresholds, hysteresis and input capacitance in bench/vwin_check.sp,
are the same before and after to within 0.2%. The table below gives the
figures that the wire loads could move. Power-up is the time from the start
of the 10 us supply ramp to 90% of the pump bias current, and vmid settling
is the time the 100 pF preset node takes to come within 5 mV of vmid.

======= ======= ======= ========= ========= ========= ========= ========= =========
\       Power-up (us)   vmid settling (us)  hi hysteresis (mV)  lo hysteresis (mV)
------- --------------- ------------------- ------------------- -------------------
Process Before  After   Before    After     Before    After     Before    After
======= ======= ======= ========= ========= ========= ========= ========= =========
tt      9.041   9.057   0.543     0.543     13.50     13.50     13.02     13.02
ss      9.061   9.051   0.739     0.738     13.00     13.00     11.12     11.12
ff      9.011   9.021   0.431     0.431     14.10     14.10     15.32     15.32
======= ======= ======= ========= ========= ========= ========= ========= =========

The ladder and reference resistors see under 1 fF a node, and the 20 fF on
pgx and nd is small against the 0.8 pF compensation capacitor and the gate
area of the mirrors.

4. Runs
-------

The divider figures are from ``signoff sim signoff/stillock.toml divider
--corner tt,ss,ff`` on the schematic netlists of div2, outbuf, vco and
bias, once on the sources before the change and once after. The bias
figures are from bench/bias_check.sp and bench/vwin_check.sp on the
schematic netlists of bias and vwin, run with the header of each corner by
a script that is not kept in the project. The oscillator, pump, model and
loop benches, which also hold these leaves, were not run with the change.
