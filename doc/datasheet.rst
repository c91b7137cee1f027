==================
stillock datasheet
==================

1. Description
==============

stillock is a type-II charge-pump PLL for SKY130A at 1.8 V. It locks a
three-stage differential ring oscillator at 800 MHz to a 50 MHz reference
(N = 16) and gives the 200 MHz sampling clock of a 9-bit pipelined ADC. The
ring is tuned by a 3-bit band code, decoded to seven slewed capacitor units,
and by the control voltage through a V-to-I converter whose transconductance
is set by a kit resistor inside an amplifier loop. The charge pump is
differential. Its source and sink stay on at all times, and the PFD outputs
only steer their currents between the loop filter and a dummy node, which a
complementary-input buffer holds at the filter voltage. Because the sources
never switch off, the filter sees neither their turn-on transient nor the
charge sharing of a floating source node.

One chain of four TSPC divide-by-2 stages gives the 400, 200, 100 and
50 MHz clocks. The 200 MHz tap drives the output buffer, and the 50 MHz
output is the feedback to the PFD. A fifth stage divides the feedback by
two for the controller, which uses it to tell a stopped divider from a slow
ring.

The control logic (rtl/) runs on the reference. It brings the loop up,
searches the band, declares lock and loss of lock, tracks temperature drift
by stepping the band, and holds the band code and the filter charge through
standby.

2. Pins
=======

The analog core (ip/stillock_core.spice) has the pins in the table below.
Logic levels are 0 and vdd.

============ ====== ===========================================================
Pin          Dir.   Function
============ ====== ===========================================================
ref          in     50 MHz reference, 10 to 90% edge of 0.2 ns or less
band0..2     in     band code, higher code is higher frequency
band_fast    in     fast band slew, used during the band search
pump_en      in     pump enable; low steers both pump currents to the dummy node
pfd_en       in     PFD enable; low holds UP and DN low
preset       in     ties the pump output to the vmid ladder tap
vco_en       in     oscillator enable
div_rst      in     holds every divider stage with q low
out_en       in     converter clock enable, glitch-free
clk_adc      out    200 MHz converter clock
fb           out    50 MHz feedback at the PFD input
fb_half      out    feedback divided by two, for the controller
ref_fast     out    UP still high a delay T after the reference edge
fb_fast      out    DN still high a delay T after the feedback edge
vctrl_hi     out    control voltage above VH (0.65 vdd)
vctrl_lo     out    control voltage below VL (0.35 vdd)
vdd, vss     supply 1.8 V +/-5%
============ ====== ===========================================================

The controller (rtl/stillock_ctrl.sv) has the pins in the table below. Every
input from the analog core passes a two-flop synchroniser.

======================== ====== ===============================================
Pin                      Dir.   Function
======================== ====== ===============================================
clk_ref                  in     reference clock
rst_n                    in     reset, asserted asynchronously, released
                                synchronously
standby                  in     standby request, ORed with the register bit
reg_addr[3:0]            in     register address
reg_wdata[7:0], reg_we   in     register write data and strobe
reg_rdata[7:0]           out    register read data, one cycle after the address
ref_fast, fb_fast        in     PFD flags
vctrl_hi, vctrl_lo       in     window comparators
fb_half                  in     feedback divided by two
band[2:0], band_fast     out    band code and search slew
pump_en, pfd_en, preset  out    pump, PFD and preset controls
vco_en, div_rst, out_en  out    oscillator, divider and output controls
lock, lol                out    lock and sticky loss of lock
======================== ====== ===============================================

3. Blocks
=========

Each block is one subcircuit of kit devices in ip/. Their design is given in
the table below. Each block's design failures and their fixes are in
doc/notes/.

======= ======================================================================
Block   Design
======= ======================================================================
pfd     Tri-state PFD of dynamic resettable flops. One reset gate reads
        both flops and drives each flop's reset devices through a 17 um n+
        diffusion resistor, which sets the overlap (no dead zone). Identical
        two-inverter input buffers. The flags sample UP and DN on the
        reference and feedback edges delayed by T, a 74 um n+ diffusion
        resistor into a 12 x 4 um PMOS gate, read by an inverter that trips
        near the NMOS threshold.
cp      30.4 uA source and sink, l = 2 um, mirrored 4.02 to 1 from the
        bias block's 7.6 uA, which sets the loop's gain. Minimum-length steering switches. Two five-transistor
        followers with NMOS and PMOS inputs, 2 um long, hold the dummy node
        at vcp from 0.25 to 0.75 vdd and see vcp through 1 Mohm. Enable
        gating inside, preset transmission gate.
lf      C1 60 pF in series with R1 8.2 kohm, C2 0.8 pF, R3 9.3 kohm and
        C3 0.45 pF including the oscillator input (about 0.2 pF), both
        comparator inputs and the wire. MIM capacitors and high_po
        resistors.
