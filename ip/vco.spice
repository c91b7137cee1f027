* ----------------------------------------------------------------------------
* vco.spice    three-stage differential ring with band capacitors
* ----------------------------------------------------------------------------

.subckt vco vctrl band0 band1 band2 band_fast en ibias islew clk vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMeninp    enb       en        vdd       vdd   sky130_fd_pr__pfet_01v8        w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMeninn    enb       en        vss       vss   sky130_fd_pr__nfet_01v8        w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
* With en low the bias diode and the pass gate are pulled to vdd and the tail
* reference to vss, so every tail and mirror is off and the ring nodes rest
* at vdd.
XMoffp     ibias     en        vdd       vdd   sky130_fd_pr__pfet_01v8        w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ off switch, carries the sunk ibias only
XMoffg     vg        en        vdd       vdd   sky130_fd_pr__pfet_01v8        w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ off switch for the V-to-I pass device
XMoffn     vbn       enb       vss       vss   sky130_fd_pr__nfet_01v8        w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ off switch for the tail reference

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMrecv     ibias     ibias     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ receives 20 uA, long for flicker
* The fixed part's gate is filtered near 90 kHz, because the bias block's
* mirror noise would otherwise reach the tails. In standby the hold switch
* opens so that the filter keeps its charge and a wake does not wait for it,
* and the drain switch stops the fixed part's current.
XMhold     ibias     enb       ibh       vdd   sky130_fd_pr__pfet_01v8_lvt    w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ hold switch, low threshold to pass about 0.9 V at ss, -40 C, long for leakage
XRfb       ibh       ibf       vss   sky130_fd_pr__res_xhigh_po w=0.35 l=34   $ about 250 kohm with the capacitor below
XMcap      vdd       ibf       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=110   l=8     ad=31.9    as=31.9    pd=220.58  ps=220.58  $ filter capacitor, about 7 pF
XMfix      fixd      ibf       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=13.76 l=1     ad=3.9904  as=3.9904  pd=28.1    ps=28.1    $ fixed tail part, 136 uA
XMfsw      vbn       enb       fixd      fixd  sky130_fd_pr__pfet_01v8_lvt    w=32    l=0.35  ad=9.28    as=9.28    pd=64.58   ps=64.58   $ drain switch in its own well, against body effect
XMapt      ptl       ibias     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=2     l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ PMOS pair tail, 20 uA
XManb      nbd       ibias     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=1     l=1     ad=0.29    as=0.29    pd=2.58    ps=2.58    $ 10 uA into the NMOS tail diode
XMand      nbd       nbd       vss       vss   sky130_fd_pr__nfet_01v8        w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ NMOS tail diode
XMant      ntl       nbd       vss       vss   sky130_fd_pr__nfet_01v8        w=8     l=2     ad=2.32    as=2.32    pd=16.58   ps=16.58   $ NMOS pair tail, 40 uA

* ----------------------------------------------------------------------------
* V-to-I
* ----------------------------------------------------------------------------
* The amplifier holds vs at vctrl, so the pass device carries vctrl / rvi,
* set by a resistor of the bias reference's kind. The NMOS pair covers the
* upper part of the window and the PMOS pair the lower part, with low-threshold
* pairs so that both overlap at ss, -40 C and 1.71 V. The PMOS pair's currents
* are folded through NMOS mirrors, because a PMOS drain on vg would clamp it to
* the pair's source near VL at ff, 125 C.
XMan1      amn       vs        ntl       vss   sky130_fd_pr__nfet_01v8_lvt    w=8     l=1     ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, long for offset
XMan2      vg        vctrl     ntl       vss   sky130_fd_pr__nfet_01v8_lvt    w=8     l=1     ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, vctrl side
XMan3      amn       amn       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror load diode
XMan4      vg        amn       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ mirror load
XMap1      bpd       vs        ptl       ptl   sky130_fd_pr__pfet_01v8_lvt    w=16    l=1     ad=4.64    as=4.64    pd=32.58   ps=32.58   $ input pair, feedback side
XMap2      apd       vctrl     ptl       ptl   sky130_fd_pr__pfet_01v8_lvt    w=16    l=1     ad=4.64    as=4.64    pd=32.58   ps=32.58   $ input pair, vctrl side
XMap3      apd       apd       vss       vss   sky130_fd_pr__nfet_01v8_lvt    w=4     l=2     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ folding diode
XMap4      amn       apd       vss       vss   sky130_fd_pr__nfet_01v8_lvt    w=4     l=2     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ folds into the NMOS half's load
XMap5      bpd       bpd       vss       vss   sky130_fd_pr__nfet_01v8_lvt    w=4     l=2     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ folding diode
XMap6      vg        bpd       vss       vss   sky130_fd_pr__nfet_01v8_lvt    w=4     l=2     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ folds onto the output
XMvp       vs        vg        vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=1     ad=11.6    as=11.6    pd=80.58   ps=80.58   $ pass device, carries vctrl / rvi
XRvi       vs        vss       vss   sky130_fd_pr__res_high_po w=1 l=20.575   $ about 6.8 kohm, sets the tuning part
XMvc       vbn       vg        vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=80    l=1     ad=23.2    as=23.2    pd=160.58  ps=160.58  $ copies the pass current 2:1 into the tail reference
* Dominant pole of the loop, at the pass gate
* The capacitor goes from vg to vdd and not across the pass device to vs.
* A Miller capacitor's current flows through the pass device, so the tail
* copy would carry the amplifier's output current on top of vctrl / rvi, and
* the tuning gain would rise to 7 to 18 times its static value at 20 to 65 MHz.
XMcg       vdd       vg        vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=60    l=20    ad=17.4    as=17.4    pd=120.58  ps=120.58  $ about 8 pF, loop crossing 15 to 50 MHz with 76 degrees or more

