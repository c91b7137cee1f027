# stillock

stillock is a type-II charge-pump ring PLL for SKY130A at 1.8 V. It multiplies a 50 MHz reference by 16 to 800 MHz in a three-stage differential ring oscillator and divides the ring by 4 to the 200 MHz sampling clock of a 9-bit pipelined ADC, and it stays locked while the die drifts from -40 to 125 C. Its charge pump is differential, with a complementary dummy branch whose current sources never switch off, so the pump's sources never see a switching transient and the filter sees only the steering switches' small charge. The IP is delivered as hand-written SPICE subcircuits of kit devices, a controller in synthesisable SystemVerilog, a real-number model of the loop around that controller, ngspice benches and a sign-off configuration. The datasheet is doc/datasheet.rst.

## 1. Block diagram

The block diagram below shows the analog core (ip/stillock_core.spice) and the controller (rtl/stillock_ctrl.sv).

```
         +----------------- stillock_ctrl (rtl/, 50 MHz reference domain) ------------------+
         | sequencer, band search, drift tracking, lock and loss-of-lock detection, registers |
         +--^ref_fast/fb_fast/fb_half--^vctrl_hi/lo--v band, band_fast--v pump_en, pfd_en, preset, vco_en, div_rst, out_en
            |                          |
 ref 50 MHz --> pfd ==up/upb/dn/dnb==> cp --vcp--> lf --vctrl--+--> vco 800 MHz --> div2 --> div2 --+--> outbuf --> clk_adc 200 MHz
                ^                      ^                       |     (7 band units)   (400)    (200) |
                |                 preset/vmid                vwin                                    v
                +------------------------- fb 50 MHz <---------------------------- div2 <-- div2 <---+
                                              |                                  (50)     (100)
                                              +--> div2 --> fb_half 25 MHz
 bias: pump, oscillator, comparator and slew currents from a resistor-defined reference; ladder taps vl, vmid, vh
```

The blocks are listed in the table below, each in its own file.

