* ----------------------------------------------------------------------------
* bias.spice    resistor-defined current reference and ladder
* ----------------------------------------------------------------------------

.subckt bias en ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMeninp  enb en vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic inverter
XMeninn  enb en vss vss             sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ logic inverter

* ----------------------------------------------------------------------------
* Ladder
* ----------------------------------------------------------------------------
* Twenty equal segments so that the head resistance cancels in the ratios
* (0.35, 0.50, 0.65 of vdd). The ladder stays on with en low.
XRlad1   vss       lad1      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad2   lad1      lad2      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad3   lad2      lad3      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad4   lad3      lad4      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad5   lad4      lad5      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad6   lad5      lad6      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad7   lad6      vl        vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad8   vl        lad8      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad9   lad8      lad9      vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad10  lad9      vmid_tap  vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad11  vmid_tap  lad11     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad12  lad11     lad12     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad13  lad12     vh        vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad14  vh        lad14     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad15  lad14     lad15     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad16  lad15     lad16     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad17  lad16     lad17     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad18  lad17     lad18     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad19  lad18     lad19     vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder
XRlad20  lad19     vdd       vss sky130_fd_pr__res_high_po w=1 l=55     $ 18 kohm unit, 5 uA ladder

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* The amplifier forces vh across rref, so I = 0.65 vdd / rref, which tracks the
* loop filter's high_po resistor. The amplifier tail is a copy of that current.
XRref0   rtop      rr1       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XRref1   rr1       rr2       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XRref2   rr2       rr3       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XRref3   rr3       rr4       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XRref4   rr4       rr5       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XRref5   rr5       rr6       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XRref6   rr6       vss       vss sky130_fd_pr__res_high_po w=1 l=50.2   $ 7 x 16.7 kohm, 10 uA at 1.17 V
XMpx     rtop pgx vdd vdd           sky130_fd_pr__pfet_01v8_lvt  w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 10 uA into rref, long for matching
XMaip    pgx vh tail vss            sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ input pair, reference side
XMain    ob rtop tail vss           sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ input pair, resistor side
XMald    ob ob vdd vdd              sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load diode
XMalo    pgx ob vdd vdd             sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load
XMtail   tail nd vss vss            sky130_fd_pr__nfet_01v8      w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 5 uA amplifier tail

* Dominant pole of the reference loop
XCcomp   pgx vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20              $ 0.8 pF

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
XMsup    su enb vdd vdd             sky130_fd_pr__pfet_01v8      w=0.42  l=8     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, under 1 uA
XMsdet   su nd vss vss              sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ detects running mirror
XMsinj   pgx su vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ pulls pgx low when off
XMsoff   su enb vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ holds start-up off with en low

* ----------------------------------------------------------------------------
* Disable
* ----------------------------------------------------------------------------
XMdisp   pgx en vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ turns reference off
XMdisn   nd enb vss vss             sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ turns output mirrors off

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------
XMpd     nd pgx vdd vdd             sky130_fd_pr__pfet_01v8_lvt  w=4     l=4     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA into the mirror diode
XMnd     nd nd vss vss              sky130_fd_pr__nfet_01v8      w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58  $ mirror diode, 5 uA
XMocp    ibias_cp nd vss vss        sky130_fd_pr__nfet_01v8      w=7.2   l=4     ad=2.088  as=2.088  pd=14.98  ps=14.98  $ 7.6 uA, sets Icp for a 2.12 MHz mean bandwidth
XMovco   ibias_vco nd vss vss       sky130_fd_pr__nfet_01v8      w=18.7  l=4     ad=5.423  as=5.423  pd=37.98  ps=37.98  $ 20 uA, trimmed for drain bias
XMocmp   ibias_cmp nd vss vss       sky130_fd_pr__nfet_01v8      w=4.7   l=4     ad=1.363  as=1.363  pd=9.98   ps=9.98   $ 5 uA, trimmed for drain bias
* islew is a stack of five output-sized devices, so it tracks the other outputs
XMoslw0  islew nd sl1 vss           sky130_fd_pr__nfet_01v8      w=5.4   l=4     ad=1.566  as=1.566  pd=11.38  ps=11.38  $ 1 uA as a 5-high stack
XMoslw1  sl1 nd sl2 vss             sky130_fd_pr__nfet_01v8      w=5.4   l=4     ad=1.566  as=1.566  pd=11.38  ps=11.38  $ 1 uA as a 5-high stack
XMoslw2  sl2 nd sl3 vss             sky130_fd_pr__nfet_01v8      w=5.4   l=4     ad=1.566  as=1.566  pd=11.38  ps=11.38  $ 1 uA as a 5-high stack
XMoslw3  sl3 nd sl4 vss             sky130_fd_pr__nfet_01v8      w=5.4   l=4     ad=1.566  as=1.566  pd=11.38  ps=11.38  $ 1 uA as a 5-high stack
XMoslw4  sl4 nd vss vss             sky130_fd_pr__nfet_01v8      w=5.4   l=4     ad=1.566  as=1.566  pd=11.38  ps=11.38  $ 1 uA as a 5-high stack

