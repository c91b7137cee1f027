* ----------------------------------------------------------------------------
* outbuf.spice    glitch-free clock gate and converter clock driver
* ----------------------------------------------------------------------------

.subckt outbuf clk en clk_out vdd vss

* clock complement for the latch
xp1  clkb clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair, two gates of load
xn2  clkb clk   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair, two gates of load

* enable latch, transparent while clk is low
xp3  a1   en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, en is slow
xp4  nl   clk   a1   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum stack, en is slow
xn5  nl   clkb  b1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, en is slow
xn6  b1   en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum stack, en is slow
xp7  a2   enl   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold path, minimum
xp8  nl   clkb  a2   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hold path, minimum
xn9  nl   clk   b2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold path, minimum
xn10 b2   enl   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold path, minimum
xp11 enl  nl    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the gate and the hold path
xn12 enl  nl    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the gate and the hold path

* gate, clk on the device next to the output for speed
xp13 gate clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ sets the clk_out fall, trimmed for duty
xp14 gate enl   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ matches xp13
xn15 gate clk   m1   vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38 $ two-high stack, sets the clk_out rise
xn16 m1   enl   vss  vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38 ps=3.38 $ two-high stack, sets the clk_out rise

* driver, fanout about 4 a stage into 0.5 pF
xp17 h    gate  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ fanout 4
xn18 h    gate  vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ fanout 4
xp19 k    h     vdd  vdd  sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ fanout 4
xn20 k    h     vss  vss  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ fanout 4
xp21 clk_out k  vdd  vdd  sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58 $ 0.5 pF in about 0.3 ns
xn22 clk_out k  vss  vss  sky130_fd_pr__nfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58 $ 0.5 pF in about 0.3 ns

.ends outbuf
