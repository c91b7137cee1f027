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

RESULTS_TABLE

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