vco     Three differential stages with diode and cross-coupled PMOS loads,
        four times the first pass's width against phase noise, the loads
        wider again for the tails' headroom. Each tail and the tail
        reference stand on a poly resistor of about 80 mV, against the
        tails' channel noise. The tail
        current is a fixed part (136 uA) plus a tuning part, both from the
        bias block's 20 uA through filtered mirrors. The tuning part comes
        from an open-loop shaper: a PMOS pair against a local ladder tap at
        0.30 vdd and two NMOS pairs against taps at 0.70 and 0.75 vdd, each
        degenerated by a high_po resistor, so that the current grows about
        exponentially with vctrl and ln f rises more evenly across the
        window. The ring follows vctrl with an immediate part and a lag
        of 1.6 to 13.8 ns for the rest (section 6.1). Seven
        MIM units a node with four-finger switches, current-starved, slewed
        switch drivers, 48 times faster with band_fast high. Drawn
        (section 7.2); the PLL's benches still simulate the schematic,
        whose internal nets carry wire estimates (doc/floorplan.rst).
div2    TSPC divide-by-2 with an asynchronous reset, a half latch and an
        output keeper against leakage in long clock phases. Each stage is
        clocked from the q of the stage before.
bias    An amplifier forces 0.65 vdd across a high_po resistor, so the pump
        current times R1 holds over process and temperature. Start-up branch,
        long NMOS output mirrors, high_po ladder for VL, VMID and VH, with a
        buffered vmid.
vwin    Two comparators with cross-coupled standard-threshold PMOS loads,
        2 um long, for about 10 mV of hysteresis, NMOS input for VH and
        low-threshold PMOS input for VL.
outbuf  A latch passes en while clk is low, a NAND gates the clock, and an
        inverter chain drives the converter's clock input.
======= ======================================================================

4. Operation
============

After reset the controller waits 1024 reference cycles for the bias,
presets vctrl to vmid with the pump disabled for 512 cycles, and searches
the band by successive approximation. Each trial waits for the band_fast
step (the search wait, 512 cycles by default), releases the dividers on a
rising reference edge with the pump off, enables the PFD on the following
falling edge, ignores the flags while the synchronisers flush, and times the
first flag. Its kind gives the sign of the frequency error. The last trial
of the successive approximation and the trial of the code above its result
also count the edges of fb_half over 256 reference cycles, one count a
feedback period (256 in lock, 0.39% a count), and the code whose count lies
nearer 256 is kept. An exact tie keeps the result of the successive
approximation. The pump is then enabled, and lock is declared after 32
reference cycles without a flag.

In lock, drift tracking steps the band by one code when vctrl_hi or
vctrl_lo has held for 64 cycles, and then waits 8192 cycles. A tracking step
slews over 12 to 49 us (10 to 90% of the frequency change), so it moves the
feedback phase by far less than T. Loss of lock is 4 flagged cycles in 16.
When lock is not declared within 4096 cycles of the pump's enable, the
sequencer goes back to preset and search. Feedback that stops for 8 cycles
(fb_half unchanged) reads as a ring too fast for the divider, and the band
steps down.

Standby clears lock, disables the pump and the PFD, stops the oscillator and
holds the dividers in reset, while the band code and the filter charge are
kept. Wake starts the oscillator, waits for the ring to settle (the wake
wait of the detector register, 8 reference cycles by default against at most
94.3 ns measured on transistors), releases the dividers on a rising
reference edge and enables the PFD and pump on the following falling edge,
so that the first reference and feedback edges pair. A wake before any
search has finished starts at the preset.

5. Control logic
================

5.1 Sequencer
-------------

The sequencer states are listed in the table below. The state field of the
status register shows the code in the second column.

========= ==== ==============================================================
State     Code Action and exit
========= ==== ==============================================================
OFF       0    Everything off. Enable high goes to BIAS.
BIAS      0    Bias start-up, 1024 cycles, oscillator off.
PRESET    0    Oscillator on, vctrl preset to VMID with the pump off, band 4
               (or the override) with band_fast, 512 cycles.
TRIAL     1    Search wait, dividers released, PFD enabled on the falling
               edge, 4 flush cycles, first flag timed over at most 256 cycles;
               the last two trials also count fb_half edges over 256 cycles.
DECIDE    1    Next code of the successive approximation, then the neighbour,
               then the code whose count lies nearer 256 (the result of the
               successive approximation on a tie).
SETTLE    1    Kept band settles with band_fast for the search wait.
RELEASE   2    Dividers released, preset off, PFD and pump enabled on the
               falling edge after.
RUN       2    Closed loop with lock detection, drift tracking and the
               feedback sense. No lock for 4096 cycles restarts at PRESET.
STANDBY   3    Oscillator off, dividers in reset, pump and PFD off, lock
               cleared, band and filter charge kept.
WAKE      3    Oscillator on for the wake wait (8 cycles by default, detector
               register), then RELEASE, or PRESET when no search has
               finished.
========= ==== ==============================================================

5.2 Registers
-------------

The registers are listed in the table below. The read port is registered,
so reg_rdata shows the register addressed on the previous rising edge.
Addresses 4 to 15 read 0 and ignore writes, and unlisted bits read 0.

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

5.3 Implementation
------------------

The controller is taken through the kit's stock OpenROAD flow on the
sky130hd library by flow/flow.py, timed at the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate and the
reference's 20 ns period. The kit has no Liberty at 1.71 or 1.89 V, so
these corners lie just outside the supply range. The routed block's
figures from ``signoff sim signoff/stillock.toml flow`` at commit 901b2d7
are listed in the table below. The flow's settings are in
doc/notes/logic-flow.rst.