* ----------------------------------------------------------------------------
* Tail reference
* ----------------------------------------------------------------------------
* The tail reference is four l=0.5 devices in series, so that it follows the
* tails' short-channel threshold over the corners while its gate area is
* eighteen times that of a single diode, against flicker.
XMref1     vbn       vbn       vbr1      vss   sky130_fd_pr__nfet_01v8        w=288   l=0.5   ad=83.52   as=83.52   pd=576.58  ps=576.58  $ tail reference stack, diode end
XMref2     vbr1      vbn       vbr2      vss   sky130_fd_pr__nfet_01v8        w=288   l=0.5   ad=83.52   as=83.52   pd=576.58  ps=576.58  $ tail reference stack, series unit
XMref3     vbr2      vbn       vbr3      vss   sky130_fd_pr__nfet_01v8        w=288   l=0.5   ad=83.52   as=83.52   pd=576.58  ps=576.58  $ tail reference stack, series unit
XMref4     vbr3      vbn       vss       vss   sky130_fd_pr__nfet_01v8        w=288   l=0.5   ad=83.52   as=83.52   pd=576.58  ps=576.58  $ tail reference stack, series unit
XMt1       tail1     vbn       vss       vss   sky130_fd_pr__nfet_01v8        w=320   l=0.5   ad=92.8    as=92.8    pd=640.58  ps=640.58  $ stage tail, 5 x the reference, headroom at ss, -40 C
XMt2       tail2     vbn       vss       vss   sky130_fd_pr__nfet_01v8        w=320   l=0.5   ad=92.8    as=92.8    pd=640.58  ps=640.58  $ stage tail, 5 x the reference, headroom at ss, -40 C
XMt3       tail3     vbn       vss       vss   sky130_fd_pr__nfet_01v8        w=320   l=0.5   ad=92.8    as=92.8    pd=640.58  ps=640.58  $ stage tail, 5 x the reference, headroom at ss, -40 C

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
XMd1p      r1n       r3n       tail1     vss   sky130_fd_pr__nfet_01v8_lvt    w=96    l=0.15  ad=27.84   as=27.84   pd=192.58  ps=192.58  $ input pair, wide for tail headroom
XMd1n      r1p       r3p       tail1     vss   sky130_fd_pr__nfet_01v8_lvt    w=96    l=0.15  ad=27.84   as=27.84   pd=192.58  ps=192.58  $ input pair, wide for tail headroom
XMl1p      r1p       r1p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=64    l=0.35  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ diode load, sets the swing
XMl1n      r1n       r1n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=64    l=0.35  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ diode load, sets the swing
XMx1p      r1p       r1n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=0.35  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ cross-coupled, below the diode to avoid latch
XMx1n      r1n       r1p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=0.35  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ cross-coupled, below the diode to avoid latch
XMd2p      r2n       r1p       tail2     vss   sky130_fd_pr__nfet_01v8_lvt    w=96    l=0.15  ad=27.84   as=27.84   pd=192.58  ps=192.58  $ input pair, wide for tail headroom
XMd2n      r2p       r1n       tail2     vss   sky130_fd_pr__nfet_01v8_lvt    w=96    l=0.15  ad=27.84   as=27.84   pd=192.58  ps=192.58  $ input pair, wide for tail headroom
XMl2p      r2p       r2p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=64    l=0.35  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ diode load, sets the swing
XMl2n      r2n       r2n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=64    l=0.35  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ diode load, sets the swing
XMx2p      r2p       r2n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=0.35  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ cross-coupled, below the diode to avoid latch
XMx2n      r2n       r2p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=0.35  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ cross-coupled, below the diode to avoid latch
XMd3p      r3n       r2p       tail3     vss   sky130_fd_pr__nfet_01v8_lvt    w=96    l=0.15  ad=27.84   as=27.84   pd=192.58  ps=192.58  $ input pair, wide for tail headroom
XMd3n      r3p       r2n       tail3     vss   sky130_fd_pr__nfet_01v8_lvt    w=96    l=0.15  ad=27.84   as=27.84   pd=192.58  ps=192.58  $ input pair, wide for tail headroom
XMl3p      r3p       r3p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=64    l=0.35  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ diode load, sets the swing
XMl3n      r3n       r3n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=64    l=0.35  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ diode load, sets the swing
XMx3p      r3p       r3n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=0.35  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ cross-coupled, below the diode to avoid latch
XMx3n      r3n       r3p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt    w=40    l=0.35  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ cross-coupled, below the diode to avoid latch

