* ----------------------------------------------------------------------------
* cp.spice    differential charge pump with dummy branch
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb en preset vmid ibias vcp vdd vss

* ----------------------------------------------------------------------------
* Current mirrors
* ----------------------------------------------------------------------------
* Every mirror device is long (l=2) for output resistance and low flicker.
* The PMOS side is low-threshold because the standard pfet needs about 1.5 V
* of gate drive at this current density, more than the 1.71 V supply leaves.

* input diode
xpin    ibias    ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=16    l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58              $ 7.5 uA input from the bias block

* source
xpsrc   nsrc     ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=64.32 l=2    ad=18.653 as=18.653 pd=129.22 ps=129.22             $ 4.02x input, 30.4 uA

* sink reference
xpref   nref     ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=16    l=2    ad=4.64   as=4.64   pd=32.58  ps=32.58              $ 1x input into the NMOS diode
xnref   nref     nref     vss      vss      sky130_fd_pr__nfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58              $ NMOS diode, 7.5 uA

* sink
xnsnk   nsnk     nref     vss      vss      sky130_fd_pr__nfet_01v8     w=31.04 l=2    ad=9.002  as=9.002  pd=62.66  ps=62.66              $ 4.02x NMOS diode less 3.5%, trimmed to the source at mid-rail

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* Minimum length keeps channel charge small. The widths are the least that
* keep the switch drop near 0.1 V at the ends of the compliance range.
xswpm   vcp      gpmain   nsrc     vdd      sky130_fd_pr__pfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58               $ main source switch, drop at 0.75 vdd
xswpd   vdum     gpdum    nsrc     vdd      sky130_fd_pr__pfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58               $ dummy twin of the main switch
xswnm   vcp      gnmain   nsnk     vss      sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58               $ main sink switch, drop at 0.25 vdd
xswnd   vdum     gndum    nsnk     vss      sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58               $ dummy twin of the main switch

* ----------------------------------------------------------------------------
* Enable gating
* ----------------------------------------------------------------------------
* One gate stage on each of the four paths keeps up/upb and dn/dnb aligned.
* A PMOS switch conducts only with its gate some 0.6 V below nsrc, and an
* NMOS switch only with its gate some 0.5 V above nsnk, so edges that cross
* at mid-rail leave both switches of a pair off and let the mirror charge
* nsrc or nsnk. The pull that turns a switch on is therefore three to five
* times the one that turns it off, and the twin lets go after it conducts.
* gpmain = nand(en, up), gpdum = nor(enb, upb), gnmain = nor(enb, dnb), gndum = nand(en, dn)
xenp    enb      en       vdd      vdd      sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58               $ minimum inverter
xenn    enb      en       vss      vss      sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42               $ minimum inverter

* nand(en, up)
xgpm1   gpmain   up       vdd      vdd      sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58               $ pull-up, off edge of the main source switch
xgpm2   gpmain   en       vdd      vdd      sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58               $ enable pull-up, static
xgpm3   gpmain   up       gpmainx  vss      sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58               $ stacked pull-down, fast on edge of the main source switch
xgpm4   gpmainx  en       vss      vss      sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58               $ stacked pull-down, fast on edge of the main source switch

* nor(enb, upb)
xgpd1   gpdumx   enb      vdd      vdd      sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58               $ stacked pull-up, off edge of the dummy source switch
xgpd2   gpdum    upb      gpdumx   vdd      sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58               $ stacked pull-up, off edge of the dummy source switch
xgpd3   gpdum    upb      vss      vss      sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58               $ pull-down, fast on edge of the dummy source switch
xgpd4   gpdum    enb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42               $ enable pull-down, static

* nor(enb, dnb)
xgnm1   gnmainx  enb      vdd      vdd      sky130_fd_pr__pfet_01v8     w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58              $ stacked pull-up, fast on edge of the main sink switch
xgnm2   gnmain   dnb      gnmainx  vdd      sky130_fd_pr__pfet_01v8     w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58              $ stacked pull-up, fast on edge of the main sink switch
xgnm3   gnmain   dnb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26               $ pull-down, off edge of the main sink switch
xgnm4   gnmain   enb      vss      vss      sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42               $ enable pull-down, static

