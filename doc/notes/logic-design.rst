Loop controller
===============

1. Design
---------

stillock_ctrl runs on the 50 MHz reference. Reset is asserted
asynchronously and released through a two-flop synchroniser, so a register
write is taken from the third rising edge after rst_n rises. The analog
flags (ref_fast, fb_fast, vctrl_hi, vctrl_lo) and the standby pin pass
two-flop synchronisers. The controller takes one input beyond the plan's
interface, fb_half, the feedback clock divided by two, which shows whether
the feedback divider is running.

The RTL is in rtl/, one module a file. The sequencer holds the states of
section 2, a trial block times the first flag of a band trial and counts
its feedback edges, the lock detector and the drift tracker work on the
synchronised flags, and the PFD and pump enables are re-timed on the
falling reference edge.

2. Sequencer
------------

The sequencer states are listed in the table below. The state field of
the status register shows the code in the second column.

========= ==== ==============================================================
State     Code Action and exit
========= ==== ==============================================================
OFF       0    Everything off. Enable high goes to BIAS.
BIAS      0    Bias start-up, 1024 cycles, oscillator off.
PRESET    0    Oscillator on, vctrl preset to VMID with the pump off, band 4
               (or the override) with band_fast, 512 cycles.
TRIAL     1    Search wait, dividers released on a rising edge, PFD enabled
               on the falling edge, 4 flush cycles, first flag timed over
               at most 256 cycles. Preset stays on.
DECIDE    1    Next code of the successive approximation, then the neighbour
               of the result, then the code whose feedback count lies
               nearer 256.
SETTLE    1    Kept band settles with band_fast for the search wait.
RELEASE   2    Dividers released, preset off, PFD and pump enabled on the
               falling edge after.
RUN       2    Closed loop with lock detection, drift tracking and the
               feedback sense. No lock for 4096 cycles restarts at PRESET.
STANDBY   3    Oscillator off, dividers in reset, pump and PFD off, lock
               cleared, band and filter charge kept.
WAKE      3    Oscillator on for the wake wait less one cycle, then RELEASE,
               so the dividers leave reset on the wait's last edge. A wake
               before any search has finished goes to PRESET instead.
========= ==== ==============================================================

A trial reads ref_fast first as a slow band and fb_fast first as a fast
band, and the cycles before the flag give the size of the error. No flag
within 256 cycles counts as the slowest drift. A trial whose feedback stops
for 8 cycles reads as fast with the largest error. The last trial of the
successive approximation and the trial of the code above its result also
count the edges of fb_half over 256 cycles, and the code whose count lies
nearer 256 is kept, the result of the successive approximation on an exact
tie (Band search neighbour by feedback count). A kept code of 7 that still
reads slow, or of 0 that still reads fast, sets the calibration-failure
status. The pump is then enabled whatever the result.

3. Lock, tracking and feedback
------------------------------

The settings that verification relies on are listed in the table below.

=============================== ======================================
Item                            Setting
=============================== ======================================
Lock                            32 consecutive cycles with no flag
Loss of lock                    4 flagged cycles in the last 16
Restart                         4096 cycles in RUN without lock
Drift step                      vctrl_hi or vctrl_lo held 64 cycles
Pause after a drift step        8192 cycles
Stopped feedback                fb_half unchanged for 8 cycles
Pause after a stopped-feedback  search wait (512 cycles by default)
step
=============================== ======================================

Drift tracking acts only in lock, with drift enabled and no manual band. A
step past code 7 or below code 0 sets the range-limit status instead. The
converter clock enable, out_en, follows the output-enable bit while the
loop is in RUN and in lock.

4. Registers
------------

The registers are listed in the table below. The read port is registered,
so reg_rdata shows the register addressed on the previous rising edge.
Addresses 4 to 15 read 0 and ignore writes.

======= ======== ===== ====== ===============================================
Address Name     Bits  Access Field
======= ======== ===== ====== ===============================================
0       control  0     RW     enable, reset 1
                 1     RW     standby, reset 0 (ORed with the pin)
                 2     RW     manual band, reset 0
                 3     RW     drift enable, reset 1
                 4     RW     output enable, reset 1
1       band     2:0   RW     override value, reset 4
                 6:4   R      current band
                 7     R/W1C  no feedback seen
2       status   0     R      lock
                 1     R/W1C  loss of lock, sticky (also the lol pin)
                 2     R      calibration failure, cleared by a new search
                 3     R/W1C  range limit, cleared by a new search
                 5:4   R      state code
                 7:6   R/W1C  restarts, saturating at 3
3       detector 1:0   RW     search wait 512, 1024, 2048, 256 cycles
                 3:2   RW     lock count 32, 64, 128, 16 cycles
                 5:4   RW     loss threshold 4, 5, 6, 8 of 16 cycles
                 7:6   RW     wake wait 8, 6, 16, 3 cycles from the
                              oscillator's enable to the divider release
======= ======== ===== ====== ===============================================

Unlisted bits read 0.
