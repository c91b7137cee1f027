Loop re-centred on its gain in lock
===================================

1. Starting point
-----------------

Once the model and the loop equations took the pump's slope at its
zero-charge skew as the phase detector's gain, the bandwidth of the 48
points that the model bench evaluates (VL, VMID and VH at -40, 27 and
125 C in every band that holds 800 MHz, at tt, ss and ff) read 2.248 to
3.699 MHz, with a geometric mean of 2.919 MHz and 21 points above 3 MHz
(fresh-clone sign-off run at commit 3b2f376, pfdcp extracted, the other
blocks schematic). The pump then delivered 40.2 uA from a 10 uA bias input,
and the filter held C1 of eleven 5 pF units.

The rule for the trim is one design value of Icp that puts the geometric
mean of the points' bandwidths at 2.12 MHz, the geometric centre of 1.5 to
3 MHz, with every point within 1.575 to 2.86 MHz and a phase margin above
60 degrees. The points' spread in bandwidth, 1.65 to 1, fits the 1.82 to 1
of that window.

2. Failure with Icp alone
-------------------------

``bench/icp_trim.py`` (``make icp-trim``) reads the model bench's logs at
the three corners and recomputes every point from the loop equations with
the pump's slope scaled by one factor. On the logs of the run at 3b2f376
the factor for a 2.12 MHz mean is 0.757, which gives 1.652 to 2.583 MHz
but 59.6 degrees at the least point. A lower loop gain moves the crossover
towards the filter's zero, so each point loses phase margin as its
bandwidth falls.

3. Fix
------

The zero was moved down with one more unit of C1. The table below gives the
same computation for the changes that were weighed, each with the factor that
puts the mean at 2.12 MHz.

================= ====== =================== ====================
Change            Factor Bandwidth (MHz)     Least phase margin
================= ====== =================== ====================
none              0.757  1.652 to 2.583      59.6 deg
C2 x 0.8          0.764  1.652 to 2.573      60.1 deg
R1 x 1.1          0.693  1.651 to 2.610      61.0 deg
C1 x 12/11        0.766  1.651 to 2.604      61.2 deg
C1 x 13/11        0.773  1.650 to 2.622      62.6 deg
================= ====== =================== ====================

A smaller C2 raises the ripple at 50 MHz and a larger R1 adds its thermal
noise, while a larger C1 costs only area in an undrawn block, so C1 went to
twelve units (60 pF). The pump current is set in the bias block, where the
output device for the pump (XMocp) went from w = 9.4 to 7.2 um, 7.7 uA. The
pump's mirrors are unchanged, so the drawn pfdcp is not redrawn, and its
source and sink are now 31 uA. The dummy buffer's tails follow the same
input and scale by the same 0.77, as does the offset current that the
buffer must carry.

4. Result
---------

The model bench ran at each corner on commit 96b21cf (``signoff sim
signoff/stillock.toml model``, pfdcp extracted, the other blocks schematic).
Its figures are listed in the table below. The jitter is an estimate from
simulated sensitivities and device noise.

====== ================= ================= ===========
Corner Bandwidth (MHz)   Phase margin      Jitter
====== ================= ================= ===========
tt     1.876 to 2.305    64.06 deg least   8.60 ps
ss     1.591 to 2.549    64.09 deg least   9.35 ps
ff     2.002 to 2.278    61.57 deg least   7.81 ps
====== ================= ================= ===========

Over the 48 points the geometric mean is 2.147 MHz. Scaling the pump to
bring it to 2.12 MHz would put the least point, ss, -40 C, band 5, VH, at
1.572 MHz, under the 1.575 MHz that the rule keeps, so the pump was left
1.3% above the centre. That point is the one where the tuning shaper's gain
at VH is 0.81 of its gain at VL (1.238 against the rule's 1.1), and its
jitter of 9.35 ps is the worst of the three corners.

The pump bench at ss on the same commit gave a static phase error with
mismatch of 1.4 to 103.8 ps over the 20 samples (extracted pfdcp,
against -1.6 to +87 ps at 40.2 uA), a
reference spur of -95.2 to -85.2 dBc and a dummy-node tracking error of
3.6 mV. The pump's local slope over its DC current reads 1.27 to 1.69, as
before the change.

5. With the even tuning slope
-----------------------------

The tuning shaper was then mended so that its gain at 800 MHz at VL lies
within 1.1 times its gain at VH at every one of the nine points
(doc/notes/vco-shaper-drift.rst). The model bench at each corner on commit
9992b4c, with the pump still at 7.7 uA of bias, gave the figures in the
table below.

====== ================= ================= ===========
Corner Bandwidth (MHz)   Phase margin      Jitter
====== ================= ================= ===========
tt     1.883 to 2.179    64.54 deg least   8.50 ps
ss     1.753 to 2.411    64.88 deg least   8.92 ps
ff     1.978 to 2.157    61.96 deg least   7.91 ps
====== ================= ================= ===========

The points now span 1.375 to 1 in bandwidth against 1.60 to 1 before, and
their geometric mean is 2.075 MHz. ``bench/icp_trim.py`` on those logs asks
for 1.020 times the pump's slope, which gives 1.791 to 2.471 MHz with at
least 62.1 degrees, so the bias block's pump output went from w = 7.2 to
7.35 um. The sign-off run of the final netlists gives the figures quoted in
the datasheet.

6. Other failures met
---------------------

The planted filter fault (tests/faults/lf_short_r1.patch) stopped applying
once C1's comment changed, because the comment is in the patch's context.
The patch was made again on the new netlist. By the loop equations on the
development logs at 9992b4c, half of R1 still puts the least phase margin
at 45.1, 48.4 and 40.2 degrees at tt, ss and ff, under the row's 55.

The whole transistor run (``make loop-full``) stopped at 120 cycles unless
its drift limit was met. Its first rounds at the lower loop gain drifted
10.7 and 7.7 ps a cycle at cycles 40 and 50, which pointed to about cycle
160, so the cap went to 200 cycles and the run was started again. The
drift then fell faster than that first estimate, and the run met the limit
at cycle 120. Its record is in the datasheet (section 8).

The same run found the miss that stands open as loop-full-small-step in
signoff/pending: after a 100 ps reference step in lock the transistor loop
corrects at about 0.65 of the model's rate, 31.8% of the step apart, while
the settling run with the fitted oscillator agrees with the model on the
same step. It has not been traced.
