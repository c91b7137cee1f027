* ----------------------------------------------------------------------------
* vco_flat.spice    flat vco stub with lower-case ports on two lines
* ----------------------------------------------------------------------------
.SUBCKT vco vctrl band0 band1 band2 band_fast en ibias islew
+ clk vdd vss
X0 clk vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 clk vss 2.1f
.ENDS
