* ----------------------------------------------------------------------------
* ring_sketch.spice    reduced ring for the budget's netlist reader
* ----------------------------------------------------------------------------

.subckt vco vctrl vdd vss
XMref  nbias nbias vss  vss sky130_fd_pr__nfet_01v8     w=4 l=1    ad=1 as=1 pd=9 ps=9
XMt1   tail1 nbias vss  vss sky130_fd_pr__nfet_01v8     w=8 l=1    ad=2 as=2 pd=17 ps=17
XMt2   tail2 nbias vss  vss sky130_fd_pr__nfet_01v8     w=8 l=1    ad=2 as=2 pd=17 ps=17
XMt3   tail3 nbias vss  vss sky130_fd_pr__nfet_01v8     w=8 l=1    ad=2 as=2 pd=17 ps=17
XMd1p  r1n   r3n   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd1n  r1p   r3p   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd2p  r2n   r1p   tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd2n  r2p   r1n   tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd3p  r3n   r2p   tail3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
+ $ continued line
XMd3n  r3p   r2n   tail3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMl1p  r1p   r1p   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1 as=1 pd=9 ps=9
XMl1n  r1n   r1n   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1 as=1 pd=9 ps=9
XMl2p  r2p   r2p   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1 as=1 pd=9 ps=9
XMl2n  r2n   r2n   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1 as=1 pd=9 ps=9
XMl3p  r3p   r3p   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1 as=1 pd=9 ps=9
XMl3n  r3n   r3n   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1 as=1 pd=9 ps=9
XMv    nbias vctrl vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1    ad=1 as=1 pd=9 ps=9
.ends vco

.subckt vco_broken vctrl vdd vss
XMt1   tail1 nbias vss  vss sky130_fd_pr__nfet_01v8     w=8 l=1    ad=2 as=2 pd=17 ps=17
XMd1p  r1n   r3x   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd1n  r1p   r3p   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd2p  r2n   r1p   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd2n  r2p   r1n   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd3p  r3x   r2p   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
XMd3n  r3p   r2n   tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1 as=1 pd=9 ps=9
.ends vco_broken
