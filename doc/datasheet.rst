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

RESULTS

6. Verification
===============

VERIFICATION