* Band decoder
* ----------------------------------------------------------------------------
* Thermometer code ge<k> = (band >= k), built from the inverted pins.
XMbi0p     nb0       band0     vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbi0n     nb0       band0     vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbi1p     nb1       band1     vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbi1n     nb1       band1     vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbi2p     nb2       band2     vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbi2n     nb2       band2     vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMg4p      ge4       nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMg4n      ge4       nb2       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMg1n0     ge1_n0    nb0       vss       vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58    ps=3.58    $ nand pull-down stack
XMg1n1     ge1_n1    nb1       ge1_n0    vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58    ps=3.58    $ nand pull-down stack
XMg1n2     ge1       nb2       ge1_n1    vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58    ps=3.58    $ nand pull-down stack
XMg1p0     ge1       nb0       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg1p1     ge1       nb1       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg1p2     ge1       nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg2n0     ge2_n0    nb1       vss       vss   sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg2n1     ge2       nb2       ge2_n0    vss   sky130_fd_pr__nfet_01v8      w=1.0   l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg2p0     ge2       nb1       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg2p1     ge2       nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
* ge3 = not(nb2 and (nb1 or nb0))
XMg3n0     ge3       nb2       ge3_n     vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-down stack
XMg3n1     ge3_n     nb1       vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-down stack
XMg3n2     ge3_n     nb0       vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-down stack
XMg3p0     ge3       nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-up
XMg3p1     ge3       nb1       ge3_p     vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ oai pull-up stack
XMg3p2     ge3_p     nb0       vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ oai pull-up stack
* ge5 = not(nb2 or (nb1 and nb0))
XMg5p0     ge5_p     nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ aoi pull-up stack
XMg5p1     ge5       nb1       ge5_p     vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ aoi pull-up stack
XMg5p2     ge5       nb0       ge5_p     vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ aoi pull-up stack
XMg5n0     ge5       nb2       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ aoi pull-down
XMg5n1     ge5       nb1       ge5_n     vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ aoi pull-down stack
XMg5n2     ge5_n     nb0       vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ aoi pull-down stack
XMg6p0     ge6_p0    nb1       vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg6p1     ge6       nb2       ge6_p0    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg6n0     ge6       nb1       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg6n1     ge6       nb2       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg7p0     ge7_p0    nb0       vdd       vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ nor pull-up stack
XMg7p1     ge7_p1    nb1       ge7_p0    vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ nor pull-up stack
XMg7p2     ge7       nb2       ge7_p1    vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ nor pull-up stack
XMg7n0     ge7       nb0       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg7n1     ge7       nb1       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg7n2     ge7       nb2       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down

* ----------------------------------------------------------------------------
* Slew reference
* ----------------------------------------------------------------------------
* islew is copied down 70:1 into every driver. With band_fast high the large
* part of the reference diode is parked off, so every copy carries 48 times more.
* Diodes and copies share one long length so that the ratios hold over the corners.
XMbfip     nbf       band_fast vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMbfin     nbf       band_fast vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMslr      islew     islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.87  l=8     ad=0.2523  as=0.2523  pd=2.32    ps=2.32    $ reference diode, fast part, band_fast at ss inside a third of the search wait
XMslrb     islew     gpb       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=41.13 l=8     ad=11.9277 as=11.9277 pd=82.84   ps=82.84   $ reference diode, slow part, 42 um with the fast part
XMslrs     gpb       band_fast islew     vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ joins the slow part
XMslro     gpb       nbf       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ parks the slow part
XMslm      vsn       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=42    l=8     ad=12.18   as=12.18   pd=84.58   ps=84.58   $ copies islew into the N reference
XMsln      vsn       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=42    l=8     ad=12.18   as=12.18   pd=84.58   ps=84.58   $ N reference diode, 70 units of the driver sink