* ----------------------------------------------------------------------------
* vmid buffer
* ----------------------------------------------------------------------------
* Class-AB single-stage buffer, so it slews 100 pF from either rail in well
* under 2 us and is stable with the filter's capacitor switched on or off.
XMbf1    yf1 pgx vdd vdd            sky130_fd_pr__pfet_01v8_lvt  w=1.6   l=4     ad=0.464  as=0.464  pd=3.78   ps=3.78   $ 2 uA follower bias
XMbf2    yf2 pgx vdd vdd            sky130_fd_pr__pfet_01v8_lvt  w=1.6   l=4     ad=0.464  as=0.464  pd=3.78   ps=3.78   $ 2 uA follower bias
XMff1    yf1 vmid_tap xf1 vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ flipped follower
XMff2    yf2 vmid xf2 vss           sky130_fd_pr__nfet_01v8_lvt  w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ flipped follower
XMfc1    xf1 yf1 vss vss            sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ follower sink
XMfc2    xf2 yf2 vss vss            sky130_fd_pr__nfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ follower sink
XMba1    da vmid_tap xf2 vss        sky130_fd_pr__nfet_01v8_lvt  w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58  $ class-AB pair, 4 uA
XMba2    db vmid xf1 vss            sky130_fd_pr__nfet_01v8_lvt  w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58  $ class-AB pair, 4 uA
XMbla    da da vdd vdd              sky130_fd_pr__pfet_01v8_lvt  w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load diode
XMblb    db db vdd vdd              sky130_fd_pr__pfet_01v8_lvt  w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load diode
XMbsrc   vmid da vdd vdd            sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     ad=2.32   as=2.32   pd=16.58  ps=16.58  $ source, 4x
XMbcp    dc db vdd vdd              sky130_fd_pr__pfet_01v8_lvt  w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ copy to sink side
XMbcd    dc dc vss vss              sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ sink diode
XMbsnk   vmid dc vss vss            sky130_fd_pr__nfet_01v8      w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ sink, 4x
XCmid    vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30       $ 1.8 pF, sets the unloaded pole

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* The islew stack nodes are shared diffusion, and the pins are loaded in the core.
cw_lad1      lad1      vss 0.6f
cw_lad2      lad2      vss 0.6f
cw_lad3      lad3      vss 0.6f
cw_lad4      lad4      vss 0.6f
cw_lad5      lad5      vss 0.6f
cw_lad6      lad6      vss 0.6f
cw_lad8      lad8      vss 0.6f
cw_lad9      lad9      vss 0.6f
cw_lad11     lad11     vss 0.6f
cw_lad12     lad12     vss 0.6f
cw_lad14     lad14     vss 0.6f
cw_lad15     lad15     vss 0.6f
cw_lad16     lad16     vss 0.6f
cw_lad17     lad17     vss 0.6f
cw_lad18     lad18     vss 0.6f
cw_lad19     lad19     vss 0.6f
cw_rr1       rr1       vss 0.6f
cw_rr2       rr2       vss 0.6f
cw_rr3       rr3       vss 0.6f
cw_rr4       rr4       vss 0.6f
cw_rr5       rr5       vss 0.6f
cw_rr6       rr6       vss 0.6f
cw_vmid_tap  vmid_tap  vss 15f
cw_rtop      rtop      vss 6f
cw_pgx       pgx       vss 20f
cw_nd        nd        vss 20f
cw_tail      tail      vss 1.6f
cw_ob        ob        vss 2f
cw_enb       enb       vss 10f
cw_su        su        vss 2f
cw_yf1       yf1       vss 2.4f
cw_yf2       yf2       vss 2.4f
cw_xf1       xf1       vss 4f
cw_xf2       xf2       vss 4f
cw_da        da        vss 3f
cw_db        db        vss 3f
cw_dc        dc        vss 2.4f

.ends bias