=========================== ==================
Figure                      Value
=========================== ==================
Worst setup slack           1.285 ns (slow)
Worst hold slack            0.105 ns (fast)
Router violations left      0
Cells without fill          1514 (208 flops)
Cell area                   12,675 um2
Die                         176.4 x 176.4 um
Flow time on 2 cores        7 min 40 s
=========================== ==================

The worst setup path is the falling-edge pump_en flop to its output, which
has half a period less the 6 ns output budget.

6. Characteristics
==================

6.1 Oscillator
--------------

The sign-off figures against the specification's rows are tabled in the
README. The oscillator figures below come from the osc bench of the CI
sign-off run at commit 714b4de, at the nine corner and temperature points,
on the schematic netlists with their wire estimates. Least a is the
smallest half-range over the eight bands, the gain at 800 MHz at each level
is the largest over the bands that reach 800 MHz in the window, and Ratio is
the largest ratio of a band's gains at VL, VMID and VH.

=========== ====== ======= ======= ====== ==================== ===== ====== ======
Point       fmin   fmax    Overlap Least  Gain at 800 MHz      Ratio Step   Fast
            (MHz)  (MHz)   (%)     a      VL/VMID/VH (MHz/V)         (us)   (us)
=========== ====== ======= ======= ====== ==================== ===== ====== ======
tt, -40 C   344.7  1620.7  32.4    0.117  420 / 430 / 430      1.023 21.04  0.54
tt, 27 C    337.6  1472.7  40.2    0.124  407 / 424 / 429      1.055 28.58  0.61
tt, 125 C   345.4  1335.9  44.0    0.118  386 / 404 / 410      1.063 32.02  0.70
ss, -40 C   238.5  1248.7  24.3    0.109  398 / 419 / 427      1.073 37.42  0.70
ss, 27 C    235.2  1184.4  32.9    0.123  418 / 452 / 467      1.118 36.28  0.82
ss, 125 C   242.5  1090.3  39.1    0.123  408 / 433 / 443      1.086 50.47  0.98
ff, -40 C   516.2  2043.6  42.7    0.117  399 / 409 / 408      1.027 16.60  0.48
ff, 27 C    500.6  1838.3  46.6    0.115  379 / 395 / 399      1.054 18.02  0.49
ff, 125 C   506.4  1675.9  48.8    0.112  347 / 368 / 378      1.091 24.18  0.64
=========== ====== ======= ======= ====== ==================== ===== ====== ======

Step is the shortest tracking step (10 to 90% of the frequency change) and
Fast the band_fast step, both from the quasi-static map of the osc bench.
The map reads a half-on unit switch as a ring faster than the next band
(doc/notes/vco-step-overshoot.rst), and the full transient of one step that
would check it has not been run.

Each stage's tail and the tail reference stand on source resistors of about
40 and 202 ohm that drop about 80 mV, so the tails' channel noise reaches
the ring as the resistors' 4kT/R, and the ring's loads are 1.5 times as wide
as before so that the ring's common mode leaves that drop at ss, -40 C
(doc/notes/budget-oscillator-noise.rst, sections 11 and 12). The ring has
no fixed capacitors; the wider loads carry about the load they gave. The
tail headroom at VH is 0.165 V at ss, -40 C against the plan's 0.1 V.

The tuning shaper takes the gain ratio across the window from 1.42 to 1.84
with the former linear V-to-I to 1.023 to 1.091 at eight points and 1.118 at
ss, 27 C, where the plan asks for 1.1 (doc/notes/vco-tuning-slope.rst and
doc/notes/vco-shaper-drift.rst). The shaper was fitted to the former ring,
which bent ln f the other way; with the wider loads the gain is now
highest at VH. Its vctrl-side PMOS tail takes its gate from a diode of its
own at a low overdrive, so that the tail stays saturated near VH at
ss, -40 C. That diode's 20 uA flows in standby too, because the tail's gate
would otherwise take some tens of ns to recharge at a wake. The former
shaper's local slope peaked near VMID, up to 23% above the three-level fit
(model bench at ss, commit 1a52560), and the present one has not been
measured for it. The loop equations take the fitted gain. The half-range a
lies between 0.109 and 0.142 over the bands and points, and alpha between
0.435 and 0.754, both at ss, -40 C, against the plan's 0.10 to 0.13 and 0.5
to 0.65. The ring's frequency follows a step of
vctrl with an immediate part of 0 to 0.61 and the rest lagging 1.6 to
3.5 ns at -40 and 27 C and 3.7 to 13.8 ns at 125 C in the model bench's
ring-step fits, against the plan's 2 ns (doc/notes/vco-tuning-slope.rst,
section 8, and signoff/pending).

The figure below shows the eight bands at each of the nine points, with
each band's frequencies at VL, VMID and VH joined by straight lines and the
680 to 920 MHz range shaded. It was drawn by ``make plots`` (doc/plots.py)
from the osc bench logs of the fresh-clone ``.ci/run`` at commit 714b4de,
on the schematic netlists.

.. image:: tuning.png
   :width: 100%

