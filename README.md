# stillock

stillock is a type-II charge-pump ring PLL for SKY130A at 1.8 V. It multiplies a 50 MHz reference by 16 to 800 MHz in a three-stage differential ring oscillator and divides the ring by 4 to the 200 MHz sampling clock of a 9-bit pipelined ADC. Its charge pump is differential, with a complementary dummy branch whose current sources never switch off, so the pump's sources never see a switching transient and the filter sees only the steering switches' small charge. The IP is delivered as hand-written SPICE subcircuits of kit devices, with ngspice benches and a sign-off configuration.

## 1. Block diagram

The block diagram below shows the analog core (ip/stillock_core.spice) and its interface to the control logic.

```
 ref 50 MHz --> pfd ==up/upb/dn/dnb==> cp --vcp--> lf --vctrl--+--> vco 800 MHz --> div2 --> div2 --+--> outbuf --> clk_adc 200 MHz
                ^  \__ ref_fast, fb_fast           ^             |     (7 band units)   (400)    (200) |
                |                            preset/vmid        vwin --> vctrl_hi, vctrl_lo          v
                +------------------------- fb 50 MHz <---------------------------- div2 <-- div2 <---+
                                                                                  (50)     (100)
 bias: pump, oscillator, comparator and slew currents from a resistor-defined reference; ladder taps vl, vmid, vh
```

The blocks are listed in the table below, each in its own file under ip/.

| Block | File | Function |
|---|---|---|
| pfd | ip/pfd.spice | tri-state PFD with reset delay, matched input buffers and delayed loss-of-lock flags |
| cp | ip/cp.spice | differential pump, 50 uA, with complementary dummy branch and tracking buffer |
| lf | ip/lf.spice | third-order passive filter of kit MIM capacitors and high_po resistors |
| vco | ip/vco.spice | three-stage differential ring with cross-coupled loads, V-to-I tuning and 7 slewed band units |
| div2 | ip/div2.spice | TSPC divide-by-2 with reset, four in a chain |
| bias | ip/bias.spice | resistor-defined current reference with start-up and ladder taps |
| vwin | ip/vwin.spice | control-voltage window comparators with hysteresis |
| outbuf | ip/outbuf.spice | glitch-free clock gate and driver for the converter clock |

## 2. Results

The figures below come from `signoff run signoff/stillock.toml` on the schematic netlists (no block is drawn yet), with the corners of the specification: tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors) and ff (1.89 V, -40 C, low resistors and capacitors). The oscillator bench also runs each corner at -40, 27 and 125 C. Each figure names its bench and run. The worst value over the corners is given, with the point where it occurs.

| Row | Limit | Result | Bench and run | Status |
|---|---|---|---|---|
| range_low | at most 680 MHz | 733.2 MHz at ff, -40 C | osc, every band at VL and VH | missed, pending |
| range_high | at least 920 MHz | 935.3 MHz at ss, 125 C | osc | met |
| band_overlap | at least 10% | -31.6% at ss, -40 C | osc | missed, pending |
| band_step_time | at least 8 us | 9.22 us at ff, -40 C | osc, quasi-static f(t) of a slewed step | met |
| static_phase_error_mismatch | within +/-150 ps | -4.2 to 77.9 ps at ss, 20 samples | pump, zero-charge skew at VL, VMID, VH | met |
| reference_spur | at most -35 dBc | -85.5 dBc at ff | pump, vctrl ripple with the oscillator's measured gain | met |
| lock_typical | at most 20 ps | 0.94 ps at tt | loop, settling run | met |
| lock_corners | at most 20 ps | 12.2 ps at ss | loop, settling run | met |
| lock_start_error | at least 1000 ps | 1804 ps at ff | loop, settling run | met |
| transistor_count | 0 | 0 at every corner | loop, ten cycles on transistors | met |
| transistor_correction | 1 | 1 at every corner | loop, ten cycles on transistors | met |
| static_phase_error | within +/-150 ps | -26.4 ps at ff | loop, settling run | met on the schematic, open after extraction |
| power | at most 20 mW | 3.02 mW at tt | loop, ten cycles on transistors | met |
| duty_cycle (stretch) | 49 to 51% | 49.91 to 50.34% at tt, 20 samples | divider | met |
| release_to_feedback (own row) | at most 4 ns | 1.90 ns at tt | loop, ten cycles on transistors | met |

The specification holds static_phase_error after extraction of the pump and PFD. The figure above is from the schematic, and the row stays open under the pending part layout-pfdcp until the pfdcp cell is drawn. Every figure in the table is from one `signoff run` through `.ci/run` in a fresh clone, at the commit that added this table.

The settling run closes the PFD, pump, filter, bias and window comparators on transistors around an oscillator and divider chain fitted to the oscillator bench at the same corner. The ten-cycle run puts every block on transistors. The whole loop on transistors runs at about 255 ns of loop time in 5 minutes at a 20 ps step and in 16 minutes at 5 ps, so the specification's two-run form is used at every corner (doc/notes/loop-rate.rst). The rows that need extraction, the loop model, the logic and its flow are open and listed with their reasons in signoff/pending, which CI prints.

The plots below were made by `make plots` (doc/plots.py) from that run: the band curves at tt for -40, 27 and 125 C, with the 680 to 920 MHz range shaded, and the loop's lock transient at tt.

![Oscillator bands at tt](doc/tuning_tt.png)
![Lock transient at tt](doc/lock_tt.png)

## 3. Use

The project needs the tools of its machine: ngspice, the SKY130A kit under $PDK_ROOT, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failed item stands on the pending list, signoff/pending, which CI prints.

Set up and build:

```
python3 -m pip install -r requirements.txt
make
```

Test (unit tests, then `signoff run` on each configuration in signoff/):

```
make check
```

One bench at one corner while designing: `make sim BENCH=osc CORNER=tt`.
