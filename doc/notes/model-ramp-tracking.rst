Band steps over the temperature ramp
====================================

1. Failure
----------

The model bench's temperature ramp (-40 to 125 C and back at 20 C per ms)
took no band step at tt, against the ramp_tracking row's one step at least,
while ss and ff stepped once each. The fast-hot crossing (ff, 125 C, 1.71 V,
low passives) took no step either. The loop stayed locked with no flag at
every corner.

All figures in this note are from the real-number model around the
register-transfer logic. Its parameters come from the model bench of the
sign-off run at tt, ss and ff and from the model bench of ``make crossings``
at the fast-hot crossing, both on the schematic netlists. No transistor run
was repeated for this note.

2. Cause
--------

The ramp began with a reset and band search at -40 C and counted band steps
from lock. The search presets vctrl to VMID, times the first flag of each
trial, and keeps the one of the two bands either side of the target whose
first flag comes later. The table below lists that search and the ramp
that followed, with the count of each of the two final trials (cycles to
the first flag, less the flush).

=========== ============= ============= ======== ========= ============ =====
Parameters  Band below,   Band above,   Kept     Lock at   vctrl over   Steps
            f at VMID     f at VMID     band     -40 C     the ramp
=========== ============= ============= ======== ========= ============ =====
tt          3, -9.9%, 0   4, +7.3%, 2   4        0.761 V   0.761-1.069  0
ss          5, -4.7%, 4   6, +14.6%, 0  5        0.965 V   0.601-1.112  1
ff          1, -5.1%, 2   2, +10.9%, 0  1        1.065 V   0.740-1.229  1
fast-hot    1, -12.5%, 0  2, +2.2%, 11  2        0.813 V   0.813-1.031  0
=========== ============= ============= ======== ========= ============ =====

The window is 0.63 to 1.17 V at tt (1.8 V), 0.599 to 1.112 V at ss and at
the fast-hot crossing (1.71 V), and 0.662 to 1.229 V at ff (1.89 V). At tt
band 4 holds 800 MHz inside the window from -40 to 125 C (0.761 V at -40 C,
1.071 V at 125 C), and band 2 does the same at the fast-hot crossing. A
search that keeps the band nearer the target there never needs a step. At
ss and ff the search at -40 C keeps the band below the target, which locks
above VMID, and heating drives vctrl past VH.

3. Attempts
-----------

Attempt 1 recorded the cause above without a change.

Attempt 2 kept the band below the target (the code of the successive
approximation) and dropped the comparison with the neighbour. Every
parameter set then took one step, but at the fast-hot crossing band 1
cannot reach 800 MHz inside the window (790.5 MHz at VH), so the loop
locked at 1.139 V, above VH, and stepped 5 us later. That is the fault that
the neighbour trial was added to remove. At tt band 3 locked 33 mV under VH
and stepped at -27 C, and a cold start at 27 C at ff locked 10 mV under VH.
The change was not kept.

Attempt 3 kept the search and began the ramp from either end of the range:
a search at -40 C followed by the ramp to 125 C and back, then a reset, a
search at 125 C and the ramp to -40 C and back. Summed over both ramps it
gave 0, 2, 1 and 1 steps at tt, ss, ff and the fast-hot crossing. At tt the
search at 125 C met two bands equally far from the target (band 4 at
-7.7%, band 5 at +7.7%), timed both first flags at 2 cycles and kept band 4
on the tie. A sum over a second ramp from the hot end is not the ramp that
the row describes, so the judged figure stays that of the ramp from -40 C.
The ramp from 125 C is kept beside it and its flags count in ramp_flags,
because lock must hold whichever end the die starts at.

Attempt 4 changed the final choice of the search on a tie to the band
whose lock point lies nearer VMID in volts. The band above the target
locks below VMID, where its slope near the carrier is about 5/4 of the
upper-half slope of the band below (the 19% band step times the steeper
lower half of a band), so at equal frequency errors it lies nearer VMID.
At tt, 125 C the two lock points are 150 and 171 mV from VMID. A first
version weighted the counts by 5/4 (counts plus 2 as cycles to the first
flag). The counts are too coarse for the weight. With a search wait of
1024 cycles at ss, 125 C it kept band 7 (counts 2 against 3, lock 173 mV
below VMID) over band 6 (115 mV above). The version kept is simpler. Equal
counts mean equal errors within the timer's resolution, and then the band
above the target is kept. Otherwise the later first flag wins as before,
and when both counts are zero (both errors beyond the timer's range) the
band below is kept.

4. Result
---------

The tie rule was kept, because it placed the lock nearer VMID, but it did
not change the search at -40 C at tt or at the fast-hot crossing, so the
row was still missed there. The search now compares the two candidates by
a feedback count, and an exact tie keeps the result of the successive
approximation (Band search neighbour by feedback count). The table below
gives the design of this attempt.

================================ ======= ======= ======= ==========
Figure                           tt      ss      ff      fast-hot
================================ ======= ======= ======= ==========
ramp_band_steps, ramp from -40 C 0       1       1       0
Band steps, ramp from 125 C      1       1       0       1
ramp_flags, both ramps           0       0       0       0
range_limit                      0       0       0       0
Band kept at 125 C               5       7       2       3
vctrl at lock, 125 C (V)         0.758   0.681   0.972   0.751
relock_us, 1, 10 and 100 us      0.760   0.760   0.760   0.760
cold_start_us (27 C)             83.96   83.98   84.02   83.94
================================ ======= ======= ======= ==========

Cold starts at -40, 27 and 125 C kept the same band as before the change at
every parameter set. The change shows only where the two counts are equal.
At tt, 125 C the search kept band 5 at divider seeds 1 to 8, where the
earlier rule kept band 4 at seed 5. The logic bench case search_midway puts
the target at the geometric midpoint of bands 3 and 4 and expects band 4.
It passes with the new rule at seeds 11 and 13, and the earlier rule kept
band 3 at seed 13. The logic bench ran with no failure and the reset test
with no unknown output.

At ss the search at 125 C then read bands that were still moving, kept
band 7 by elimination and set the calibration-failure status, although
band 7 held the target in the window. The faster band_fast step and the
longer search wait removed that failure (doc/notes/logic-search-wait.rst),
and no later model bench at ss has set it.

The two ramps take 41 to 57 s of CPU a corner, against 18 to 22 s for one.

5. Status
---------

Open. At tt and at the fast-hot crossing one band holds 800 MHz inside the
window from -40 to 125 C, and a search at -40 C that keeps the band nearer
VMID never needs a step there. One band drifts about 16% in frequency from
-40 to 125 C at tt, less than its tuning span across the window (about
24%), so a lock that starts below about 0.45 vdd at -40 C stays inside the
window over the whole ramp.

6. Ramp from the window's edge
------------------------------

The wider ring loads of the oscillator's fourth noise attempt (Oscillator
phase noise over its budget, section 12) moved the cold lock at ff, -40 C
from band 1 at 1.038 V to band 2 at 0.890 V, and from there the ramp to
125 C needed no step: ramp_tracking read 0 at tt and ff in the model bench's
development runs on that netlist. This is the case that the review's RV2-08
names, since a lock from the search need not leave tracking any work.