| Block | File | Function |
|---|---|---|
| pfd | ip/pfd.spice | tri-state PFD with one reset gate on both flops, matched input buffers and delayed loss-of-lock flags |
| cp | ip/cp.spice | differential pump, 30.4 uA, with complementary dummy branch and tracking buffer |
| pfdcp | ip/pfdcp.spice, layout/pfdcp.py | pfd and cp as one drawn block, 168 x 154 um, simulated extracted by signoff/stillock.toml and signed off alone by signoff/pfdcp.toml |
| lf | ip/lf.spice | third-order passive filter of kit MIM capacitors and high_po resistors |
| vco | ip/vco.spice, layout/vco.py | three-stage differential ring with cross-coupled loads and resistor-degenerated tails, resistor-set tuning shaper and 7 slewed band units; drawn, 219 x 319 um, signed off alone by signoff/vco.toml; signoff/stillock.toml still simulates the schematic with its wire estimates |
| div2 | ip/div2.spice | TSPC divide-by-2 with reset, five in a chain |
| bias | ip/bias.spice | resistor-defined current reference with start-up and ladder taps |
| vwin | ip/vwin.spice | control-voltage window comparators with hysteresis |
| outbuf | ip/outbuf.spice | glitch-free clock gate and driver for the converter clock |
| controller | rtl/*.sv | sequencer, band search, lock detection, drift tracking, standby and registers |
| model | model/*.sv, model/*.py | real-number loop model around the controller, loop equations and jitter budget |

## 2. Results

The table below holds every row of the specification and the project's own rows, with the worst figure over the corners and the point where it occurs. The figures come from one run of `.ci/run` in a fresh clone at commit f224624 (doc/notes/ci-run-time.rst, section 13), which runs `signoff run signoff/stillock.toml` on the extracted netlist of the drawn PFD and pump (pfdcp) and the schematic netlists of the other blocks (the oscillator with its wire estimates), and `signoff run signoff/pfdcp.toml` and `signoff run signoff/vco.toml` on the drawn blocks alone, the latter on Magic's extraction of the oscillator, at tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors) and ff (1.89 V, -40 C, low resistors and capacitors). The osc, divider and model benches also run each corner at -40, 27 and 125 C. The random jitter is an estimate from simulated sensitivities and device noise (model/budget.py), not the jitter of a simulation.

<!-- results: made by doc/results.py from a sign-off run; do not edit by hand -->

| Row                                   | Limit                    | Worst figure and where                                                        | Margin      | Bench and source                                                                           | Status                               |
|---------------------------------------|--------------------------|-------------------------------------------------------------------------------|-------------|--------------------------------------------------------------------------------------------|--------------------------------------|
| range_low                             | at most 680 MHz          | 516.2 MHz at ff, -40 C                                                        | +163.8 MHz  | osc, schematic                                                                             | met                                  |
| range_high                            | at least 920 MHz         | 1090.3 MHz at ss, 125 C                                                       | +170.3 MHz  | osc, schematic                                                                             | met                                  |
| band_overlap                          | at least 10%             | 24.3% at ss, -40 C                                                            | +14.3%      | osc, schematic                                                                             | met                                  |
| band_step_time                        | at least 8 us            | 8.82 us at ff, -40 C                                                          | +0.82 us    | osc, schematic                                                                             | met                                  |
| static_phase_error_mismatch           | within +/-150 ps         | 103.61 ps at ss, sample 3                                                     | +46.39 ps   | pump, extracted pfdcp, other blocks schematic                                              | met                                  |
| reference_spur                        | at most -35 dBc          | -81.08 dBc at ff                                                              | +46.08 dBc  | pump, extracted pfdcp, other blocks schematic                                              | met                                  |
| lock_typical                          | at most 20 ps            | 0.45 ps at tt                                                                 | +19.55 ps   | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| lock_corners                          | at most 20 ps            | 0.78 ps at ss                                                                 | +19.22 ps   | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| lock_start_error                      | at least 1000 ps         | 2005.38 ps at ff                                                              | +1005.38 ps | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| static_phase_error                    | within +/-150 ps         | 14.75 ps at ss                                                                | +135.25 ps  | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| power                                 | at most 20 mW            | 14.738 mW at tt                                                               | +5.262 mW   | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| model_agreement                       | at most 20%              | 7.33% at ss                                                                   | +12.67%     | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| transistor_count                      | at most 0                | 0 at tt                                                                       | 0           | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| transistor_correction                 | at least 1               | 1 at tt                                                                       | 0           | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| bandwidth                             | 1.5 to 3 MHz             | 1.896 MHz at ff                                                               | +0.396 MHz  | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| phase_margin                          | at least 55 deg          | 61.74 deg at ff                                                               | +6.74 deg   | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| jitter                                | at most 10 ps            | 6.774 ps at ss                                                                | +3.226 ps   | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| jitter_stretch                        | at most 7 ps             | 6.774 ps at ss                                                                | +0.226 ps   | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met (stretch)                        |
| relock                                | at most 3 us             | 2.06 us at tt                                                                 | +0.94 us    | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| temperature_ramp                      | at most 0                | 0 at tt                                                                       | 0           | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| ramp_tracking                         | at least 1               | 1 at tt                                                                       | 0           | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| duty_cycle                            | 49 to 51%                | 50.331% at tt, sample 6                                                       | +0.669%     | divider, schematic                                                                         | met (stretch)                        |
| logic_bench                           | at most 0                | 0 at tt                                                                       | 0           | logic, controller RTL around the real-number model (Verilator)                             | met                                  |
| reset_unknowns                        | at most 0                | 0 at tt                                                                       | 0           | reset, RTL (Icarus)                                                                        | met                                  |
| flow_setup_slack                      | at least 0 ns            | 1.24536 ns at tt                                                              | +1.24536 ns | flow, OpenROAD flow of the controller, routed                                              | met                                  |
| flow_hold_slack                       | at least 0 ns            | 0.10338 ns at tt                                                              | +0.10338 ns | flow, OpenROAD flow of the controller, routed                                              | met                                  |
| flow_route                            | at most 0                | 0 at tt                                                                       | 0           | flow, OpenROAD flow of the controller, routed                                              | met                                  |
| release_to_feedback (own row)         | at most 4 ns             | 1.447 ns at ss                                                                | +2.553 ns   | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| divider_reach (own row)               | at least 1.1             | 1.705 at ss, -40 C                                                            | +0.605      | divider, schematic                                                                         | met                                  |
| pump_gain_near_lock (own row)         | 0.9 to 1.1               | 1.6924 at ss; 13 of 18 values outside                                         | -0.5924     | pump, extracted pfdcp, other blocks schematic                                              | pending: best 0.957 to 1.680 over tt |
| dummy_tracking (own row)              | at most 10 mV            | 4.27 mV at ff                                                                 | +5.73 mV    | pump, extracted pfdcp, other blocks schematic                                              | met                                  |
| small_step_agreement (own row)        | at most 20%              | 2.99% at ss                                                                   | +17.01%     | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| bandwidth_mismatch (own row)          | 1.5 to 3 MHz             | 2.6429 MHz at ss, sample 6                                                    | +0.3571 MHz | pump, extracted pfdcp, other blocks schematic                                              | met                                  |
| transistor_small_step (own row)       | at most 20%              | 4.1% at ff                                                                    | +15.9%      | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| bandwidth_in_lock (own row)           | 1.5 to 3 MHz             | 1.992 MHz at tt                                                               | +0.492 MHz  | loop, extracted pfdcp, other blocks schematic, controller RTL through d_cosim              | met                                  |
| wake (own row)                        | at most 100 ns           | 22.5 ns at ss                                                                 | +77.5 ns    | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | met                                  |
| logic_drift_direction (fault)         | fails spec:logic_bench   | 3 at tt                                                                       |             | logic, controller RTL around the real-number model (Verilator)                             | caught                               |
| div2_narrow_latch_pullup (fault)      | fails spec:divider_reach | 0 at ss, -40 C; 7 of 9 values outside                                         |             | divider, schematic                                                                         | caught                               |
| lf_short_r1 (fault)                   | fails spec:phase_margin  | 41.4 deg at ff; 44 of 44 values outside                                       |             | model, block runs with pfdcp extracted, loop equations, real-number model, jitter estimate | caught                               |
| pfdcp_phase_offset (pfdcp)            | within +/-150 ps         | 49.13 ps at ss                                                                | +100.87 ps  | offset, extracted pfdcp, loop filter as load                                               | met                                  |
| corners (pfdcp)                       | tt and two extremes      | tt, ss, ff                                                                    |             | spec, signoff's own item                                                                   | met                                  |
| drc (pfdcp)                           | no violation             | no violation                                                                  |             | drc, kit DRC deck on the drawn layout                                                      | met                                  |
| lvs (pfdcp)                           | layout matches schematic | 173 devices and 12 ports match                                                |             | lvs, drawn layout against its schematic                                                    | met                                  |
| pex (pfdcp)                           | wiring extracted         | 2044 fF and 0 resistors of wiring                                             |             | pex, extraction of the drawn layout                                                        | met                                  |
| pfdcp_mirror_unit_typo (pfdcp, fault) | fails lvs                | xcp/xpin is pfet_01v8_lvt W=16 L=2 in the schematic and W=8 L=2 in the layout |             | lvs, drawn layout against its schematic                                                    | caught                               |
| vco_coverage_margin (vco)             | at least 3%              | 11.3% at ss                                                                   | +8.3%       | osc, extracted vco alone, schematic bias and div2                                          | met                                  |
| corners (vco)                         | tt and two extremes      | tt, ss, ff                                                                    |             | spec, signoff's own item                                                                   | met                                  |
| drc (vco)                             | no violation             | no violation                                                                  |             | drc, kit DRC deck on the drawn layout                                                      | met                                  |
| lvs (vco)                             | layout matches schematic | 274 devices and 11 ports match                                                |             | lvs, drawn layout against its schematic                                                    | met                                  |
| pex (vco)                             | wiring extracted         | 5271 fF and 0 resistors of wiring                                             |             | pex, extraction of the drawn layout                                                        | met                                  |
| vco_tail_unit_typo (vco, fault)       | fails lvs                | XMt2 is nfet_01v8 W=320 L=0.5 in the schematic and W=400 L=0.5 in the layout  |             | lvs, drawn layout against its schematic                                                    | caught                               |

<!-- results end -->

Every row that is missed stands in signoff/pending with its best figure and its recorded attempts, and CI prints that list. signoff/pfdcp.toml passed DRC, LVS, extraction, its row and its fault (SIGNOFF PASS), and the pump, model and loop benches of stillock.toml simulate the same extracted block. Near lock that block still delivers 0.90 to 1.69 times its DC current per unit of skew (pump_gain_near_lock), because a PFD flop's b node has not settled when the reset starts, after four recorded attempts (doc/notes/pfdcp-pump-gain.rst). The model, the loop equations and the jitter budget take the measured curve and its slope at lock. The pump current is set so that the geometric mean of the 45 bandwidths that the model bench evaluates is 2.12 MHz (2.123 MHz in this run), and every point lies within 1.896 to 2.465 MHz with at least 61.7 degrees of phase margin (doc/notes/loop-recentre.rst). The oscillator's tails stand on source resistors, and its free-running phase noise is -95.4 to -95.9 dBc/Hz at 1 MHz at the three corners, at 13.25 mW at tt (doc/notes/budget-oscillator-noise.rst, section 12), so the jitter estimate meets the 7 ps stretch row. The model follows the transistor loop within 7.33% on the 2 ns start step and within 2.99% on a 100 ps step in lock. The loop bench's settling and short runs carry the controller of rtl/ in ngspice's d_cosim, which releases the dividers, enables the PFD and pump and declares lock within 18 reference cycles at every corner, with no loss of lock after it. At every corner the loop bench also runs a lock run with every block on transistors and its unstepped twin, started at the transistor ring's own lock voltage and the pump curve's zero-charge skew, and compares their answer to a 100 ps step with the model started from the run's own filter state (transistor_small_step). The pump gain ratio that fits that answer best scales the pump's slope in the bandwidth at the corner's carrier points (bandwidth_in_lock), and the 20 mismatch samples of the pump bench at ss give the bandwidth at each sample's own slope (bandwidth_mismatch) (doc/notes/loop-lock-run.rst). The whole loop on transistors at tt (`make loop-full` at d1ad94c, datasheet section 8) met its drift limit after 120 cycles, follows the model within 1.57% on its start step and within 1.46% on the 100 ps step in lock, with a fitted gain ratio of 1.004. The fb_half stage is clocked from fbb, so that fb drives the PFD alone and its periods no longer alternate (doc/notes/loop-feedback-alternation.rst). signoff/vco.toml passed DRC, LVS, extraction, its coverage row (at least 11.30% at ss, 125 C on Magic's extraction of the drawn oscillator) and its planted LVS fault (SIGNOFF PASS); the PLL's benches still simulate the oscillator's schematic with its wire estimates, because on the extracted ring the model bench's mid-step relock and the loop bench's lock run at ss did not yet run (doc/notes/vco-layout.rst, section 5). The faults check of stillock.toml plants three faults in copies of the project, a narrow clocked pull-up in div2 (divider_reach), drift tracking stepping the wrong way (logic_bench) and R1 drawn at half its length (phase_margin).

The band curves at the nine points, with the 680 to 920 MHz range shaded, the lock transient at tt and the pump's charge against skew were made from that run (`make plots`, doc/plots.py). The temperature ramps of the real-number model at tt were run and drawn by `make ramp-plot` (model/ramp_plot.py) with the parameter file that the run's model bench wrote at tt. The phase noise by source at tt is drawn by doc/phase_noise.py from the budget file of the same run's model bench at tt, at the corner's worst point (band 5, VL, 125 C, 6.440 ps), an estimate from simulated sensitivities and device noise. The pictures of the pfdcp and vco layouts are made by `make layout-plot` from the GDS that `make layout` writes. The drawn oscillator's bands come from the osc bench logs of the fresh-clone run at 11cb85d, which simulated the extracted vco and pfdcp.

![Oscillator bands at the nine points](doc/tuning.png)
![Lock transient at tt](doc/lock_tt.png)
![Pump charge against skew near lock](doc/pump_curve.png)
![Phase noise by source at tt](doc/phase_noise_tt.png)
![Model temperature ramps at tt](doc/ramp_tt.png)
![pfdcp layout](doc/layout_pfdcp.png)
![vco layout](doc/layout_vco.png)
![Drawn oscillator bands at the nine points, extracted](doc/tuning_drawn.png)

## 3. Use

The project needs the tools of its machine: ngspice, the SKY130A kit under $PDK_ROOT, Verilator and Icarus Verilog, Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow) for the logic's flow, Python 3 with numpy, matplotlib and pytest, a Python with KLayout's module ($PYTHON_EXE) for the layout, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failed item stands on the pending list, signoff/pending, which CI prints.

Set up and build:

```
python3 -m pip install -r requirements.txt
make
```

Draw the PFD and pump block and the oscillator (build/gds/pfdcp.gds and build/gds/vco.gds, never committed): `make layout`. Extract both with each drawn transistor's parallel fingers joined into one instance (build/extracted/), for runs on the drawn netlists: `make extracted`.

Test (unit tests beside `signoff run` on each configuration in signoff/, stillock.toml for the PLL, pfdcp.toml and vco.toml for the drawn blocks):

```
make check
```

One bench at one corner while designing: `make sim BENCH=osc CORNER=tt`. Longer runs are make targets whose results are recorded in doc/: `make crossings` (block benches at the crossings of the corners), `make front-points` (PFD, comparator and dummy-node figures at nine points), `make osc-settle` (oscillator readings against runs three times as long), `make flow` (the logic's OpenROAD flow into build/flow) and `make loop-full` (the whole loop on transistors).
