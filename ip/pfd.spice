* ----------------------------------------------------------------------------
* pfd.spice    tri-state PFD with loss-of-lock flags
* ----------------------------------------------------------------------------
.subckt pfd ref fb en up upb dn dnb ref_fast fb_fast vdd vss

* ----------------------------------------------------------------------------
* ref path
* ----------------------------------------------------------------------------

* input buffer, identical on ref and fb
Xin1_refp   ref_n     ref       vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal widths, least delay change between 0.05 and 0.2 ns edges
Xin1_refn   ref_n     ref       vss       vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal widths, least delay change between 0.05 and 0.2 ns edges
Xin2_refp   ref_i     ref_n     vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the flop clock and delay line
Xin2_refn   ref_i     ref_n     vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop clock and delay line

* resettable flop, D tied high
Xfa1_ref    ref_a1    ref_r     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ precharge of a, stack of two, off the reset path
Xfa2_ref    ref_a     ref_i     ref_a1    vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ precharge of a, stack of two, off the reset path
Xfa3_ref    ref_a     ref_r     vss       vss  sky130_fd_pr__nfet_01v8 w=11.34 l=0.15 ad=3.289 as=3.289 pd=23.26 ps=23.26 $ discharges a and its wire on reset, its gate is the delay capacitor
Xfb1_ref    ref_b     ref_a     vdd       vdd  sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ pulls b and its wire high on reset
Xfb2_ref    ref_b     ref_i     ref_b1    vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock edge discharges b and its wire, stack of two
Xfb3_ref    ref_b1    ref_a     vss       vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock edge discharges b and its wire, stack of two
Xfq_refp    ref_q     ref_b     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ internal UP for the flag flop, off the reset loop
Xfq_refn    ref_q     ref_b     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ internal UP for the flag flop, off the reset loop

* complementary outputs
Xoa_refp    ref_t1    ref_b     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ true path, matches the pass gate, strong enough for 200 ps pulses on its wire
Xoa_refn    ref_t1    ref_b     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ true path, matches the pass gate, strong enough for 200 ps pulses on its wire
Xob_refp    ref_t2    ref_t1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ true path, strong enough for 200 ps pulses on its wire
Xob_refn    ref_t2    ref_t1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ true path, strong enough for 200 ps pulses on its wire
Xoc_refp    up        ref_t2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ drives 15 fF of switch gate and wire
Xoc_refn    up        ref_t2    vss       vss  sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 15 fF of switch gate and wire
Xog_refn    ref_c1    vdd       ref_b     vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always-on pass gate, delay of one inverter
Xog_refp    ref_c1    vss       ref_b     vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always-on pass gate, delay of one inverter
Xod_refp    ref_c2    ref_c1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ complement path, wide pull-up brings the complement's leading edge level with the true path's
Xod_refn    ref_c2    ref_c1    vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ complement path
Xoe_refp    upb       ref_c2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ drives 15 fF of switch gate and wire
Xoe_refn    upb       ref_c2    vss       vss  sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 15 fF of switch gate and wire
* cross-coupled pair aligns the two paths
Xox_refp    ref_c2    ref_t2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting
Xox_refn    ref_c2    ref_t2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting
Xoy_refp    ref_t2    ref_c2    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting
Xoy_refn    ref_t2    ref_c2    vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting

* flag delay
* T is the ramp's RC time to the detecting inverter. Diffusion and gate oxide
* hold T within 4.6 to 6.0 ns on the schematic and 5.7 to 7.5 ns extracted.
* The detector trips near the NMOS threshold, whose fall with temperature
* offsets the resistor's rise.
Xdl_refp    ref_ck_n  ref_i     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ramp switches
Xdl_refn    ref_ck_n  ref_i     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the ramp switches
Xdc_ref     ref_rt    ref_ck_n  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charge switch, small against the resistor
Xdr_ref     ref_rt    ref_ramp  vss       sky130_fd_pr__res_generic_nd w=0.42 l=74 $ n+ diffusion, 10% corners against 14% for high_po, length sets T
Xdk_ref     vdd       ref_ramp  vdd       vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate capacitor, inverted over the ramp, oxide has no corner, large against the ramp wiring
Xdd_ref     ref_ramp  ref_ck_n  vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge while the clock is low
Xds_refp    ref_d1    ref_ramp  vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak and long, trip near the NMOS threshold, limits crowbar current
Xds_refn    ref_d1    ref_ramp  vss       vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.5  ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ wide, trips near its threshold and drives its wiring
Xdt_refp    ref_dck   ref_d1    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sampling clock
Xdt_refn    ref_dck   ref_d1    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sampling clock
Xdu_refp    ref_dckb  ref_dck   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sampling clock complement
Xdu_refn    ref_dckb  ref_dck   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sampling clock complement

