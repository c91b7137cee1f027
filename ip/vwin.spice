* ----------------------------------------------------------------------------
* vwin.spice    control-voltage window comparators
* ----------------------------------------------------------------------------

.subckt vwin vctrl vl vh ibias en hi lo vdd vss

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------
XMeninp  enb en vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ logic inverter
XMeninn  enb en vss vss             sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ logic inverter
XMbd     ibias ibias vdd vdd        sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA bias diode
XMboff   ibias en vdd vdd           sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ cuts the mirrors with en low
XMbp     nb ibias vdd vdd           sky130_fd_pr__pfet_01v8_lvt  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2.5 uA to the n-side diode
XMbn     nb nb vss vss              sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ n-side diode
XMbnoff  nb enb vss vss             sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cuts the n-side with en low

* ----------------------------------------------------------------------------
* hi comparator
* ----------------------------------------------------------------------------
* Cross-coupled loads give the hysteresis. The input device is
* small because vctrl is the loop filter's C3 node. The loads are long
* standard-threshold devices, so that they stay saturated in weak inversion
* at ff, 125 C, where low-threshold loads lost the hysteresis.
XMhin    ha vctrl htail vss         sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ input, small for low load on vctrl
XMhref   hb vh htail vss            sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference input
XMhtail  htail nb vss vss           sky130_fd_pr__nfet_01v8      w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2.5 uA tail
XMhda    ha ha vdd vdd              sky130_fd_pr__pfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load diode, long for saturation at ff, 125 C
XMhdb    hb hb vdd vdd              sky130_fd_pr__pfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load diode, long for saturation at ff, 125 C
XMhxa    ha hb vdd vdd              sky130_fd_pr__pfet_01v8      w=1.34  l=2     ad=0.3886 as=0.3886 pd=3.26   ps=3.26   $ cross-coupled, 1.34 of the diode for 8 mV at -40 C
XMhxb    hb ha vdd vdd              sky130_fd_pr__pfet_01v8      w=1.34  l=2     ad=0.3886 as=0.3886 pd=3.26   ps=3.26   $ cross-coupled, 1.34 of the diode for 8 mV at -40 C
XMhca    hc ha vdd vdd              sky130_fd_pr__pfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage, copy of side a
XMhcd    hc hc vss vss              sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage diode
XMhos    ho hc vss vss              sky130_fd_pr__nfet_01v8      w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage sink
XMhop    ho hb vdd vdd              sky130_fd_pr__pfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage source, side b
XMhoff   ho en vdd vdd              sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ parks ho high with en low

* ho is low while vctrl is above vh
XMhnp1   hn enb vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2
XMhnp2   hi ho hn vdd               sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2
XMhnn1   hi enb vss vss             sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ nor2
XMhnn2   hi ho vss vss              sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ nor2

* ----------------------------------------------------------------------------
* lo comparator
* ----------------------------------------------------------------------------
XMlin    la vctrl ltail vdd         sky130_fd_pr__pfet_01v8_lvt  w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ input, small for low load on vctrl
XMlref   lb vl ltail vdd            sky130_fd_pr__pfet_01v8_lvt  w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ reference input
XMltail  ltail ibias vdd vdd        sky130_fd_pr__pfet_01v8_lvt  w=2     l=2     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2.5 uA tail
XMlda    la la vss vss              sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load diode, long for saturation at ff, 125 C
XMldb    lb lb vss vss              sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load diode, long for saturation at ff, 125 C
XMlxa    la lb vss vss              sky130_fd_pr__nfet_01v8      w=1.08  l=2     ad=0.3132 as=0.3132 pd=2.74   ps=2.74   $ cross-coupled, sets hysteresis
XMlxb    lb la vss vss              sky130_fd_pr__nfet_01v8      w=1.08  l=2     ad=0.3132 as=0.3132 pd=2.74   ps=2.74   $ cross-coupled, sets hysteresis
XMlca    lc lb vss vss              sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage, copy of side b
XMlcd    lc lc vdd vdd              sky130_fd_pr__pfet_01v8_lvt  w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage diode
XMlos    lo_n lc vdd vdd            sky130_fd_pr__pfet_01v8_lvt  w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage source
XMlop    lo_n la vss vss            sky130_fd_pr__nfet_01v8      w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second stage sink, side a
XMloff   lo_n en vdd vdd            sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ parks lo_n high with en low

* lo_n is low while vctrl is below vl
XMlnp1   ln enb vdd vdd             sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2
XMlnp2   lo lo_n ln vdd             sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ nor2
XMlnn1   lo enb vss vss             sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ nor2
XMlnn2   lo lo_n vss vss            sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145  as=0.145  pd=1.58   ps=1.58   $ nor2

.ends vwin
