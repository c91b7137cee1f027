* ----------------------------------------------------------------------------
* edge_cells.spice    two inverter stages in a parent, for net listing
* ----------------------------------------------------------------------------
.subckt stage in out vdd vss
xp n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xq out n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr out n1 vss sky130_fd_pr__res_generic_nd w=0.42 l=2
cw n1 vss 1f
.ends stage

.subckt pair in out vdd vss
xa in mid vdd vss stage
xb mid out vdd vss stage
.ends pair
