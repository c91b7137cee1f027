Bias reference amplifier headroom
=================================

The first cut of the reference forced vl (0.35 vdd) across the high_po
resistor with a PMOS-input amplifier built from sky130_fd_pr__pfet_01v8. In the
first tt, 27 C run of bench/bias_check.sp the input pair sources sat within a
few tens of millivolts of vdd, because that device needs about 1.2 V of
source-gate voltage at a few microamperes. The tail was in triode at tt and
would have had no headroom at ss, 1.71 V, -40 C.

The reference now forces vh (0.65 vdd) with an NMOS-input amplifier, and the
loads, the resistor driver and the current mirrors use the low-threshold PMOS
(sky130_fd_pr__pfet_01v8_lvt), which sits about 0.8 V below vdd. The same run
with this change settled to 10.04 uA at ibias_cp, and the five corner and
temperature points all start within 9.1 us of a 10 us supply ramp.

All figures in this note are from the schematic netlist of bias in the
development bench bench/bias_check.sp.
