Ring wake from standby
======================

1. Design
---------

Standby stops the ring, pulls the V-to-I pass gate vg to vdd and the tail
reference vbn to vss, and opens the hold switch of the fixed part's
filter, which keeps its charge. On wake the amplifier slews vg down to its
operating level and the fixed part and the V-to-I copy recharge vbn, so
the ring restarts slow and reaches its frequency some tens of nanoseconds
after en.

The model bench measures that wake at the lock point of each of its
temperatures (-40, 27 and 125 C), with the band and control voltage that
it already finds for the V-to-I step. The circuit is the oscillator
bench's chain of vco, bias and one div2, with vctrl held through the
filter's R3 and C3. Two ngspice sessions make one wake.

=========== ==================================================================
Session     Content
=========== ==================================================================
standby     ring running from its operating point, en low for 1 us, steps of
            at most 100 ps because nothing oscillates
wake        every inner net of the vco set to its value at the end of the
            standby session, en high 5 ns later, the osc bench's time step
            (at least 50 steps a cycle), 200 ns scaled to the band
=========== ==================================================================

The period is read edge by edge on the ring's clock after en. The final
frequency is the mean of the last 40 cycles, and the run fails when the
last 20 of them differ from the 20 before by more than 0.2%. wake_ns is
the end of the last cycle that lies more than 1% from the final
frequency, after en, and the bench prints the worst of the three
temperatures. Eleven points of the frequency against time after en,
relative to the final frequency, from the first edge to 1.5 times the
wake, go into the model's parameter file as the wake_time and wake_ratio
records.

2. Wake figures
---------------

The wake figures are listed in the table below. They come from the
schematic netlists of the fourfold ring (commit 4aa6588) in the model
bench runs ``signoff sim signoff/stillock.toml model --corner tt``,
``--corner ss`` and ``--corner ff``.

====== ====== ==== ======== =========== ========== ======= ===========
Corner Temp   Band vctrl    First edge  Wake       vg      CPU
====== ====== ==== ======== =========== ========== ======= ===========
tt     -40 C  3    1.0827 V 17.3 ns     61.5 ns    0.894 V 174 s
tt     27 C   4    0.9008 V 19.5 ns     67.4 ns    1.003 V 170 s
tt     125 C  4    1.0302 V 27.7 ns     76.5 ns    1.102 V 183 s
ss     -40 C  5    0.8810 V 21.2 ns     71.8 ns    0.773 V 135 s
ss     27 C   6    0.7442 V 21.2 ns     94.3 ns    0.883 V 131 s
ss     125 C  6    0.9022 V 29.9 ns     90.7 ns    0.983 V 136 s
ff     -40 C  1    1.0646 V 15.6 ns     52.0 ns    1.038 V 174 s
ff     27 C   2    0.8841 V 18.8 ns     60.1 ns    1.147 V 140 s
ff     125 C  2    0.9780 V 25.2 ns     67.2 ns    1.248 V 169 s
====== ====== ==== ======== =========== ========== ======= ===========

The vg column is the pass gate's settled level, which the amplifier
reaches from vdd (1.8 V at tt, 1.71 V at ss, 1.89 V at ff). CPU is that of
both sessions of one wake, and the three wakes take 402 to 527 s a corner.
The whole model bench took 1533 s of CPU (890 s of wall time) at tt, 1456 s
(805 s) at ss and 1631 s (925 s) at ff, with at most two ngspice sessions
at once. The bench reads that cap from STILLOCK_SPICE_SESSIONS, for a
machine that other runs share.

The worst wake, 94.3 ns at ss, 27 C, leaves 6% of the 100 ns row. The
ring there sits low in its window (band 6 at 0.744 V), and it is still
at 59% of its frequency 57 ns after en. The vco clears vg and vbn in
standby, where section 2 of the stillock architecture asks for them to be
held, and the cleared nets meet the row at every point run. The ring's
period alternates by about 0.3% from cycle to cycle (read at tt, 27 C),
following the state of the div2 that it drives, and the 1% tolerance is
read on single periods with that alternation included.

3. Relock with the measured wake
--------------------------------

The model's oscillator follows the wake profile of its temperature after
every rising en, with no edge before the first point and the final
frequency after the last. The sequencer now releases the dividers a
register-set number of reference edges after the oscillator's enable
(the wake wait of the detector register), 8 edges or 160 ns by default,
which covers the 100 ns row with 60% margin and the worst measured wake
with 70%. The relock and the lag of the first feedback interval are listed in the
table below.

====== ======================== ==================== ===================
Corner relock_us, wait 8 edges  First interval lag,  First interval lag,
       (model bench)            wait 3 edges, 27 C   wait 3 edges, 125 C
====== ======================== ==================== ===================
tt     0.860                    0.51 ns              1.58 ns
ss     0.860                    5.83 ns              4.38 ns
ff     0.860                    0.01 ns              0.24 ns
====== ======================== ==================== ===================

The lag is the delay of the sixteenth ring edge after a release 60 ns
after en, the former fixed wait of 3 edges, against a settled ring, from
the model's wake profile at that corner. At ss, 27 C it is 5.83 ns against
a flag delay of 7.29 ns, so the first interval spends most of its flag
margin before the release offset is counted. With the default wait the
lag is zero at every point measured. The model bench's relock runs at
27 C after 1, 10 and 100 us of standby, and each gave the figure in the
table with no loss of lock after wake. The wait
costs 0.1 us of relock against the 0.76 us that the model read with the
former wait and a ring that restarted at full frequency. The logic
bench's standby case, run on each corner's parameter file at 27 C, read
a relock of 0.78 us with a wait of 3 edges and 0.88 us with the default,
counted from the standby pin, at tt, ss and ff alike.

The logic bench holds three cases with a ring that wakes as slowly as the
row allows (within 1% from about 100 ns): the default wait, 16 edges set
through the register, and 3 edges. Each checks the release edge and a
relock without loss of lock. All passed in
``signoff sim signoff/stillock.toml logic``.

4. Failures and fixes
---------------------

4.1 Standby at the ring's time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first wake deck at tt, 27 C ran the 1 us of standby at the
oscillator's time step in one session and took 255 s of CPU for one
temperature. The ring is stopped through the standby, so the step is set
by nothing that moves. The standby now runs in its own session with steps
of at most 100 ps, and the wake session starts from its end. The split
read 68.6 ns and a final 800.53 MHz against 68.4 ns and 800.54 MHz for the
single session, at 107 s of CPU.

4.2 Held filter alone carried into the wake session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A wake session that took only the fixed part's filter nets from the
standby session and every other net from the standby operating point read
a final frequency of 797.6 MHz, 0.4% low, still creeping upward 300 ns
after en. Besides the filter, nets that float through standby, the open
units' switch nodes among them, keep the charge that the ring's stop
leaves on them, and the operating point clears it. Every inner net of the
vco is now carried, and the final frequency agrees with the single
session.

4.3 Fallback gmin stepping read as a failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, -40 C the standby session's operating point fell back from dynamic
to true gmin stepping, which completed, and the bench stopped on the word
"failed" in the fallback's warning. The bench now takes an operating
point that true gmin stepping completes as converged.