The oscillator's free-running phase noise at 800 MHz at 1 MHz offset is
-95.8 dBc/Hz at tt, 27 C (13.25 mW, lock in band 4 at 0.951 V), -95.4 dBc/Hz
at ss, 125 C (9.25 mW) and -95.9 dBc/Hz at ff, -40 C (16.28 mW), from the
model bench of the same run at each corner's sign-off temperature and lock
point. The plan asks for -95 dBc/Hz within 12 mW; the power at tt is
1.25 mW over it. The first ring gave -86.6 dBc/Hz and the former fourfold
ring -92.8 dBc/Hz at tt, 27 C. These are estimates from simulated
sensitivities and device noise. The figure below gives the phase noise of
the 200 MHz clock by source at the worst of the tt corner's points, from
the budget file of the model bench at tt in the same run, drawn by
doc/phase_noise.py.

.. image:: phase_noise_tt.png
   :width: 100%

6.2 Other blocks
----------------

The block figures in the table below come from the development benches at
the nine points on the schematic netlists (``make front-points``), unless
the last column names another run. The sign-off run is the one at commit
714b4de (section 8). ``make front-points`` ran with the pump
at 43.6 uA and was not run again after the pump was set to 40.2 uA, to
31 uA and then to 30.4 uA.

====================================== =========================== ================================
Figure                                 Value                       Run
====================================== =========================== ================================
Flag delay T, schematic                4.59 to 5.98 ns             bench/flag_points.py
Flag delay T, extracted pfdcp          5.67 to 7.51 ns             bench/flag_points.py
UP and DN overlap in lock              157 to 234 ps               bench/pfd_check.py --points
Comparator hysteresis                  8.1 to 19.5 mV              bench/vwin_points.py
Dummy node error, 0.25 to 0.75 vdd     -7.5 to +7.7 mV             bench/cp_track.py
Dummy node error, 20 samples at ss     at most 3.0 to 4.6 mV a     pump bench, sign-off run
                                       sample at VL, VMID and VH
Divider chain highest clock            2.13 to 3.94 GHz            divider bench, sign-off run
Divider reach over the top band        1.71 to 2.33                divider bench, sign-off run
Filter-node leakage, pump off, 125 C   -3 to -5 pA at each corner  model bench, sign-off run
Converter clock duty cycle             49.61 to 50.33%             divider bench, sign-off run
Supply power in lock                   14.74 mW at tt              loop bench, sign-off run
====================================== =========================== ================================

The overlap on the schematic falls to 157 to 173 ps at ff, under the 200 ps
end of the plan's window, and is 214 to 296 ps on the extracted pfdcp
(section 7). A skew sweep at ff, -40 C on the earlier PFD showed no dead
zone, with the net pump pulse following the pin skew at unit slope
(doc/notes/pfd-reset-pulse.rst). The flag delay is 5.67 to 7.51 ns on the
extracted pfdcp, well inside the 10 ns half period
(doc/notes/pfd-flag-delay-extracted.rst). Over 0.25 to 0.75 vdd the dummy node error of
the 20 mismatch samples at ss spans -7.1 to +6.0 mV, the largest outside
the drift window.

6.3 Loop
--------

The loop figures in the table below come from the pump, model and loop
benches of a fresh-clone ``.ci/run`` at commit 714b4de. Bandwidth and phase
margin are evaluated at VL, VMID and VH at -40, 27 and 125 C in every band
that holds 800 MHz in the window, from the filter values and oscillator
gain measured at that point and, as the phase detector's gain, the pump's
slope at its zero-charge skew at that level and temperature. The jitter is
an estimate from simulated sensitivities and device noise. The cold-start
row alone comes from the model bench of a fresh-clone ``.ci/run`` at commit
5f8e80b. It runs the controller's RTL from reset at 27 C in the real-number
loop model, on the bands and pump curves that the same bench measured at
the corner (oscillator schematic, extracted pfdcp).

=============================== ================ ================ ================
Figure                          tt               ss               ff
=============================== ================ ================ ================
Pump slope at lock / DC current 1.32 to 1.39     1.50 to 1.58     1.31 to 1.35
Local slope / DC, +/-130 ps     1.06 to 1.45     1.27 to 1.69     0.91 to 1.39
Bandwidth (MHz)                 1.99 to 2.33     1.93 to 2.46     1.90 to 2.25
Phase margin (deg)              63.6 to 64.4     62.8 to 65.6     61.8 to 62.2
Lag at -40/27/125 C (ns)        1.9 / 3.5 / 11.2 2.2 / 2.4 / 13.8 1.6 / 2.8 / 3.7
Immediate part, -40/27/125 C    0.01/0.28/0.61   0.00/0.00/0.51   0.00/0.27/0.34
Random jitter, 10 kHz to 25 MHz 6.6 ps           6.9 ps           6.6 ps
Wake to 1% (ns)                 20.7             22.5             20.1
Relock after 1 to 100 us        0.86 us          0.86 us          0.86 us
Cold start, reset to lock       95.8 us          96.5 us          95.8 us
Band steps, ramp from the edge  1                2                1
Settled offset, settling run    11.5 ps          14.7 ps          -4.5 ps
Lock wander, settling run       0.45 ps          0.79 ps          0.52 ps
Model error, settling run       1.13%            1.67%            1.56%
Model error, ten-cycle run      3.57%            7.40%            2.30%
Model error, 100 ps step        1.44%            2.27%            0.92%
Power in lock                   14.74 mW         10.55 mW         18.24 mW
=============================== ================ ================ ================

