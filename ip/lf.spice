* ----------------------------------------------------------------------------
* lf.spice    third-order passive loop filter
* ----------------------------------------------------------------------------

.subckt lf vcp vctrl vss

* ----------------------------------------------------------------------------
* Zero branch
* ----------------------------------------------------------------------------
* R1 is drawn in the same high_po width as the bias block's resistor, so
* that Icp times R1 tracks over process and temperature.
xr1     vcp    nzero  vss    sky130_fd_pr__res_high_po   w=1      l=24.04 $ 8.2 kohm with head resistance, 1 um wide like the bias resistor
* C1, 12 units of 5.0 pF, the zero far enough below crossover for 60
* degrees of phase margin with the V-to-I's lag at the low-gain points
xc1_0   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_1   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_2   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_3   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_4   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_5   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_6   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_7   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_8   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_9   nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_10  nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit
xc1_11  nzero  vss           sky130_fd_pr__cap_mim_m3_1  w=49.85  l=49.85 $ 5.0 pF unit

* ----------------------------------------------------------------------------
* Pole capacitor
* ----------------------------------------------------------------------------
xc2     vcp    vss           sky130_fd_pr__cap_mim_m3_1  w=19.85  l=19.85 $ 0.8 pF, its pole well above crossover with the V-to-I's lag

* ----------------------------------------------------------------------------
* Ripple pole
* ----------------------------------------------------------------------------
* C3 was planned as 0.45 pF in all. The device holds 0.21 pF and the rest is
* on the net outside the filter. The oscillator input (the tuning shaper's
* input pairs) is 143 fF at its lock point, band 4 at 0.951 V, and the two
* window comparator inputs are 6 fF (osc and model benches at tt, 27 C,
* schematic). The same reading gives 186 fF at VL and 131 fF at VH. About
* 20 fF of vctrl wire is taken as part of C3 and drawn nowhere else.
xr3     vcp    vctrl  vss    sky130_fd_pr__res_high_po   w=1      l=27.42 $ 9.3 kohm with head resistance
xc3     vctrl  vss           sky130_fd_pr__cap_mim_m3_1  w=10.13  l=10.13 $ 0.21 pF, see above

.ends lf
