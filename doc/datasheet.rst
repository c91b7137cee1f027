==================
stillock datasheet
==================

1. Description
==============

stillock is a type-II charge-pump PLL for SKY130A at 1.8 V. It locks a
three-stage differential ring oscillator at 800 MHz to a 50 MHz reference
(N = 16) and gives the 200 MHz sampling clock of a 9-bit pipelined ADC. The
ring is tuned by a 3-bit band code, decoded to seven slewed capacitor units,
and by the control voltage through a level-shifted V-to-I converter. The
charge pump is differential. Its source and sink stay on at all times, and
the PFD outputs only steer their currents between the loop filter and a
dummy node, which a complementary-input buffer holds at the filter voltage.
Because the sources never switch off, the filter sees neither their turn-on
transient nor the charge sharing of a floating source node.

One chain of four TSPC divide-by-2 stages gives the 400, 200, 100 and
50 MHz clocks. The 200 MHz tap drives the output buffer, and the 50 MHz
output is the feedback to the PFD.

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
ref_fast     out    UP still high a delay T after the reference edge
fb_fast      out    DN still high a delay T after the feedback edge
vctrl_hi     out    control voltage above VH (0.65 vdd)
vctrl_lo     out    control voltage below VL (0.35 vdd)
vdd, vss     supply 1.8 V +/-5%
============ ====== ===========================================================

3. Blocks
=========

Each block is one subcircuit of kit devices in ip/. The first-cut targets
of each block are given in the table below.

======= ======================================================================
Block   Design
======= ======================================================================
pfd     Tri-state PFD of dynamic resettable flops, reset through a delay for
        a 200 to 300 ps overlap pulse. Identical two-inverter input buffers.
        The flags sample UP and DN on the reference and feedback edges
        delayed by T (kit RC with fast discharge), at least 4 ns.
cp      50 uA source and sink, l = 2 um, mirrored from the 10 uA bias
        current. Minimum-length steering switches. Two five-transistor
        followers with NMOS and PMOS inputs hold the dummy node at vcp from
        0.25 to 0.75 vdd. Enable gating inside, preset transmission gate.
lf      C1 100 pF in series with R1 8.2 kohm, C2 2.6 pF, R3 9.3 kohm and
        C3 0.45 pF including the oscillator input, both comparator inputs and
        the wire. MIM capacitors and high_po resistors.
vco     Three differential stages with diode and cross-coupled PMOS loads.
        Tail current is a fixed part from bias plus a degenerated V-to-I on
        vctrl behind a PMOS level shifter. Seven MIM units on each ring node
        with current-starved, slewed switch drivers.
div2    TSPC divide-by-2 with an asynchronous reset, a half latch and an
        output keeper against leakage in long clock phases. Each stage is
        clocked from the q of the stage before.
bias    An amplifier forces 0.65 vdd across a high_po resistor, so the pump
        current times R1 holds over process and temperature. Start-up branch,
        long NMOS output mirrors, high_po ladder for VL, VMID and VH, with a
        buffered vmid.
vwin    Two comparators with cross-coupled loads for about 10 mV of
        hysteresis, NMOS input for VH and low-threshold PMOS input for VL.
outbuf  A latch passes en while clk is low, a NAND gates the clock, and an
        inverter chain drives the converter's clock input.
======= ======================================================================

4. Operation
============

After reset the control logic waits for the bias, presets vctrl to vmid with
the pump disabled, and searches the band with the PFD running and the pump
off. It then enables the pump and declares lock after 32 reference cycles
without a flag. The dividers are released on a rising reference edge, and
the PFD and pump are enabled on the following falling edge, so that the first
reference and feedback edges pair. The first feedback edge follows the
release by one oscillator cycle and four stage delays.

In lock, drift tracking steps the band by one code when vctrl_hi or
vctrl_lo has held for 64 cycles. The band units slew over 8 to 40 us, so a
step moves the feedback phase by far less than T. Standby disables the pump
and the PFD, stops the oscillator and holds the dividers in reset, while the
band code and the filter charge are kept.

The preset settles with the filter's own R1 C1 time constant through the
transmission gate, about 1.7 us at ss, 125 C, so the sequencer must allow
several microseconds for it.

5. Characteristics
==================

The sign-off figures against the specification's rows are tabled in the
README. The block figures below come from the schematic netlists. The
oscillator and pump figures are from the first sign-off run (osc and pump
benches), the others from the development benches named in the last column.

The oscillator's band edges and gain are given in the table below. The gain
is that of the band that holds 800 MHz nearest VMID, at VL, VMID and VH.