The pump delivers 28.7 to 29.6 uA at tt from far skews, set in the bias
block so that the geometric mean of the points' bandwidths sits at
2.12 MHz, the centre of the row's window (2.124 MHz over the 45 points of
this run). The trim of ``bench/icp_trim.py``
on the development model runs of this oscillator asked for 0.980 of the
former 31 uA, and the pump was set 2% lower (doc/notes/loop-recentre.rst,
doc/notes/budget-oscillator-noise.rst, section 12.3). Every point lies at
least 5% inside both ends of the row. The pump, settling and ten-cycle runs
hold the extracted pfdcp. Near lock its charge per unit of skew is still
above its DC current (section 7, signoff/pending), and the model's pump
takes the measured curve. The ramp from the search's lock at -40 C needs
no band step at tt and ff with this oscillator, so the band steps are read
from a second ramp that starts from a lock placed by the manual band at the
window's edge in the drift's direction (doc/notes/model-ramp-tracking.rst,
section 6); no ramp flags a cycle. The benches drive the reference pin
through a clkbuf_2 and 15 fF of wire, which with the extracted pin load
gives an edge of 0.21 ns at tt and 0.25 ns at ss, slower than the 0.2 ns
that the pin requires, so the offsets are given for a slower reference edge
than a conforming one.

The figure below shows the pump's net charge a cycle against skew near
lock, and its local slope over the DC current, at VL, VMID and VH at the
three corners, from the pump benches of the same run (``make plots``,
doc/plots.py).

.. image:: pump_curve.png
   :width: 80%

The figure below follows one run of the model's ramp scenario at tt. The
die ramps at 20 C per ms from a search at -40 C to 125 C and back, and then
from a new search at 125 C to -40 C and back. The run prints the die
temperature, band code, vctrl and lock pin every 5 us. It comes from the
real-number model, not from a transistor run, with the tt parameter file
that the model bench of the CI sign-off run at commit 714b4de wrote, and was
drawn by ``make ramp-plot`` (model/ramp_plot.py). The search at -40 C locks
band 4 at 0.794 V, and vctrl stays inside the window to 125 C and back, so
this ramp takes no band step. The second ramp locks in band 5 at 125 C and
steps down to band 4 near 20.7 ms, when vctrl reaches VL. Lock holds through
both ramps without a flagged cycle. The ramps from the window's edge, which
the band-step row reads, are not drawn: in the same bench at tt the cold one
placed band 3 at 1.162 V and stepped once, and the hot one placed band 5 at
0.725 V and stepped once.

.. image:: ramp_tt.png
   :width: 80%

7. Layout
=========

7.1 PFD and pump
----------------

The PFD and the pump are drawn as one block, pfdcp (ip/pfdcp.spice), because
the pump's steering switches and the PFD drivers that switch them set the
static phase error together. The layout is written by layout/pfdcp.py, a
klayout.db script run by ``make layout``, which writes build/gds/pfdcp.gds.
Devices are placed in explicit rows, and each terminal rises in metal 1 to
its net's metal-2 track in the channel above its row, with one metal-3
column for a net that spans rows. The picture below is made by
``make layout-plot`` (layout/plot.py) from that GDS.

.. image:: layout_pfdcp.png
   :width: 60%

The rows are the PFD's flops and drivers at the top, the pump's switch
drivers, steering switches and mirrors below, the dummy branch's tracking
buffer at the bottom and its 1 pF capacitor at the left. The PFD's ref and
fb halves are mirror images about the block's axis. The source mirror
(xpin, xpref, xpsrc) and the sink mirror (xnref, xnsnk) are common-centroid
rows of one-finger units at least 7 um wide, so that every unit uses the
schematic device's model bin (doc/notes/pfdcp-mirror-bins.rst), with a dummy
unit at each end. Each steering switch sits beside its dummy twin, between
its mirror and its gate drivers. The filter nets, the mirror outputs and
the bias nets keep an empty track and 2 um from the clock and switch-gate
nets.

