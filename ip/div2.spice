* ----------------------------------------------------------------------------
* div2.spice    TSPC divide-by-2 with asynchronous reset
* ----------------------------------------------------------------------------

.subckt div2 clk rst q qb vdd vss

* input latch, transparent while clk is low
xp1  n1   state vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xp2
xp2  x    clk   n1   vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ widened so x clears the half latch at 2 GHz
xn3  x    state vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ pulls x down on a state rise within the clk-high phase

* half latch on x
* x floats low through clk high and pfet leakage lifts it at ff, 125 C, so it is held.
* The keeper's inverter trips low, so a rising x turns the keeper off early in a
* short clk-low phase. With a balanced inverter, stage 1 divided by 3 above 2.4 GHz
* at tt, -40 C.
xp16 xk   x     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, low trip point releases the keeper early
xn17 xk   x     vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ strong, low trip point releases the keeper early
xn18 x    xk    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the xp1-xp2 pull-up

* precharge stage
xp4  n2   clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge in half a cycle at 1.7 GHz
xp5  y    rst   n2   vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xp4, cuts precharge in reset
xn6  y    x     n3   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack
xn7  n3   clk   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack
xn8  y    rst   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds y low in reset, static

* output stage
xp9  state y    vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ sized so the slower two-step rise matches the fall
xn10 state clk  n4   vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one-step fall, narrowed for q duty
xn11 n4   y     vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ one-step fall, narrowed for q duty

* state keeper, for long clk-low phases
xp19 state q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the xn10-xn11 stack
xn20 state q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to xp9

* output inverters, q drives the next stage's clock
xp12 q    state vdd  vdd  sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58 $ next stage clock plus wire, about 15 fF
xn13 q    state vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ next stage clock plus wire, about 15 fF
xp14 qb   q     vdd  vdd  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ complement, light load
xn15 qb   q     vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ complement, light load

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Stack nodes n1 to n4 are shared diffusion, and the pins are loaded in the core.
cw_x     x      vss 2.4f
cw_xk    xk     vss 1.2f
cw_y     y      vss 1.6f
cw_state state  vss 3.4f
cw_qb    qb     vss 1.0f

.ends div2