* flag flop, master
Xma_refn    ref_m     ref_dckb  ref_q     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
Xma_refp    ref_m     ref_dck   ref_q     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
Xmi_refp    ref_mb    ref_m     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xmi_refn    ref_mb    ref_m     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmf1_ref    ref_mf1   ref_mb    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xmf2_ref    ref_m     ref_dckb  ref_mf1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xmf3_ref    ref_m     ref_dck   ref_mf2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xmf4_ref    ref_mf2   ref_mb    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
* flag flop, slave
Xsa_refn    ref_s     ref_dck   ref_mb    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
Xsa_refp    ref_s     ref_dckb  ref_mb    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
Xsi_refp    ref_sb    ref_s     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xsi_refn    ref_sb    ref_s     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsf1_ref    ref_sf1   ref_sb    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xsf2_ref    ref_s     ref_dck   ref_sf1   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xsf3_ref    ref_s     ref_dckb  ref_sf2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xsf4_ref    ref_sf2   ref_sb    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xfo1_refp   ref_fn    ref_sb    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xfo1_refn   ref_fn    ref_sb    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xfo2_refp   ref_fast  ref_fn    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a kit flop input and wire
Xfo2_refn   ref_fast  ref_fn    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives a kit flop input and wire

* ----------------------------------------------------------------------------
* fb path
* ----------------------------------------------------------------------------

* input buffer, identical on ref and fb
Xin1_fbp    fb_n      fb        vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal widths, least delay change between 0.05 and 0.2 ns edges
Xin1_fbn    fb_n      fb        vss       vss  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal widths, least delay change between 0.05 and 0.2 ns edges
Xin2_fbp    fb_i      fb_n      vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the flop clock and delay line
Xin2_fbn    fb_i      fb_n      vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the flop clock and delay line

* resettable flop, D tied high
Xfa1_fb     fb_a1     fb_r      vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ precharge of a, stack of two, off the reset path
Xfa2_fb     fb_a      fb_i      fb_a1     vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ precharge of a, stack of two, off the reset path
Xfa3_fb     fb_a      fb_r      vss       vss  sky130_fd_pr__nfet_01v8 w=11.34 l=0.15 ad=3.289 as=3.289 pd=23.26 ps=23.26 $ discharges a and its wire on reset, its gate is the delay capacitor
Xfb1_fb     fb_b      fb_a      vdd       vdd  sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ pulls b and its wire high on reset
Xfb2_fb     fb_b      fb_i      fb_b1     vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock edge discharges b and its wire, stack of two
Xfb3_fb     fb_b1     fb_a      vss       vss  sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock edge discharges b and its wire, stack of two
Xfq_fbp     fb_q      fb_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ internal DN for the flag flop, off the reset loop
Xfq_fbn     fb_q      fb_b      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ internal DN for the flag flop, off the reset loop

* complementary outputs
Xoa_fbp     fb_t1     fb_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ true path, matches the pass gate, strong enough for 200 ps pulses on its wire
Xoa_fbn     fb_t1     fb_b      vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ true path, matches the pass gate, strong enough for 200 ps pulses on its wire
Xob_fbp     fb_t2     fb_t1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ true path, strong enough for 200 ps pulses on its wire
Xob_fbn     fb_t2     fb_t1     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ true path, strong enough for 200 ps pulses on its wire
Xoc_fbp     dn        fb_t2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ drives 15 fF of switch gate and wire
Xoc_fbn     dn        fb_t2     vss       vss  sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 15 fF of switch gate and wire
Xog_fbn     fb_c1     vdd       fb_b      vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always-on pass gate, delay of one inverter
Xog_fbp     fb_c1     vss       fb_b      vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ always-on pass gate, delay of one inverter
Xod_fbp     fb_c2     fb_c1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ complement path, wide pull-up brings the complement's leading edge level with the true path's
Xod_fbn     fb_c2     fb_c1     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ complement path
Xoe_fbp     dnb       fb_c2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ drives 15 fF of switch gate and wire
Xoe_fbn     dnb       fb_c2     vss       vss  sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 15 fF of switch gate and wire
* cross-coupled pair aligns the two paths
Xox_fbp     fb_c2     fb_t2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting
Xox_fbn     fb_c2     fb_t2     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting
Xoy_fbp     fb_t2     fb_c2     vdd       vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting
Xoy_fbn     fb_t2     fb_c2     vss       vss  sky130_fd_pr__nfet_01v8 w=1.26 l=0.3  ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ weak, aligns edges without fighting

