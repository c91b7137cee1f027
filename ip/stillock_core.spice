* ----------------------------------------------------------------------------
* stillock_core.spice    stillock analog core, leaf blocks wired
* ----------------------------------------------------------------------------
* The leaves come from ip/<block>.spice. Every net between blocks carries an
* estimated wire load (about 0.2 fF/um of routed length). The PFD's switch
* drives run inside the drawn pfdcp, whose extraction gives their wiring. The front end is a
* subcircuit of its own so that a loop run can close it on a fitted
* oscillator and divider.

.subckt stillock_front ref fb pump_en pfd_en preset vctrl ibias_vco islew
+ ref_fast fb_fast vctrl_hi vctrl_lo vdd vss

* ----------------------------------------------------------------------------
* Bias and window
* ----------------------------------------------------------------------------
xbias   vdd ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd vss          bias
xwin    vctrl vl vh ibias_cmp vdd vctrl_hi vctrl_lo vdd vss                vwin

* ----------------------------------------------------------------------------
* Phase detector, pump and filter
* ----------------------------------------------------------------------------
xpfdcp  ref fb pfd_en pump_en preset vmid ibias_cp vcp ref_fast fb_fast
+       vdd vss                                                            pfdcp
xlf     vcp vctrl vss                                                      lf

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* vctrl's own wire is counted inside the filter's C3, so it has none here.
cw_ibias_cp  ibias_cp  vss 20f
cw_ibias_cmp ibias_cmp vss 20f
cw_vl        vl        vss 10f
cw_vmid      vmid      vss 15f
cw_vh        vh        vss 10f
cw_vcp       vcp       vss 10f
cw_ref       ref       vss 15f
cw_fb        fb        vss 25f
cw_ref_fast  ref_fast  vss 10f
cw_fb_fast   fb_fast   vss 10f
cw_hi        vctrl_hi  vss 10f
cw_lo        vctrl_lo  vss 10f
cw_pump_en   pump_en   vss 20f
cw_pfd_en    pfd_en    vss 20f
cw_preset    preset    vss 20f
.ends stillock_front

.subckt stillock_core ref band0 band1 band2 band_fast pump_en pfd_en preset
+ vco_en div_rst out_en clk_adc fb fb_half ref_fast fb_fast vctrl_hi vctrl_lo vdd vss

xfront  ref fb pump_en pfd_en preset vctrl ibias_vco islew
+       ref_fast fb_fast vctrl_hi vctrl_lo vdd vss                         stillock_front

* ----------------------------------------------------------------------------
* Oscillator and divider chain
* ----------------------------------------------------------------------------
xvco    vctrl band0 band1 band2 band_fast vco_en ibias_vco islew clk_vco vdd vss  vco
xdiv400 clk_vco div_rst q400 q400b vdd vss                                 div2
xdiv200 q400 div_rst q200 q200b vdd vss                                    div2
xdiv100 q200 div_rst q100 q100b vdd vss                                    div2
xdiv50  q100 div_rst fb fbb vdd vss                                        div2
* The controller watches fb_half to tell a stopped divider from a slow ring.
* It is clocked from fbb, because a TSPC clock load changes with the stage's
* state and on fb it moved alternate feedback edges by 2.4 ps.
xdiv25  fbb div_rst fb_half fb_halfb vdd vss                               div2
xout    q200 out_en clk_adc vdd vss                                        outbuf

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw_ibias_vco ibias_vco vss 30f
cw_islew     islew     vss 30f
cw_clk_vco   clk_vco   vss 8f
cw_q400      q400      vss 6f
cw_q200      q200      vss 15f
cw_q100      q100      vss 6f
cw_clk_adc   clk_adc   vss 20f
cw_fbb       fbb       vss 5f
cw_fb_half   fb_half   vss 10f
* Control pins from the controller, about 100 um each; div_rst runs along
* all five divider stages.
cw_band0     band0     vss 20f
cw_band1     band1     vss 20f
cw_band2     band2     vss 20f
cw_band_fast band_fast vss 20f
cw_vco_en    vco_en    vss 20f
cw_div_rst   div_rst   vss 30f
cw_out_en    out_en    vss 20f
.ends stillock_core