* nand(en, dn)
xgnd1   gndum    dn       vdd      vdd      sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58               $ pull-up, fast on edge of the dummy sink switch
xgnd2   gndum    en       vdd      vdd      sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58               $ enable pull-up, static
xgnd3   gndum    dn       gndumx   vss      sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58               $ stacked pull-down, off edge of the dummy sink switch
xgnd4   gndumx   en       vss      vss      sky130_fd_pr__nfet_01v8     w=1.5   l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58               $ stacked pull-down, off edge of the dummy sink switch

* ----------------------------------------------------------------------------
* Dummy-node buffer
* ----------------------------------------------------------------------------
* Two five-transistor amplifiers share the output vdum, one with an NMOS
* pair for the upper half of the range and one with a PMOS pair for the
* lower half. Each input pair is low-threshold so that the two ranges still
* overlap at ss, -40 C and 1.71 V. The idle difference of the source and sink
* currents flows through the buffer's output, up to several uA at the ends of
* the range, so the tails are large to hold vdum within 10 mV of vcp there.
* The wide input pairs put about 1.4 pF on their gates, so they see vcp
* through 1 Mohm and the filter sees a resistor above 80 kHz instead of a
* capacitor beside C2.

xrin    vcp      vcpf     vss      sky130_fd_pr__res_xhigh_po w=0.35 l=175 $ 1 Mohm isolates the filter from the input pairs' gates

* NMOS pair
xbnt    nbt      nref     vss      vss      sky130_fd_pr__nfet_01v8     w=64    l=2    ad=18.56  as=18.56  pd=128.58 ps=128.58             $ tail, 8x NMOS diode, 61 uA
xbn1    nba      vcpf     nbt      vss      sky130_fd_pr__nfet_01v8_lvt w=128   l=2    ad=37.12  as=37.12  pd=256.58 ps=256.58             $ input pair, weak inversion for gm
xbn2    vdum     vdum     nbt      vss      sky130_fd_pr__nfet_01v8_lvt w=128   l=2    ad=37.12  as=37.12  pd=256.58 ps=256.58             $ input pair, weak inversion for gm
xbn3    nba      nba      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=64    l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58             $ mirror load, long for gain
xbn4    vdum     nba      vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=64    l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58             $ mirror load, long for gain

* PMOS pair, wells tied to the common source against body effect. This half
* works alone near 0.25 vdd. Its loads are low-threshold so that the diode
* side input device stays saturated there, and its tail is twice the NMOS
* tail for a lower output resistance.
xbpt    pbt      ibias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt w=256   l=2    ad=74.24  as=74.24  pd=512.58 ps=512.58             $ tail, 16x input diode, 121 uA
xbp1    pba      vcpf     pbt      pbt      sky130_fd_pr__pfet_01v8_lvt w=384   l=2    ad=111.36 as=111.36 pd=768.58 ps=768.58             $ input pair, weak inversion for gm
xbp2    vdum     vdum     pbt      pbt      sky130_fd_pr__pfet_01v8_lvt w=384   l=2    ad=111.36 as=111.36 pd=768.58 ps=768.58             $ input pair, weak inversion for gm
xbp3    pba      pba      vss      vss      sky130_fd_pr__nfet_01v8_lvt w=128   l=8    ad=37.12  as=37.12  pd=256.58 ps=256.58             $ mirror load, long for gain
xbp4    vdum     pba      vss      vss      sky130_fd_pr__nfet_01v8_lvt w=128   l=8    ad=37.12  as=37.12  pd=256.58 ps=256.58             $ mirror load, long for gain

* Holds vdum through the switching edges while the amplifier is slow.
xcdum   vdum     vss                        sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2                                                     $ 1.0 pF

* ----------------------------------------------------------------------------
* Preset gate
* ----------------------------------------------------------------------------
xprp    presetb  preset   vdd      vdd      sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58               $ minimum inverter
xprn    presetb  preset   vss      vss      sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42               $ minimum inverter
xtgn    vcp      preset   vmid     vss      sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58               $ long against off-state leakage
xtgp    vcp      presetb  vmid     vdd      sky130_fd_pr__pfet_01v8_lvt w=4     l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58               $ low threshold to conduct at mid-rail

.ends cp