=========== ============ ============ ========================== =============
Point       fmin (MHz)   fmax (MHz)   Kvco VL/VMID/VH (MHz/V)    Band step (us)
=========== ============ ============ ========================== =============
tt, -40 C   498.2        1668.0       307 / 310 / 314            11.4
tt, 27 C    436.6        1423.0       319 / 337 / 355            41.8
tt, 125 C   388.2        1206.3       240 / 361 / 483            63.0
ss, -40 C   358.0        1235.5       285 / 212 / 139            28.2
ss, 27 C    324.5        1111.3       197 / 293 / 388            62.0
ss, 125 C   272.5        935.3        178 / 324 / 469            89.6
ff, -40 C   733.2        2182.2       386 / 361 / 337            9.2
ff, 27 C    640.9        1869.8       397 / 390 / 384            11.4
ff, 125 C   573.4        1595.0       349 / 397 / 445            43.3
=========== ============ ============ ========================== =============

The ss gain figures read part of the ring's settling after each control step
as gain (doc/notes/loop-lock-point.rst). Measured from separate transients,
the gain at the lock point at ss, 125 C is 476 MHz/V (pump bench).

The other block figures are given in the table below.

================================= =========================== =========================
Figure                            Value                       Run
================================= =========================== =========================
Pump current (charge slope)       42 / 54 / 66 uA ss/tt/ff    pump bench, VMID
Dummy node tracking               within +/-14 mV             cp development deck, 5 points
Pump leakage, en low, 125 C       below 0.02 nA               cp development deck, tt ss ff
Flag delay T                      4.05 to 8.10 ns             pfd_check, 5 points
UP and DN overlap in lock         198 to 343 ps               pfd_check, 5 points
Reference edge at the PFD pin     150 to 198 ps               loop bench, clkbuf_2
Icp times R spread                -6.7 to +6.9%               bias_check, 5 points
Comparator hysteresis             0.9 to 16.8 mV              vwin_check, 5 points
Release to first feedback edge    0.64 to 1.04 ns             div2 development deck
Converter clock duty cycle        49.91 to 50.34%             divider bench, 20 samples
================================= =========================== =========================

Known margins that are still thin: T is 4.05 ns at ff, -40 C against the
4 ns minimum, the overlap pulse spreads beyond the 200 to 300 ps target at
ss and ff, and the high comparator's hysteresis falls to 0.9 mV at ff,
125 C. None of these is a row of the specification, and each is recorded in
its block's note in doc/notes/.

The recorded whole transistor run (``make loop-full``) is given in
section 6.

6. Verification
===============

Every row of the specification is run by ``signoff run`` in CI, on the
schematic netlists of the blocks with estimated wire loads. The rows that
need an extracted layout, the loop model, the jitter budget, the logic and
its flow are not built yet and stand in signoff/pending with their reasons.
The design review table is doc/design_review.rst, and each design failure
met so far has a note in doc/notes/.

The transistor loop takes 16 minutes for 255 ns at a 5 ps step on one
core (doc/notes/loop-rate.rst), so the loop bench uses the two-run form at
every corner. The whole transistor run is a make target outside CI.

The whole loop was run once on transistors with ``make loop-full
CORNER=tt`` at the commit that brought the two-run loop bench (before the
loop fit and the node shunt were changed). It ran 855 ns of loop time, 40
reference cycles after enable at a 5 ps largest step, in 4081 s on one core
of a loaded machine. The results are given in the table below, from the
schematic netlists at tt.

=================================== =========== ==================================
Figure                              Whole run   Two-run form (sign-off run)
=================================== =========== ==================================
Start error                         1310 ps     1811 ps (settling run)
Phase error after ten cycles        151 ps      87 ps (settling), 136 ps (ten-cycle)
Lock wander, last ten cycles        10.3 ps     0.94 ps (settling run)
Mean offset, last ten cycles        -19.7 ps    -0.25 ps (settling run)
Cycle count errors                  0           0 (ten-cycle run)
Power                               2.98 mW     3.02 mW (ten-cycle run)
=================================== =========== ==================================

After 40 cycles the whole run is still drifting by about 1 ps a cycle
toward zero, so its wander over the last ten cycles is larger than that of
the 100-cycle settling run. The whole run also corrects more slowly than the
settling run, by 0.115 against 0.048 of the start after ten cycles. The
start errors differ, because the whole run releases the dividers while the
settling run starts its fitted phase at a set lag. The comparison of model
and transistors is still open under the model agreement row.