* flag delay
Xdl_fbp     fb_ck_n   fb_i      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ramp switches
Xdl_fbn     fb_ck_n   fb_i      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the ramp switches
Xdc_fb      fb_rt     fb_ck_n   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ charge switch, small against the resistor
Xdr_fb      fb_rt     fb_ramp   vss       sky130_fd_pr__res_generic_nd w=0.42 l=74 $ n+ diffusion, 10% corners against 14% for high_po, length sets T
Xdk_fb      vdd       fb_ramp   vdd       vdd  sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate capacitor, inverted over the ramp, oxide has no corner, large against the ramp wiring
Xdd_fb      fb_ramp   fb_ck_n   vss       vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast discharge while the clock is low
Xds_fbp     fb_d1     fb_ramp   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak and long, trip near the NMOS threshold, limits crowbar current
Xds_fbn     fb_d1     fb_ramp   vss       vss  sky130_fd_pr__nfet_01v8 w=6.72 l=0.5  ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ wide, trips near its threshold and drives its wiring
Xdt_fbp     fb_dck    fb_d1     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sampling clock
Xdt_fbn     fb_dck    fb_d1     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sampling clock
Xdu_fbp     fb_dckb   fb_dck    vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sampling clock complement
Xdu_fbn     fb_dckb   fb_dck    vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sampling clock complement

* flag flop, master
Xma_fbn     fb_m      fb_dckb   fb_q      vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
Xma_fbp     fb_m      fb_dck    fb_q      vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock low
Xmi_fbp     fb_mb     fb_m      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xmi_fbn     fb_mb     fb_m      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmf1_fb     fb_mf1    fb_mb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xmf2_fb     fb_m      fb_dckb   fb_mf1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xmf3_fb     fb_m      fb_dck    fb_mf2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xmf4_fb     fb_mf2    fb_mb     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
* flag flop, slave
Xsa_fbn     fb_s      fb_dck    fb_mb     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
Xsa_fbp     fb_s      fb_dckb   fb_mb     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, open while clock high
Xsi_fbp     fb_sb     fb_s      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xsi_fbn     fb_sb     fb_s      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsf1_fb     fb_sf1    fb_sb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xsf2_fb     fb_s      fb_dck    fb_sf1    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xsf3_fb     fb_s      fb_dckb   fb_sf2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xsf4_fb     fb_sf2    fb_sb     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
Xfo1_fbp    fb_fn     fb_sb     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
Xfo1_fbn    fb_fn     fb_sb     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xfo2_fbp    fb_fast   fb_fn     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a kit flop input and wire
Xfo2_fbn    fb_fast   fb_fn     vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives a kit flop input and wire

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------

* reset while both set or disabled, rst = not((ref_b or fb_b) and en)
* The two pull-up stacks take the inputs in opposite order, so that the pulse
* does not depend on which input comes last.
Xre1        ref_y     ref_b     vdd       vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pull-up drives rst and its wire fast
Xre2        rst       fb_b      ref_y     vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pull-up drives rst and its wire fast
Xre3        fb_y      fb_b      vdd       vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pull-up drives rst and its wire fast
Xre4        rst       ref_b     fb_y      vdd  sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ series pull-up drives rst and its wire fast
Xre5        rst       en        vdd       vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds reset while disabled
Xre6        rst       ref_b     re_x      vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ releases rst after either flop clears
Xre7        rst       fb_b      re_x      vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ releases rst after either flop clears
Xre8        re_x      en        vss       vss  sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ enable at the rail end, so rst does not charge re_x

* reset delay at each flop, after the two flops' states have met in the
* reset gate, so that the delay does not depend on their skew
Xrd_ref     rst       ref_r     vss       sky130_fd_pr__res_generic_nd w=0.42 l=17 $ with the reset devices' gates sets most of the pulse, n+ diffusion moves least over the corners
Xrd_fb      rst       fb_r      vss       sky130_fd_pr__res_generic_nd w=0.42 l=17 $ with the reset devices' gates sets most of the pulse, n+ diffusion moves least over the corners

.ends pfd