The block's figures are given in the table below. They come from
``signoff run signoff/pfdcp.toml`` in the sign-off run, whose DRC (the kit's
KLayout deck and Magic's rules), LVS (Magic and netgen) and capacitance
extraction passed, from the wiring capacitances of the extracted netlist
that ``signoff extract`` writes for the same GDS, and from
``signoff sim signoff/pfdcp.toml offset`` for the overlap.

=================================== =====================================
Figure                              Value
=================================== =====================================
Size                                167.5 x 154.1 um (25808 um2)
Wiring capacitance, vcp             51.6 fF
Wiring capacitance, nsrc / nsnk     29.3 / 17.6 fF
Wiring capacitance, up / dn         22.0 / 21.8 fF
Wiring capacitance, upb / dnb       27.7 / 26.3 fF
Wiring capacitance, rst             33.2 fF
UP and DN overlap, extracted        251 ps at tt, 296 ps at ss, 214 ps at ff
Phase offset, schematic             5.2 to 20.4 ps at tt
Phase offset, extracted             -30.0 to +61.7 ps over tt, ss and ff
=================================== =====================================

The phase offset is the offset bench's zero-charge skew at VL, VMID and VH
(the pump bench's method, with the loop filter as load), against
-150 to +150 ps. The schematic figure comes from
``signoff sim signoff/pfdcp.toml offset --schematic --corner tt``. The first
layout gave 122.6 to 273.4 ps after extraction, because slow switch-gate
edges left both switches of a pair partly off while the current was
steered, and the mirror output node then took its charge from the filter.
Moving each switch pair between its mirror and its drivers halved the gate
nets' wiring (doc/notes/pfdcp-extracted-offset.rst). The first layout's
reset loop then held UP and DN on together for about 1 ns at tt and 1.2 ns
at ss, which cost up to 255 ps of static phase error under mismatch. The
reset gate now reads both flops directly, and the loop is drawn around the
block's axis with its nets on the lowest tracks
(doc/notes/pfdcp-reset-loop.rst).

Near lock both pulses are about the overlap long, and the charge per unit
of skew there is the loop's phase detector gain. The pump bench measures
it every 20 ps over about 260 ps either side of the zero-charge skew. Its
enable gates turn each steering switch on three to five times faster than
they turn its twin off, so the pair never leaves the mirror output
floating. This brought the greatest local slope within 130 ps of the
zero-charge skew from 2.19 to 1.44 times the DC current at tt. The PFD's
own width gain remains, because a flop's b node has not settled when the
reset starts, and the slope reaches 1.69 times the DC current at ss at the
present 30.4 uA (signoff/pending, doc/notes/pfdcp-pump-gain.rst). The model
and the loop equations take the measured curve, so they compute the loop
that the settling run's transistors have. The whole transistor loop reads
a lower gain near lock than that curve (section 8).

The ports are labelled on metal 2 at the positions below, in um from the
block's lower left corner.

========= ================ ========= ================
Port      Position         Port      Position
========= ================ ========= ================
ref       42.0, 131.6      vmid      72.3, 105.6
fb        119.0, 131.6     ibias     42.6, 91.9
pfd_en    78.8, 130.6      vcp       17.3, 29.5
pump_en   75.1, 104.1      ref_fast  19.1, 130.1
preset    70.2, 105.1      fb_fast   141.9, 130.1
vdd       43.2, 91.4       vss       38.7, 29.0
========= ================ ========= ================

7.2 Oscillator
--------------

The oscillator is drawn by layout/vco.py, a klayout.db script of its own run
by ``make layout``, which writes build/gds/vco.gds. It uses the same rows,
metal-2 channels and metal-3 risers as pfdcp. The picture below is made by
``make layout-plot`` from that GDS.

.. image:: layout_vco.png
   :width: 60%

From the bottom, the tuning shaper, its ladder, its degeneration resistors
and the two filter capacitors (the MOS capacitors on ibf and nbt) sit in
three rows inside a substrate guard ring. The band decoder, the slew
reference and the switch drivers follow in an n row and a p row. The stage
tails and the four-device reference stack are split into units of 16 um
fingers and interleaved in one row (t1, t2, t3, t3, t2, t1 and so on, with
two reference units after each tail unit), with the source resistors at its
end. The three stages stand in a row above it, input pairs below and loads
above, each stage centred under its own column of band units. Each band
unit is its switch beside its MIM capacitor, whose bottom plate spreads over
the switch's drains. The capacitors of a stage flank two metal-4 spines,
one for each ring node, which drop onto the node's riser in the top ring
channel. The seven slew capacitors are the top row. The ring nodes keep an
empty track and 2 um from the tuning and bias nets in every channel and
riser column.

The block's figures are given in the table below. They come from
``signoff run signoff/vco.toml`` at d32c16c, whose DRC (the kit's KLayout
deck and Magic's rules), LVS (Magic and netgen, 274 devices and 11 ports)
and capacitance extraction passed, and from the extracted netlist of the
same GDS. The frequencies are those of the drawn ring's own bench at each
corner's temperature (osc, coverage mode).

=================================== =====================================
Figure                              Value
=================================== =====================================
Size                                219.0 x 319.1 um (69884 um2)
Wiring capacitance, all nets        5271 fF
Wiring capacitance, ring nodes      104.7 to 123.2 fF
Band 0 at VL, band 7 at VH, tt      333.7 / 1392.1 MHz
Band 0 at VL, band 7 at VH, ss      238.2 / 1023.9 MHz
Band 0 at VL, band 7 at VH, ff      513.6 / 1932.8 MHz
Coverage margin over 680 to 920 MHz 11.30% at ss, 125 C
Power at the 800 MHz lock, tt       14.03 mW (band 4, 1.0216 V)
=================================== =====================================

The drawn ring's top band runs 6.1% below the schematic with its former
wire estimates at ss, 125 C (1089.8 MHz), inside the plan's 10%, so its
capacitance and currents were kept (doc/notes/vco-layout.rst). The ring
nodes of stage 3 carry 8 to 15 fF more than the others, because they cross
back to stage 1's inputs and reach the output buffer.

The ports are labelled on metal 2 at the positions below, in um from the
block's lower left corner.

========= ================ ========= ================
Port      Position         Port      Position
========= ================ ========= ================
vctrl     62.3, 51.4       en        11.9, 49.9
band0     5.7, 106.1       ibias     1.2, 78.7
band1     7.2, 106.6       islew     37.6, 135.5
band2     8.8, 107.1       clk       141.1, 182.5
band_fast 4.2, 105.1       vdd       66.3, 49.4
vss       2.1, 20.5
========= ================ ========= ================

The figure below shows the drawn ring's eight bands at the nine points. It
was drawn by ``doc/plots.py --tuning-only`` from the osc bench logs of a
fresh-clone ``.ci/run`` at commit 11cb85d, in which the models
configuration simulated the extracted vco and pfdcp with the parallel
fingers of each drawn transistor joined into one instance (``make
extracted``, layout/merge_fingers.py).

.. image:: tuning_drawn.png
   :width: 100%

In that run the core drew 15.50 mW at tt, 11.36 mW at ss and 18.75 mW at
ff, -40 C in the loop bench's short run, and the oscillator 10.13 mW at
ss, 125 C at -95.1 dBc/Hz at 1 MHz (model bench, an estimate from simulated
sensitivities and device noise). The shaper's gain ratio reached 1.126 at
ff, -40 C. The model bench stopped at tt and ff, because no tracking step
occurred on the ramp from -40 C that its mid-step relock needs, and the
loop bench's lock run at ss did not hold lock. The models configuration
therefore still simulates the oscillator's schematic with its wire
estimates, and pfdcp from Magic's own extraction (doc/notes/vco-layout.rst,
section 5, and signoff/pending).

8. Verification
===============

Every row of the specification is run by ``signoff run`` in CI, on the
extracted netlist of the drawn pfdcp and the schematic netlists of the other
blocks with estimated wire loads, at tt, ss and ff. The drawn pfdcp and
the drawn oscillator are signed off alone by signoff/pfdcp.toml and
signoff/vco.toml. The oscillator, divider and model benches run each corner at -40, 27 and
125 C as well. The rows and the runs that give them are listed in the README
with their figures. The rows still missed stand in signoff/pending with
their reasons and best figures. The design review table is doc/design_review.rst, and each
design failure met has a note in doc/notes/.

The benches are listed in the table below.

=========== ====================== ===========================================
Bench       Script                 What it runs
=========== ====================== ===========================================
osc         bench/osc.py           every band at VL, VMID and VH, each level a
                                   transient of its own, and the quasi-static
                                   band-step map
pump        bench/pump.py          extracted pfdcp, filter and ring at VL, VMID
                                   and VH, the charge against skew near lock,
                                   with 20 mismatch samples at ss
divider     bench/divider.py       converter clock duty cycle and the chain's
                                   highest clock against the ring's top band
model       bench/model.py         block parameters at -40, 27 and 125 C, loop
                                   equations, real-number model runs and the
                                   jitter budget
loop        bench/loop.py          settling run and short run on transistors,
                                   both around the controller of rtl/ in
                                   d_cosim, and the model's runs from the same
                                   starts
logic       bench/logic.py         self-checking bench of the controller
                                   around the model, 32 cases
reset       bench/reset.py         Icarus reset test of the controller
flow        flow/flow.py           stock OpenROAD flow of the controller to a
                                   routed block, timed at the slow and fast
                                   corners
=========== ====================== ===========================================

The sign-off run whose figures stand in the loop section of this datasheet
and in the README is a whole ``.ci/run`` in a fresh clone on 8 cores at
commit 714b4de (doc/notes/ci-run-time.rst, section 10). Its spec check of
stillock.toml passed 30 of 31 items in 2504 s, the failed one on the
pending list (pump_gain_near_lock), and pfdcp.toml ended SIGNOFF PASS.

The loop bench uses the specification's two-run form at every corner,
because the whole loop on transistors takes about an hour for 3 us
(doc/notes/loop-rate.rst). The settling run closes the PFD, pump, filter,
bias and comparators on transistors (pfdcp extracted) around an oscillator
and divider chain fitted to the oscillator at the same corner, and runs
until the phase error drifts less than 0.2 ps a cycle over ten cycles, up
to 400 cycles, at a largest time step of 25 ps (runs at 12.5 ps moved the
lock figures by less than 0.5 ps, doc/notes/loop-timestep.rst). Its
reference then steps 100 ps late, inside the least overlap, and the 20
cycles after the step are compared with the model's run of the same step
from the same control voltage, each less its settled offset
(doc/notes/loop-small-step.rst). The short run puts every block on transistors, started
at the fitted oscillator's lock point, and runs beside the settling run.
Its first ten reference cycles are the specification's ten-cycle run, which
gives the cycle count, the sign of the correction and the model agreement.
It goes on to 24 cycles, so that the controller declares lock and enables
the output, and the power is read over three cycles after that.

Both runs carry the controller of rtl/ as an Icarus image in ngspice's
d_cosim model, clocked by the reference at the PFD pin and reading the
core's flags through threshold bridges. It starts in WAKE on the band of
the lock point, as the analog nodes start at their lock point, with the
lock count select at 16 clean cycles. It releases the dividers on the third
reference edge, enables the PFD and pump on the falling edge after it,
synchronises the flags and declares lock. The bench prints the reference
cycle of the lock and fails when the controller loses lock, leaves its
band or stops the oscillator. The bridge timing and the preset are in
doc/notes/loop-logic-cosim.rst.

The model is the set of real-number blocks in model/ around the controller
of rtl/, built with Verilator. It takes its parameters from the model
bench's own block runs at the same corner: the pump current at VL, VMID and
VH and its charge against skew near lock at each level and temperature,
which the model's pump adds as it ends each pulse pair, the filter values fitted to small-signal runs of the lf cell, the flag
delay, the comparator hysteresis, the filter-node leakage at 125 C, every
band at VL, VMID and VH and the band-step profiles at -40, 27 and 125 C.
The temperature ramp runs four times at 20 C per ms: from a search at
-40 C to 125 C and back, from a search at 125 C to -40 C and back, and the
same two from a lock placed by the manual band at the window's edge in the
drift's direction and then handed to tracking. Flags count over all four,
and the band steps are read from the cold ramp from the edge. They run side
by side and take 13 to 19 s of CPU each. Bandwidth and phase margin carry the V-to-I's lag, which the ring
step bench (bench/ringstep.py) fits at the lock point of each temperature;
the real-number oscillator follows vctrl at once. The jitter figure is an estimate from simulated sensitivities
and device noise (model/budget.py): the impulse sensitivity function from
20 charge kicks on one ring node, device noise from .noise at 20 snapshots
of the ring's cycle, and the loop's transfer functions. The dividers, the
PFD's input paths and the output buffer are estimated the same way, from
their devices' noise at each switching edge of one transient of those
blocks in place (bench/edge_noise.py): the jitter of the feedback and
reference paths is shaped like the reference, and that of the output path
reaches the clock unshaped. Sign-off runs up to commit 2cf268c added a
stated 1.5 ps for them instead. The noise is
simulated at the lock point of the corner's own temperature and shaped by
the loop at every point of the corner, each with its own pump current,
filter, gain and lag, and the worst point gives the figure. The loop
equations and the budget take as the phase detector's gain the pump's
slope at its zero-charge skew, not its DC current. Sign-off runs
up to commit 69051fb shaped it at the lock point alone.

The block benches were run once at the crossings of the corners with
``make crossings`` on the netlists of commit 714b4de: ss at -40 C and 1.71 V with high
passives, ff at 125 C and 1.71 V with low passives, ss devices with low
passives and ff devices with high passives. The osc, divider, pfd, vwin and
bias benches ran at each, and the model bench at ff, 125 C, 1.71 V for the
relock case, with the schematic pfdcp. The results are in doc/crossings.rst.
The osc, divider and vwin benches held their rows at every crossing, and
at the fast-hot crossing the model bench held bandwidth (1.68 to
2.08 MHz), phase margin (60.1 deg at least), jitter (7.68 ps, an estimate),
relock (0.86 us) and the ramp's flags (0), but read ramp_tracking as 0. The pfd bench stopped at ss, -40 C with high passives: ngspice's
time step fell below its floor at 25.4 ns, at a node of the kit buffer that
drives the bench's enable pin, so that point has no PFD figures; the cause
was not traced. At the fast-hot crossing no ramp needs a band step, from the
search's lock or from the window's edge, which is why ramp_tracking reads 0: the one band that holds 800 MHz
near VH at -40 C (band 2 at 0.969 V) still holds it at 125 C at 1.110 V,
inside the comparator's 1.115 V. The pump bench was not run at the
crossings, and the dummy-node tracking there comes from its development
bench (doc/notes/cp-dummy-tracking.rst).

The whole loop was run on transistors with ``make loop-full CORNER=tt`` at
commit d1ad94c (fb_half on fbb, the oscillator with tail resistors), pfdcp
extracted and the other blocks schematic, the controller of rtl/ in the
deck, at a 5 ps largest step on one core. It started from band 4 at
0.9477 V with the feedback 1549 ps late and met the drift limit at cycle
120 (0.138 ps a cycle) after 4981 s, 5970 s in all with the step. The
controller declared lock at cycle 18 and held it with no count error. The
settled offset was 16.3 ps, the lock wander 1.24 ps and the power
14.72 mW. Less each run's settled offset, the model follows the start
within 1.57% over 121 cycles. The odd less even feedback periods in lock
read -0.001 ps, where the fb_half stage on fb had given about 2.6 ps.

After the 100 ps step the run is compared as the lock run is (Lock run with
every block on transistors), its twin the line through its ten held cycles.
The comparison was made again from the run's kept state with
``python3 bench/loop.py --compare``, with the zero-charge skew of 27.4 ps
that the lock run at tt printed. Its answer follows the model within 1.46%
of the step at the model's own gain, and the gain ratio that fits best is
1.004. The bench's earlier reading of 31.8% and a gain of about 0.65 came
from a model started off frequency, not from the loop. The table below gives
the answer to the step, stepped less unstepped, of the whole run, of the
loop bench's lock run at tt in a development run of its lock side alone
(19 ps largest step, its own twin), and of the whole run's model.

.. code-block:: text

   Cycle after the step  Whole run (ps)  Lock run (ps)  Model (ps)
   --------------------  --------------  -------------  ----------
                      0          -100.1         -100.0      -100.0
                      2           -69.2          -69.0       -68.2
                      5           -28.9          -28.8       -29.2
                     10             2.2            2.5         1.8
                     15            11.2           11.5        11.6
                     19            12.2           12.9        13.5