* ----------------------------------------------------------------------------
* Slewed switch drivers
* ----------------------------------------------------------------------------
* Each unit gate is charged and discharged by islew / 70 into its own MIM
* capacitor, so it crosses the switch threshold over several microseconds.
* The switches are long to keep their off-state leakage far below that
* current at 125 C. The capacitors taper from unit 1 to unit 7, because a
* unit that steps a faster band needs its switch further on before the
* frequency moves, and equal capacitors would slow the upper steps.
XMs1ps     sp1       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs1p      sw1       ge1       sp1       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs1n      sw1       ge1       sn1       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs1ns     sn1       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs1       sw1       vss       sky130_fd_pr__cap_mim_m3_1 w=23.24 l=23.24   $ slew capacitor, 1.08 pF
XMs2ps     sp2       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs2p      sw2       ge2       sp2       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs2n      sw2       ge2       sn2       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs2ns     sn2       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs2       sw2       vss       sky130_fd_pr__cap_mim_m3_1 w=22.23 l=22.23   $ slew capacitor, 0.99 pF
XMs3ps     sp3       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs3p      sw3       ge3       sp3       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs3n      sw3       ge3       sn3       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs3ns     sn3       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs3       sw3       vss       sky130_fd_pr__cap_mim_m3_1 w=21.27 l=21.27   $ slew capacitor, 0.90 pF
XMs4ps     sp4       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs4p      sw4       ge4       sp4       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs4n      sw4       ge4       sn4       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs4ns     sn4       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs4       sw4       vss       sky130_fd_pr__cap_mim_m3_1 w=20.35 l=20.35   $ slew capacitor, 0.83 pF
XMs5ps     sp5       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs5p      sw5       ge5       sp5       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs5n      sw5       ge5       sn5       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs5ns     sn5       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs5       sw5       vss       sky130_fd_pr__cap_mim_m3_1 w=19.47 l=19.47   $ slew capacitor, 0.76 pF
XMs6ps     sp6       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs6p      sw6       ge6       sp6       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs6n      sw6       ge6       sn6       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs6ns     sn6       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs6       sw6       vss       sky130_fd_pr__cap_mim_m3_1 w=18.63 l=18.63   $ slew capacitor, 0.69 pF
XMs7ps     sp7       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved source, islew / 70
XMs7p      sw7       ge7       sp7       vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs7n      sw7       ge7       sn7       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ driver switch, long for leakage
XMs7ns     sn7       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.6   l=8     ad=0.174   as=0.174   pd=1.78    ps=1.78    $ starved sink, islew / 70
XCs7       sw7       vss       sky130_fd_pr__cap_mim_m3_1 w=17.82 l=17.82   $ slew capacitor, 0.64 pF

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------
* Unit k is switched in while band < k. Units are sized for equal steps of
* about 17%, with 0.08 um of switch a femtofarad to keep the open units light.
* Each switch is one device of four fingers, because a single finger of the
* full width falls in a model bin whose drain noise reads NaN with the switch on.
XCb11p     r1p       x11p      sky130_fd_pr__cap_mim_m3_1 w=11.16 l=11.16   $ unit 1
XMb11p     x11p      sw1       vss       vss   sky130_fd_pr__nfet_01v8        w=23.28 l=0.15  nf=4  ad=3.3756  as=5.0634  pd=24.44   ps=36.66   $ unit switch, on-resistance well under 1/(w C)
XCb11n     r1n       x11n      sky130_fd_pr__cap_mim_m3_1 w=11.16 l=11.16   $ unit 1
XMb11n     x11n      sw1       vss       vss   sky130_fd_pr__nfet_01v8        w=23.28 l=0.15  nf=4  ad=3.3756  as=5.0634  pd=24.44   ps=36.66   $ unit switch, on-resistance well under 1/(w C)
XCb12p     r2p       x12p      sky130_fd_pr__cap_mim_m3_1 w=11.16 l=11.16   $ unit 1
XMb12p     x12p      sw1       vss       vss   sky130_fd_pr__nfet_01v8        w=23.28 l=0.15  nf=4  ad=3.3756  as=5.0634  pd=24.44   ps=36.66   $ unit switch, on-resistance well under 1/(w C)
XCb12n     r2n       x12n      sky130_fd_pr__cap_mim_m3_1 w=11.16 l=11.16   $ unit 1
XMb12n     x12n      sw1       vss       vss   sky130_fd_pr__nfet_01v8        w=23.28 l=0.15  nf=4  ad=3.3756  as=5.0634  pd=24.44   ps=36.66   $ unit switch, on-resistance well under 1/(w C)
XCb13p     r3p       x13p      sky130_fd_pr__cap_mim_m3_1 w=11.16 l=11.16   $ unit 1
XMb13p     x13p      sw1       vss       vss   sky130_fd_pr__nfet_01v8        w=23.28 l=0.15  nf=4  ad=3.3756  as=5.0634  pd=24.44   ps=36.66   $ unit switch, on-resistance well under 1/(w C)
XCb13n     r3n       x13n      sky130_fd_pr__cap_mim_m3_1 w=11.16 l=11.16   $ unit 1
XMb13n     x13n      sw1       vss       vss   sky130_fd_pr__nfet_01v8        w=23.28 l=0.15  nf=4  ad=3.3756  as=5.0634  pd=24.44   ps=36.66   $ unit switch, on-resistance well under 1/(w C)
XCb21p     r1p       x21p      sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48   $ unit 2
XMb21p     x21p      sw2       vss       vss   sky130_fd_pr__nfet_01v8        w=20.64 l=0.15  nf=4  ad=2.9928  as=4.4892  pd=21.8    ps=32.7    $ unit switch, on-resistance well under 1/(w C)
XCb21n     r1n       x21n      sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48   $ unit 2
XMb21n     x21n      sw2       vss       vss   sky130_fd_pr__nfet_01v8        w=20.64 l=0.15  nf=4  ad=2.9928  as=4.4892  pd=21.8    ps=32.7    $ unit switch, on-resistance well under 1/(w C)
XCb22p     r2p       x22p      sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48   $ unit 2
XMb22p     x22p      sw2       vss       vss   sky130_fd_pr__nfet_01v8        w=20.64 l=0.15  nf=4  ad=2.9928  as=4.4892  pd=21.8    ps=32.7    $ unit switch, on-resistance well under 1/(w C)
XCb22n     r2n       x22n      sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48   $ unit 2
XMb22n     x22n      sw2       vss       vss   sky130_fd_pr__nfet_01v8        w=20.64 l=0.15  nf=4  ad=2.9928  as=4.4892  pd=21.8    ps=32.7    $ unit switch, on-resistance well under 1/(w C)
XCb23p     r3p       x23p      sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48   $ unit 2
XMb23p     x23p      sw2       vss       vss   sky130_fd_pr__nfet_01v8        w=20.64 l=0.15  nf=4  ad=2.9928  as=4.4892  pd=21.8    ps=32.7    $ unit switch, on-resistance well under 1/(w C)
XCb23n     r3n       x23n      sky130_fd_pr__cap_mim_m3_1 w=10.48 l=10.48   $ unit 2
XMb23n     x23n      sw2       vss       vss   sky130_fd_pr__nfet_01v8        w=20.64 l=0.15  nf=4  ad=2.9928  as=4.4892  pd=21.8    ps=32.7    $ unit switch, on-resistance well under 1/(w C)
XCb31p     r1p       x31p      sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ unit 3
XMb31p     x31p      sw3       vss       vss   sky130_fd_pr__nfet_01v8        w=18.32 l=0.15  nf=4  ad=2.6564  as=3.9846  pd=19.48   ps=29.22   $ unit switch, on-resistance well under 1/(w C)
XCb31n     r1n       x31n      sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ unit 3
XMb31n     x31n      sw3       vss       vss   sky130_fd_pr__nfet_01v8        w=18.32 l=0.15  nf=4  ad=2.6564  as=3.9846  pd=19.48   ps=29.22   $ unit switch, on-resistance well under 1/(w C)
XCb32p     r2p       x32p      sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ unit 3
XMb32p     x32p      sw3       vss       vss   sky130_fd_pr__nfet_01v8        w=18.32 l=0.15  nf=4  ad=2.6564  as=3.9846  pd=19.48   ps=29.22   $ unit switch, on-resistance well under 1/(w C)
XCb32n     r2n       x32n      sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ unit 3
XMb32n     x32n      sw3       vss       vss   sky130_fd_pr__nfet_01v8        w=18.32 l=0.15  nf=4  ad=2.6564  as=3.9846  pd=19.48   ps=29.22   $ unit switch, on-resistance well under 1/(w C)
XCb33p     r3p       x33p      sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ unit 3
XMb33p     x33p      sw3       vss       vss   sky130_fd_pr__nfet_01v8        w=18.32 l=0.15  nf=4  ad=2.6564  as=3.9846  pd=19.48   ps=29.22   $ unit switch, on-resistance well under 1/(w C)
XCb33n     r3n       x33n      sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ unit 3
XMb33n     x33n      sw3       vss       vss   sky130_fd_pr__nfet_01v8        w=18.32 l=0.15  nf=4  ad=2.6564  as=3.9846  pd=19.48   ps=29.22   $ unit switch, on-resistance well under 1/(w C)
XCb41p     r1p       x41p      sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14   $ unit 4
XMb41p     x41p      sw4       vss       vss   sky130_fd_pr__nfet_01v8        w=16.16 l=0.15  nf=4  ad=2.3432  as=3.5148  pd=17.32   ps=25.98   $ unit switch, on-resistance well under 1/(w C)
XCb41n     r1n       x41n      sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14   $ unit 4
XMb41n     x41n      sw4       vss       vss   sky130_fd_pr__nfet_01v8        w=16.16 l=0.15  nf=4  ad=2.3432  as=3.5148  pd=17.32   ps=25.98   $ unit switch, on-resistance well under 1/(w C)
XCb42p     r2p       x42p      sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14   $ unit 4
XMb42p     x42p      sw4       vss       vss   sky130_fd_pr__nfet_01v8        w=16.16 l=0.15  nf=4  ad=2.3432  as=3.5148  pd=17.32   ps=25.98   $ unit switch, on-resistance well under 1/(w C)
XCb42n     r2n       x42n      sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14   $ unit 4
XMb42n     x42n      sw4       vss       vss   sky130_fd_pr__nfet_01v8        w=16.16 l=0.15  nf=4  ad=2.3432  as=3.5148  pd=17.32   ps=25.98   $ unit switch, on-resistance well under 1/(w C)
XCb43p     r3p       x43p      sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14   $ unit 4
XMb43p     x43p      sw4       vss       vss   sky130_fd_pr__nfet_01v8        w=16.16 l=0.15  nf=4  ad=2.3432  as=3.5148  pd=17.32   ps=25.98   $ unit switch, on-resistance well under 1/(w C)
XCb43n     r3n       x43n      sky130_fd_pr__cap_mim_m3_1 w=9.14 l=9.14   $ unit 4
XMb43n     x43n      sw4       vss       vss   sky130_fd_pr__nfet_01v8        w=16.16 l=0.15  nf=4  ad=2.3432  as=3.5148  pd=17.32   ps=25.98   $ unit switch, on-resistance well under 1/(w C)
XCb51p     r1p       x51p      sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52   $ unit 5
XMb51p     x51p      sw5       vss       vss   sky130_fd_pr__nfet_01v8        w=14.24 l=0.15  nf=4  ad=2.0648  as=3.0972  pd=15.4    ps=23.1    $ unit switch, on-resistance well under 1/(w C)
XCb51n     r1n       x51n      sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52   $ unit 5
XMb51n     x51n      sw5       vss       vss   sky130_fd_pr__nfet_01v8        w=14.24 l=0.15  nf=4  ad=2.0648  as=3.0972  pd=15.4    ps=23.1    $ unit switch, on-resistance well under 1/(w C)
XCb52p     r2p       x52p      sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52   $ unit 5
XMb52p     x52p      sw5       vss       vss   sky130_fd_pr__nfet_01v8        w=14.24 l=0.15  nf=4  ad=2.0648  as=3.0972  pd=15.4    ps=23.1    $ unit switch, on-resistance well under 1/(w C)
XCb52n     r2n       x52n      sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52   $ unit 5
XMb52n     x52n      sw5       vss       vss   sky130_fd_pr__nfet_01v8        w=14.24 l=0.15  nf=4  ad=2.0648  as=3.0972  pd=15.4    ps=23.1    $ unit switch, on-resistance well under 1/(w C)
XCb53p     r3p       x53p      sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52   $ unit 5
XMb53p     x53p      sw5       vss       vss   sky130_fd_pr__nfet_01v8        w=14.24 l=0.15  nf=4  ad=2.0648  as=3.0972  pd=15.4    ps=23.1    $ unit switch, on-resistance well under 1/(w C)
XCb53n     r3n       x53n      sky130_fd_pr__cap_mim_m3_1 w=8.52 l=8.52   $ unit 5
XMb53n     x53n      sw5       vss       vss   sky130_fd_pr__nfet_01v8        w=14.24 l=0.15  nf=4  ad=2.0648  as=3.0972  pd=15.4    ps=23.1    $ unit switch, on-resistance well under 1/(w C)
XCb61p     r1p       x61p      sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94   $ unit 6
XMb61p     x61p      sw6       vss       vss   sky130_fd_pr__nfet_01v8        w=12.48 l=0.15  nf=4  ad=1.8096  as=2.7144  pd=13.64   ps=20.46   $ unit switch, on-resistance well under 1/(w C)
XCb61n     r1n       x61n      sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94   $ unit 6
XMb61n     x61n      sw6       vss       vss   sky130_fd_pr__nfet_01v8        w=12.48 l=0.15  nf=4  ad=1.8096  as=2.7144  pd=13.64   ps=20.46   $ unit switch, on-resistance well under 1/(w C)
XCb62p     r2p       x62p      sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94   $ unit 6
XMb62p     x62p      sw6       vss       vss   sky130_fd_pr__nfet_01v8        w=12.48 l=0.15  nf=4  ad=1.8096  as=2.7144  pd=13.64   ps=20.46   $ unit switch, on-resistance well under 1/(w C)
XCb62n     r2n       x62n      sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94   $ unit 6
XMb62n     x62n      sw6       vss       vss   sky130_fd_pr__nfet_01v8        w=12.48 l=0.15  nf=4  ad=1.8096  as=2.7144  pd=13.64   ps=20.46   $ unit switch, on-resistance well under 1/(w C)
XCb63p     r3p       x63p      sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94   $ unit 6
XMb63p     x63p      sw6       vss       vss   sky130_fd_pr__nfet_01v8        w=12.48 l=0.15  nf=4  ad=1.8096  as=2.7144  pd=13.64   ps=20.46   $ unit switch, on-resistance well under 1/(w C)
XCb63n     r3n       x63n      sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94   $ unit 6
XMb63n     x63n      sw6       vss       vss   sky130_fd_pr__nfet_01v8        w=12.48 l=0.15  nf=4  ad=1.8096  as=2.7144  pd=13.64   ps=20.46   $ unit switch, on-resistance well under 1/(w C)
XCb71p     r1p       x71p      sky130_fd_pr__cap_mim_m3_1 w=7.36 l=7.36   $ unit 7
XMb71p     x71p      sw7       vss       vss   sky130_fd_pr__nfet_01v8        w=10.88 l=0.15  nf=4  ad=1.5776  as=2.3664  pd=12.04   ps=18.06   $ unit switch, on-resistance well under 1/(w C)
XCb71n     r1n       x71n      sky130_fd_pr__cap_mim_m3_1 w=7.36 l=7.36   $ unit 7
XMb71n     x71n      sw7       vss       vss   sky130_fd_pr__nfet_01v8        w=10.88 l=0.15  nf=4  ad=1.5776  as=2.3664  pd=12.04   ps=18.06   $ unit switch, on-resistance well under 1/(w C)
XCb72p     r2p       x72p      sky130_fd_pr__cap_mim_m3_1 w=7.36 l=7.36   $ unit 7
XMb72p     x72p      sw7       vss       vss   sky130_fd_pr__nfet_01v8        w=10.88 l=0.15  nf=4  ad=1.5776  as=2.3664  pd=12.04   ps=18.06   $ unit switch, on-resistance well under 1/(w C)
XCb72n     r2n       x72n      sky130_fd_pr__cap_mim_m3_1 w=7.36 l=7.36   $ unit 7
XMb72n     x72n      sw7       vss       vss   sky130_fd_pr__nfet_01v8        w=10.88 l=0.15  nf=4  ad=1.5776  as=2.3664  pd=12.04   ps=18.06   $ unit switch, on-resistance well under 1/(w C)
XCb73p     r3p       x73p      sky130_fd_pr__cap_mim_m3_1 w=7.36 l=7.36   $ unit 7
XMb73p     x73p      sw7       vss       vss   sky130_fd_pr__nfet_01v8        w=10.88 l=0.15  nf=4  ad=1.5776  as=2.3664  pd=12.04   ps=18.06   $ unit switch, on-resistance well under 1/(w C)
XCb73n     r3n       x73n      sky130_fd_pr__cap_mim_m3_1 w=7.36 l=7.36   $ unit 7
XMb73n     x73n      sw7       vss       vss   sky130_fd_pr__nfet_01v8        w=10.88 l=0.15  nf=4  ad=1.5776  as=2.3664  pd=12.04   ps=18.06   $ unit switch, on-resistance well under 1/(w C)
* The fixed capacitors give back the ring nodes' wire estimates and the 1 fF
* of each open unit's node, so that the top band stays where it was without
* them. Those of r3p and r3n are smaller, because their return route is
* 80 um longer.
XCf1p      r1p       vss       sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31   $ fixed load, top band, less the node's wire
XCf1n      r1n       vss       sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31   $ fixed load, top band, less the node's wire
XCf2p      r2p       vss       sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31   $ fixed load, top band, less the node's wire
XCf2n      r2n       vss       sky130_fd_pr__cap_mim_m3_1 w=8.31 l=8.31   $ fixed load, top band, less the node's wire
XCf3p      r3p       vss       sky130_fd_pr__cap_mim_m3_1 w=7.82 l=7.82   $ fixed load, top band, less the longer return route
XCf3n      r3n       vss       sky130_fd_pr__cap_mim_m3_1 w=7.82 l=7.82   $ fixed load, top band, less the longer return route

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMod_p     bo1       r3p       btail     vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ buffer pair
XMod_n     bo        r3n       btail     vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ buffer pair
XMoml      bo1       bo1       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ mirror load diode
XMomo      bo        bo1       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ mirror load
XMobt      btail     vbn       vss       vss   sky130_fd_pr__nfet_01v8        w=16    l=0.5   ad=4.64    as=4.64    pd=32.58   ps=32.58   $ buffer tail, 1.0 x the reference
XMob1p     bi1       bo        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ first inverter
XMob1n     bi1       bo        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ first inverter
XMna_p0    bi2       bi1       vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMna_p1    bi2       en        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMna_n0    bi2       bi1       na        vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMna_n1    na        en        vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMob3p     clk       bi2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ drives the divider clock and wire
XMob3n     clk       bi2       vss       vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58    ps=3.58    $ drives the divider clock and wire

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* Route lengths of the floorplan sketch at 0.2 fF/um. ibias, islew and clk
* carry their part inside the oscillator only.
* Ring and unit nodes
cw_r1p     r1p       vss 30f
cw_r1n     r1n       vss 30f
cw_r2p     r2p       vss 30f
cw_r2n     r2n       vss 30f
cw_r3p     r3p       vss 46f
cw_r3n     r3n       vss 46f
cw_x11p    x11p      vss 1f
cw_x11n    x11n      vss 1f
cw_x12p    x12p      vss 1f
cw_x12n    x12n      vss 1f
cw_x13p    x13p      vss 1f
cw_x13n    x13n      vss 1f
cw_x21p    x21p      vss 1f
cw_x21n    x21n      vss 1f
cw_x22p    x22p      vss 1f
cw_x22n    x22n      vss 1f
cw_x23p    x23p      vss 1f
cw_x23n    x23n      vss 1f
cw_x31p    x31p      vss 1f
cw_x31n    x31n      vss 1f
cw_x32p    x32p      vss 1f
cw_x32n    x32n      vss 1f
cw_x33p    x33p      vss 1f
cw_x33n    x33n      vss 1f
cw_x41p    x41p      vss 1f
cw_x41n    x41n      vss 1f
cw_x42p    x42p      vss 1f
cw_x42n    x42n      vss 1f
cw_x43p    x43p      vss 1f
cw_x43n    x43n      vss 1f
cw_x51p    x51p      vss 1f
cw_x51n    x51n      vss 1f
cw_x52p    x52p      vss 1f
cw_x52n    x52n      vss 1f
cw_x53p    x53p      vss 1f
cw_x53n    x53n      vss 1f
cw_x61p    x61p      vss 1f
cw_x61n    x61n      vss 1f
cw_x62p    x62p      vss 1f
cw_x62n    x62n      vss 1f
cw_x63p    x63p      vss 1f
cw_x63n    x63n      vss 1f
cw_x71p    x71p      vss 1f
cw_x71n    x71n      vss 1f
cw_x72p    x72p      vss 1f
cw_x72n    x72n      vss 1f
cw_x73p    x73p      vss 1f
cw_x73n    x73n      vss 1f
* Tails and tail reference
cw_tail1   tail1     vss 4f
cw_tail2   tail2     vss 4f
cw_tail3   tail3     vss 4f
cw_vbn     vbn       vss 48f
cw_vbr1    vbr1      vss 2f
cw_vbr2    vbr2      vss 2f
cw_vbr3    vbr3      vss 2f
* Unit switch drivers
cw_sw1     sw1       vss 45f
cw_sw2     sw2       vss 45f
cw_sw3     sw3       vss 45f
cw_sw4     sw4       vss 45f
cw_sw5     sw5       vss 45f
cw_sw6     sw6       vss 45f
cw_sw7     sw7       vss 45f
cw_ge1     ge1       vss 3f
cw_ge2     ge2       vss 3f
cw_ge3     ge3       vss 3f
cw_ge4     ge4       vss 3f
cw_ge5     ge5       vss 3f
cw_ge6     ge6       vss 3f
cw_ge7     ge7       vss 3f
cw_islew   islew     vss 16f
cw_vsn     vsn       vss 12f
* Bias and standby
cw_ibias   ibias     vss 8f
cw_ibf     ibf       vss 12f
cw_nbd     nbd       vss 3f
cw_enb     enb       vss 16f
* V-to-I
cw_vg      vg        vss 10f
cw_vs      vs        vss 8f
cw_amn     amn       vss 4f
cw_apd     apd       vss 3f
cw_bpd     bpd       vss 3f
cw_ntl     ntl       vss 2f
cw_ptl     ptl       vss 2f
* Output buffer
cw_bo      bo        vss 2f
cw_bo1     bo1       vss 2f
cw_bi1     bi1       vss 2f
cw_bi2     bi2       vss 2f
cw_clk     clk       vss 4f

.ends vco

