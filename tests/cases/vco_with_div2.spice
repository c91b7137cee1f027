* ----------------------------------------------------------------------------
* vco_with_div2.spice    vco and divider stubs in one cells file
* ----------------------------------------------------------------------------
.subckt vco vctrl band0 band1 band2 band_fast en ibias islew clk vdd vss
xa clk vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vco

.subckt div2 clk rst q qb vdd vss
xb q clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends div2
