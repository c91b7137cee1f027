Real-number loop model
======================

1. Design
---------

The model in model/ closes the loop around the register-transfer logic of
rtl/. Each block is one SystemVerilog module with real-valued nets, and
the parameters come from the parameter file read by the package
stillock_model_pkg. Values that depend on temperature are interpolated
linearly between the listed temperatures and held outside them. The model
runs in Verilator with --binary --timing, and model/sim.py builds it and
runs its scenarios.

The blocks are listed in the table below.

==================== ========================================================
Module               Function
==================== ========================================================
pll_pfd              Tri-state PFD with a 250 ps reset path. ref_fast takes UP
                     and fb_fast takes DN one flag delay T after their own
                     edges. en low holds UP and DN low.
pll_pump_filter      Pump (Icp and mismatch) into the third-order filter,
                     leakage with the pump off, preset to VMID through 2 kOhm.
                     RK4 with the switch states held between events.
pll_osc              Quadratic band curves through VL, VMID and VH, slewed band
                     steps that follow step_slow or step_fast.
pll_divider          Feedback edges from the integral of the ring frequency,
                     converter-clock cycles from the same phase, stop
                     frequency, fb_half.
pll_window           Window comparators with hysteresis.
pll_temp             Die temperature slewing to a target.
stillock_model       Model top around stillock_ctrl, with immediate assertions.
stillock_scenario    Scenarios coldstart, relock, ramp and step.
stillock_bench       Cases of the logic bench.
==================== ========================================================

2. Time
-------

No ring or divider edge is simulated. A tick every 1 ns advances the filter,
the oscillator and the feedback phase. The phase is integrated with the
trapezoidal rule, and a feedback edge that falls before the next tick is
placed at its interpolated time, so the PFD sees it with femtosecond
resolution. Pump switching moves the filter state at the exact time of the
edge. The feedback clock rises on the first ring edge after the divider
release (plus 0.4 ns through the chain) and every 16 ring cycles after it.
Outside the step scenario the ring phase at release is drawn from a fixed
seed.

3. Simplifications
------------------

The pump sources lose their current within 0.15 V of either rail. A band
curve keeps its quadratic outside the window until its slope falls to a
fifth of its mean slope, and continues as a line from there, so the loop
gain never changes sign. A band change while the ring is stopped takes
effect at once, because the bias and preset waits outlast the slowest
step. A step that starts before the last one ended starts from the mix of
bands reached so far. A divider past its stop frequency holds its phase
and resumes once the frequency falls under it.

4. Assertions
-------------

At every rising reference edge after reset the model asserts that every
controller output and every analog flag is known, that lock is asserted
only with the pump and PFD enabled, the oscillator running, the dividers
released and the preset off, that the pump is never enabled into the
preset, and that the band moves by at most one code between two cycles
in lock (manual band excepted). model/sim.py fails a run with a failed
assertion.