The model's ramp scenario now also runs from a lock placed by the manual
band (``+ramp_edge``). At the start temperature it takes, from the model's
band curves, the control voltage at which each band runs at 800 MHz, and
finds the drift's direction from the band nearest VMID: vctrl rises toward
the far end where that band runs slower there. It places the lock in the
band whose voltage lies nearest the window's edge in that direction and at
least 1% of the window inside it, writes the band and the manual bit, waits
for lock and 500 cycles, and then clears the manual bit, so that tracking
takes the loop over in that band. The ramp then runs as before. The model
bench runs both edge ramps beside the two ramps from the search's lock.
ramp_flags counts the flagged cycles of all four, and ramp_band_steps is
read from the cold ramp from the edge.

At ff, -40 C band 1 reaches 800 MHz only 3.9% of the window below VH
(1.207 V), which is why the room is 1% and not more. In a run of the
scenario with the model source of commit 714b4de, on the parameter file that
a development model bench at ff wrote for the oscillator of that commit
(with the pump 2% higher), the cold edge ramp locked band 1 at 1.207 V and
stepped once, and the hot edge ramp locked band 3 at 0.739 V and stepped
once, with no flagged cycle in either. Each took 17 to 23 s of CPU.

The CI sign-off run at 714b4de read the following. Its ramps from the edge
took 12.9 to 18.5 s of CPU each.

====== ============================ ============================
Corner Search's lock, cold / hot    Window's edge, cold / hot
====== ============================ ============================
tt     0 / 1 band steps             1 / 1 band steps
ss     2 / 2 band steps             2 / 2 band steps
ff     0 / 0 band steps             1 / 1 band steps
====== ============================ ============================

No ramp flagged a cycle, and range_limit read 0 on every ramp.

7. Relock in the middle of a tracking step
------------------------------------------

A standby that begins while a tracking step slews keeps the band code and
the filter charge, but the step's switch drivers keep running, so the ring
wakes in the new band with vctrl still where the old band needed it. The
model's relock_step scenario places the lock at the window's edge as the
edge ramp does, ramps the temperature at 20 C per ms until tracking steps,
enters standby once the step's profile has made half its change, holds the
temperature there, and counts relock from the wake request. The model bench
runs it from both ends of the range after 1, 10 and 100 us of standby, and
every relock_us that it prints is held to the relock row.

The development model benches at tt, ss and ff (schematic netlists with the
extracted pfdcp, before the commit that added the 1 and 10 us runs) gave the
figures in the table below for 100 us of standby.

====== ================= ============================ ==========
Corner Ramp from         Step, ring on waking         relock_us
====== ================= ============================ ==========
tt     -40 C             band 3 to 4, +10.5%          1.58
tt     125 C             band 5 to 4, -9.2%           1.52
ss     -40 C             band 5 to 6, +11.0%          1.70
ss     125 C             band 6 to 5, -10.2%          1.64
ff     -40 C             band 1 to 2, +8.2%           1.44
ff     125 C             band 3 to 2, -8.5%           1.44
====== ================= ============================ ==========

The ring wakes most of a band step off the carrier, and the loop pulls it
in without a restart, in about twice the 0.86 us of a relock from a settled
lock. No loss of lock followed any of these wakes.


8. Fast-hot crossing
--------------------

At the fast-hot crossing (ff, 125 C, 1.71 V, low passives) the model
scenarios were run on the parameter file that the model bench of the
crossing runs wrote (``bench/crossings.py --only model``, schematic
netlists with the schematic pfd and cp). None of the four ramps took a band
step, and none flagged a cycle. The lock from the window's edge at -40 C
sits in band 2 at 0.969 V, 143 mV under VH, and at 125 C in band 3 at
0.848 V, 264 mV over VL, because the next band outward does not reach
800 MHz inside the window there. One band then holds the carrier over the
whole ramp, so ramp_tracking reads 0 at this crossing and the relock in the
middle of a tracking step cannot be set up. Relock after 100 us of standby
from a settled lock read 0.86 us. The miss is listed in signoff/pending
(ramp-tracking-fast-hot). The model bench of that crossing run stopped at
the mid-step relock from -40 C, which found no step, so it printed no
figures of its own.
