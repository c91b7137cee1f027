* ----------------------------------------------------------------------------
* vco.spice    three-stage differential ring with band capacitors
* ----------------------------------------------------------------------------

.subckt vco vctrl band0 band1 band2 band_fast en ibias islew clk vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
XMeninp    enb       en        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMeninn    enb       en        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
* With en low the bias diode is pulled to vdd and the tail reference to vss,
* so every tail and mirror is off and the ring nodes rest at vdd.
XMoffp     ibias     en        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ off switch, carries the sunk ibias only
XMoffn     vbn       enb       vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ off switch for the tail reference
XMoffs     vls       en        vdd       vdd   sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ parks the level shifter high

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMrecv     ibias     ibias     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2.0   l=1     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ receives 20 uA, long for flicker
XMfix      vbn       ibias     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=1     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ fixed tail part, 2.00 x ibias
XMsfb      vls       ibias     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ level shifter bias, a few uA

* ----------------------------------------------------------------------------
* V-to-I
* ----------------------------------------------------------------------------
* vctrl sits too close to the NMOS threshold at VL (ss, -40 C), so it is first
* shifted up by a PMOS follower in weak inversion. Its body is tied to its
* source to keep the follower gain near one.
XMsf       vss       vctrl     vls       vls   sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ level shifter, weak inversion, only gate on vctrl
XMvi       vvi       vls       vsi       vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5   ad=2.9     as=2.9     pd=20.58   ps=20.58   $ V-to-I input, wide for low overdrive
XRvi       vsi       vss       vss       sky130_fd_pr__res_high_po  w=1 l=62   $ degeneration, sets Kvco
XMvid      vvi       vvi       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     ad=2.32    as=2.32    pd=16.58   ps=16.58   $ V-to-I load diode, wide for headroom at VH
XMvim      vbn       vvi       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=16    l=1     ad=4.64    as=4.64    pd=32.58   ps=32.58   $ copies the V-to-I current 2:1

* ----------------------------------------------------------------------------
* Tail reference
* ----------------------------------------------------------------------------
XMref      vbn       vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=12    l=1     ad=3.48    as=3.48    pd=24.58   ps=24.58   $ tail reference diode, long for flicker
XMt1a      tail1     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt1b      tail1     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt1c      tail1     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt1d      tail1     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt1e      tail1     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt2a      tail2     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt2b      tail2     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt2c      tail2     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt2d      tail2     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt2e      tail2     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt3a      tail3     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt3b      tail3     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt3c      tail3     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt3d      tail3     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference
XMt3e      tail3     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ tail unit, 5 make 2.5 x the reference

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
XMd1p      r1n       r3n       tail1     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, speed
XMd1n      r1p       r3p       tail1     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, speed
XMl1p      r1p       r1p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode load, sets the swing
XMl1n      r1n       r1n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode load, sets the swing
XMx1p      r1p       r1n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ cross-coupled, below the diode to avoid latch
XMx1n      r1n       r1p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ cross-coupled, below the diode to avoid latch
XMd2p      r2n       r1p       tail2     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, speed
XMd2n      r2p       r1n       tail2     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, speed
XMl2p      r2p       r2p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode load, sets the swing
XMl2n      r2n       r2n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode load, sets the swing
XMx2p      r2p       r2n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ cross-coupled, below the diode to avoid latch
XMx2n      r2n       r2p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ cross-coupled, below the diode to avoid latch
XMd3p      r3n       r2p       tail3     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, speed
XMd3n      r3p       r2n       tail3     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ input pair, speed
XMl3p      r3p       r3p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode load, sets the swing
XMl3n      r3n       r3n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35  ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode load, sets the swing
XMx3p      r3p       r3n       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ cross-coupled, below the diode to avoid latch
XMx3n      r3n       r3p       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=5     l=0.35  ad=1.45    as=1.45    pd=10.58   ps=10.58   $ cross-coupled, below the diode to avoid latch

* ----------------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------------
* Thermometer code ge<k> = (band >= k). A high code switches units out.
XMbi0p     nb0       band0     vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbi0n     nb0       band0     vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbb0p     b0        nb0       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbb0n     b0        nb0       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbi1p     nb1       band1     vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbi1n     nb1       band1     vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbb1p     b1        nb1       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbb1n     b1        nb1       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbi2p     nb2       band2     vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbi2n     nb2       band2     vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMbb2p     b2        nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ pin buffer
XMbb2n     b2        nb2       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ pin buffer
XMg1p0     nge1_p0   b0        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg1p1     nge1_p1   b1        nge1_p0   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg1p2     nge1      b2        nge1_p1   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg1n0     nge1      b0        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg1n1     nge1      b1        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg1n2     nge1      b2        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg2p0     nge2_p0   b1        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg2p1     nge2      b2        nge2_p0   vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ nor pull-up stack
XMg2n0     nge2      b1        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg2n1     nge2      b2        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ nor pull-down
XMg3p0     nge3_p    b2        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ aoi pull-up
XMg3p1     nge3      b1        nge3_p    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ aoi pull-up
XMg3p2     nge3      b0        nge3_p    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ aoi pull-up
XMg3n0     nge3      b2        vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ aoi pull-down
XMg3n1     nge3      b1        nge3_n    vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ aoi pull-down stack
XMg3n2     nge3_n    b0        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ aoi pull-down stack
* nge4 is nb2
XMg5n0     nge5      b2        nge5_n    vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-down stack
XMg5n1     nge5_n    b1        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-down stack
XMg5n2     nge5_n    b0        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-down stack
XMg5p0     nge5      b2        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ oai pull-up
XMg5p1     nge5      b1        nge5_p    vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ oai pull-up stack
XMg5p2     nge5_p    b0        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ oai pull-up stack
XMg6n0     nge6_n0   b2        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg6n1     nge6      b1        nge6_n0   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg6p0     nge6      b2        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg6p1     nge6      b1        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg7n0     nge7_n0   b2        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg7n1     nge7_n1   b1        nge7_n0   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg7n2     nge7      b0        nge7_n1   vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-down stack
XMg7p0     nge7      b2        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg7p1     nge7      b1        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMg7p2     nge7      b0        vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ nand pull-up
XMgi1p     ge1       nge1      vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi1n     ge1       nge1      vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMgi2p     ge2       nge2      vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi2n     ge2       nge2      vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMgi3p     ge3       nge3      vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi3n     ge3       nge3      vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMgi4p     ge4       nb2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi4n     ge4       nb2       vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMgi5p     ge5       nge5      vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi5n     ge5       nge5      vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMgi6p     ge6       nge6      vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi6n     ge6       nge6      vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter
XMgi7p     ge7       nge7      vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMgi7n     ge7       nge7      vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter

* ----------------------------------------------------------------------------
* Slew reference
* ----------------------------------------------------------------------------
* islew is copied down 100:1 into every driver. Diode and copies share one
* long length so that the ratio holds over the corners.
XMslr      islew     islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=42    l=8     ad=12.18   as=12.18   pd=84.58   ps=84.58   $ receives 1 uA, 100 units of the driver source
XMslm      vsn       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=42    l=8     ad=12.18   as=12.18   pd=84.58   ps=84.58   $ 1 uA into the NMOS reference
XMsln      vsn       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=42    l=8     ad=12.18   as=12.18   pd=84.58   ps=84.58   $ NMOS reference, 100 units of the driver sink
XMbfi_p    nbf       band_fast vdd       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ logic inverter
XMbfi_n    nbf       band_fast vss       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ logic inverter

* ----------------------------------------------------------------------------
* Slewed switch drivers
* ----------------------------------------------------------------------------
* Each unit gate is charged and discharged by about 10 nA into its own MIM
* capacitor, so it crosses the switch threshold over several microseconds.
* band_fast adds a parallel source and sink about 16 times larger.
XMs1ps     sp1       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs1fs     fp1       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs1fe     sp1       nbf       fp1       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs1p      sw1       ge1       sp1       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs1n      sw1       ge1       sn1       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs1ns     sn1       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs1fn     fn1       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs1ge     sn1       band_fast fn1       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs1       sw1       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor
XMs2ps     sp2       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs2fs     fp2       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs2fe     sp2       nbf       fp2       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs2p      sw2       ge2       sp2       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs2n      sw2       ge2       sn2       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs2ns     sn2       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs2fn     fn2       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs2ge     sn2       band_fast fn2       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs2       sw2       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor
XMs3ps     sp3       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs3fs     fp3       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs3fe     sp3       nbf       fp3       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs3p      sw3       ge3       sp3       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs3n      sw3       ge3       sn3       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs3ns     sn3       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs3fn     fn3       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs3ge     sn3       band_fast fn3       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs3       sw3       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor
XMs4ps     sp4       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs4fs     fp4       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs4fe     sp4       nbf       fp4       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs4p      sw4       ge4       sp4       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs4n      sw4       ge4       sn4       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs4ns     sn4       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs4fn     fn4       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs4ge     sn4       band_fast fn4       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs4       sw4       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor
XMs5ps     sp5       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs5fs     fp5       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs5fe     sp5       nbf       fp5       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs5p      sw5       ge5       sp5       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs5n      sw5       ge5       sn5       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs5ns     sn5       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs5fn     fn5       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs5ge     sn5       band_fast fn5       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs5       sw5       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor
XMs6ps     sp6       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs6fs     fp6       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs6fe     sp6       nbf       fp6       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs6p      sw6       ge6       sp6       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs6n      sw6       ge6       sn6       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs6ns     sn6       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs6fn     fn6       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs6ge     sn6       band_fast fn6       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs6       sw6       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor
XMs7ps     sp7       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved source, islew / 100
XMs7fs     fp7       islew     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast source, 16 x
XMs7fe     sp7       nbf       fp7       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ fast enable
XMs7p      sw7       ge7       sp7       vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ driver switch
XMs7n      sw7       ge7       sn7       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ driver switch
XMs7ns     sn7       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42    ps=1.42    $ starved sink, islew / 100
XMs7fn     fn7       vsn       vss       vss   sky130_fd_pr__nfet_01v8      w=6.7   l=8     ad=1.943   as=1.943   pd=13.98   ps=13.98   $ fast sink, 16 x
XMs7ge     sn7       band_fast fn7       vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58    ps=1.58    $ fast enable
XCs7       sw7       vss       sky130_fd_pr__cap_mim_m3_1 w=17.32 l=17.32   $ slew capacitor

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------
* Unit k is switched in while band < k. Its size is set for equal 11% steps.
XCb11p     r1p       x11p      sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72   $ unit 1
XMb11p     x11p      sw1       vss       vss   sky130_fd_pr__nfet_01v8      w=3.7   l=0.15  ad=1.073   as=1.073   pd=7.98    ps=7.98    $ unit switch, on-resistance well under 1/(w C)
XCb11n     r1n       x11n      sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72   $ unit 1
XMb11n     x11n      sw1       vss       vss   sky130_fd_pr__nfet_01v8      w=3.7   l=0.15  ad=1.073   as=1.073   pd=7.98    ps=7.98    $ unit switch, on-resistance well under 1/(w C)
XCb12p     r2p       x12p      sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72   $ unit 1
XMb12p     x12p      sw1       vss       vss   sky130_fd_pr__nfet_01v8      w=3.7   l=0.15  ad=1.073   as=1.073   pd=7.98    ps=7.98    $ unit switch, on-resistance well under 1/(w C)
XCb12n     r2n       x12n      sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72   $ unit 1
XMb12n     x12n      sw1       vss       vss   sky130_fd_pr__nfet_01v8      w=3.7   l=0.15  ad=1.073   as=1.073   pd=7.98    ps=7.98    $ unit switch, on-resistance well under 1/(w C)
XCb13p     r3p       x13p      sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72   $ unit 1
XMb13p     x13p      sw1       vss       vss   sky130_fd_pr__nfet_01v8      w=3.7   l=0.15  ad=1.073   as=1.073   pd=7.98    ps=7.98    $ unit switch, on-resistance well under 1/(w C)
XCb13n     r3n       x13n      sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72   $ unit 1
XMb13n     x13n      sw1       vss       vss   sky130_fd_pr__nfet_01v8      w=3.7   l=0.15  ad=1.073   as=1.073   pd=7.98    ps=7.98    $ unit switch, on-resistance well under 1/(w C)
XCb21p     r1p       x21p      sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58   $ unit 2
XMb21p     x21p      sw2       vss       vss   sky130_fd_pr__nfet_01v8      w=3.33  l=0.15  ad=0.9657  as=0.9657  pd=7.24    ps=7.24    $ unit switch, on-resistance well under 1/(w C)
XCb21n     r1n       x21n      sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58   $ unit 2
XMb21n     x21n      sw2       vss       vss   sky130_fd_pr__nfet_01v8      w=3.33  l=0.15  ad=0.9657  as=0.9657  pd=7.24    ps=7.24    $ unit switch, on-resistance well under 1/(w C)
XCb22p     r2p       x22p      sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58   $ unit 2
XMb22p     x22p      sw2       vss       vss   sky130_fd_pr__nfet_01v8      w=3.33  l=0.15  ad=0.9657  as=0.9657  pd=7.24    ps=7.24    $ unit switch, on-resistance well under 1/(w C)
XCb22n     r2n       x22n      sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58   $ unit 2
XMb22n     x22n      sw2       vss       vss   sky130_fd_pr__nfet_01v8      w=3.33  l=0.15  ad=0.9657  as=0.9657  pd=7.24    ps=7.24    $ unit switch, on-resistance well under 1/(w C)
XCb23p     r3p       x23p      sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58   $ unit 2
XMb23p     x23p      sw2       vss       vss   sky130_fd_pr__nfet_01v8      w=3.33  l=0.15  ad=0.9657  as=0.9657  pd=7.24    ps=7.24    $ unit switch, on-resistance well under 1/(w C)
XCb23n     r3n       x23n      sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58   $ unit 2
XMb23n     x23n      sw2       vss       vss   sky130_fd_pr__nfet_01v8      w=3.33  l=0.15  ad=0.9657  as=0.9657  pd=7.24    ps=7.24    $ unit switch, on-resistance well under 1/(w C)
XCb31p     r1p       x31p      sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45   $ unit 3
XMb31p     x31p      sw3       vss       vss   sky130_fd_pr__nfet_01v8      w=3.0   l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ unit switch, on-resistance well under 1/(w C)
XCb31n     r1n       x31n      sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45   $ unit 3
XMb31n     x31n      sw3       vss       vss   sky130_fd_pr__nfet_01v8      w=3.0   l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ unit switch, on-resistance well under 1/(w C)
XCb32p     r2p       x32p      sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45   $ unit 3
XMb32p     x32p      sw3       vss       vss   sky130_fd_pr__nfet_01v8      w=3.0   l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ unit switch, on-resistance well under 1/(w C)
XCb32n     r2n       x32n      sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45   $ unit 3
XMb32n     x32n      sw3       vss       vss   sky130_fd_pr__nfet_01v8      w=3.0   l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ unit switch, on-resistance well under 1/(w C)
XCb33p     r3p       x33p      sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45   $ unit 3
XMb33p     x33p      sw3       vss       vss   sky130_fd_pr__nfet_01v8      w=3.0   l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ unit switch, on-resistance well under 1/(w C)
XCb33n     r3n       x33n      sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45   $ unit 3
XMb33n     x33n      sw3       vss       vss   sky130_fd_pr__nfet_01v8      w=3.0   l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ unit switch, on-resistance well under 1/(w C)
XCb41p     r1p       x41p      sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32   $ unit 4
XMb41p     x41p      sw4       vss       vss   sky130_fd_pr__nfet_01v8      w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98    ps=5.98    $ unit switch, on-resistance well under 1/(w C)
XCb41n     r1n       x41n      sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32   $ unit 4
XMb41n     x41n      sw4       vss       vss   sky130_fd_pr__nfet_01v8      w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98    ps=5.98    $ unit switch, on-resistance well under 1/(w C)
XCb42p     r2p       x42p      sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32   $ unit 4
XMb42p     x42p      sw4       vss       vss   sky130_fd_pr__nfet_01v8      w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98    ps=5.98    $ unit switch, on-resistance well under 1/(w C)
XCb42n     r2n       x42n      sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32   $ unit 4
XMb42n     x42n      sw4       vss       vss   sky130_fd_pr__nfet_01v8      w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98    ps=5.98    $ unit switch, on-resistance well under 1/(w C)
XCb43p     r3p       x43p      sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32   $ unit 4
XMb43p     x43p      sw4       vss       vss   sky130_fd_pr__nfet_01v8      w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98    ps=5.98    $ unit switch, on-resistance well under 1/(w C)
XCb43n     r3n       x43n      sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32   $ unit 4
XMb43n     x43n      sw4       vss       vss   sky130_fd_pr__nfet_01v8      w=2.7   l=0.15  ad=0.783   as=0.783   pd=5.98    ps=5.98    $ unit switch, on-resistance well under 1/(w C)
XCb51p     r1p       x51p      sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21   $ unit 5
XMb51p     x51p      sw5       vss       vss   sky130_fd_pr__nfet_01v8      w=2.45  l=0.15  ad=0.7105  as=0.7105  pd=5.48    ps=5.48    $ unit switch, on-resistance well under 1/(w C)
XCb51n     r1n       x51n      sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21   $ unit 5
XMb51n     x51n      sw5       vss       vss   sky130_fd_pr__nfet_01v8      w=2.45  l=0.15  ad=0.7105  as=0.7105  pd=5.48    ps=5.48    $ unit switch, on-resistance well under 1/(w C)
XCb52p     r2p       x52p      sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21   $ unit 5
XMb52p     x52p      sw5       vss       vss   sky130_fd_pr__nfet_01v8      w=2.45  l=0.15  ad=0.7105  as=0.7105  pd=5.48    ps=5.48    $ unit switch, on-resistance well under 1/(w C)
XCb52n     r2n       x52n      sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21   $ unit 5
XMb52n     x52n      sw5       vss       vss   sky130_fd_pr__nfet_01v8      w=2.45  l=0.15  ad=0.7105  as=0.7105  pd=5.48    ps=5.48    $ unit switch, on-resistance well under 1/(w C)
XCb53p     r3p       x53p      sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21   $ unit 5
XMb53p     x53p      sw5       vss       vss   sky130_fd_pr__nfet_01v8      w=2.45  l=0.15  ad=0.7105  as=0.7105  pd=5.48    ps=5.48    $ unit switch, on-resistance well under 1/(w C)
XCb53n     r3n       x53n      sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21   $ unit 5
XMb53n     x53n      sw5       vss       vss   sky130_fd_pr__nfet_01v8      w=2.45  l=0.15  ad=0.7105  as=0.7105  pd=5.48    ps=5.48    $ unit switch, on-resistance well under 1/(w C)
XCb61p     r1p       x61p      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit 6
XMb61p     x61p      sw6       vss       vss   sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638   as=0.638   pd=4.98    ps=4.98    $ unit switch, on-resistance well under 1/(w C)
XCb61n     r1n       x61n      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit 6
XMb61n     x61n      sw6       vss       vss   sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638   as=0.638   pd=4.98    ps=4.98    $ unit switch, on-resistance well under 1/(w C)
XCb62p     r2p       x62p      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit 6
XMb62p     x62p      sw6       vss       vss   sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638   as=0.638   pd=4.98    ps=4.98    $ unit switch, on-resistance well under 1/(w C)
XCb62n     r2n       x62n      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit 6
XMb62n     x62n      sw6       vss       vss   sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638   as=0.638   pd=4.98    ps=4.98    $ unit switch, on-resistance well under 1/(w C)
XCb63p     r3p       x63p      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit 6
XMb63p     x63p      sw6       vss       vss   sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638   as=0.638   pd=4.98    ps=4.98    $ unit switch, on-resistance well under 1/(w C)
XCb63n     r3n       x63n      sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1   $ unit 6
XMb63n     x63n      sw6       vss       vss   sky130_fd_pr__nfet_01v8      w=2.2   l=0.15  ad=0.638   as=0.638   pd=4.98    ps=4.98    $ unit switch, on-resistance well under 1/(w C)
XCb71p     r1p       x71p      sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99   $ unit 7
XMb71p     x71p      sw7       vss       vss   sky130_fd_pr__nfet_01v8      w=1.98  l=0.15  ad=0.5742  as=0.5742  pd=4.54    ps=4.54    $ unit switch, on-resistance well under 1/(w C)
XCb71n     r1n       x71n      sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99   $ unit 7
XMb71n     x71n      sw7       vss       vss   sky130_fd_pr__nfet_01v8      w=1.98  l=0.15  ad=0.5742  as=0.5742  pd=4.54    ps=4.54    $ unit switch, on-resistance well under 1/(w C)
XCb72p     r2p       x72p      sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99   $ unit 7
XMb72p     x72p      sw7       vss       vss   sky130_fd_pr__nfet_01v8      w=1.98  l=0.15  ad=0.5742  as=0.5742  pd=4.54    ps=4.54    $ unit switch, on-resistance well under 1/(w C)
XCb72n     r2n       x72n      sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99   $ unit 7
XMb72n     x72n      sw7       vss       vss   sky130_fd_pr__nfet_01v8      w=1.98  l=0.15  ad=0.5742  as=0.5742  pd=4.54    ps=4.54    $ unit switch, on-resistance well under 1/(w C)
XCb73p     r3p       x73p      sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99   $ unit 7
XMb73p     x73p      sw7       vss       vss   sky130_fd_pr__nfet_01v8      w=1.98  l=0.15  ad=0.5742  as=0.5742  pd=4.54    ps=4.54    $ unit switch, on-resistance well under 1/(w C)
XCb73n     r3n       x73n      sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99   $ unit 7
XMb73n     x73n      sw7       vss       vss   sky130_fd_pr__nfet_01v8      w=1.98  l=0.15  ad=0.5742  as=0.5742  pd=4.54    ps=4.54    $ unit switch, on-resistance well under 1/(w C)
XCf1p      r1p       vss       sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ fixed load, top band
XCf1n      r1n       vss       sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ fixed load, top band
XCf2p      r2p       vss       sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ fixed load, top band
XCf2n      r2n       vss       sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ fixed load, top band
XCf3p      r3p       vss       sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ fixed load, top band
XCf3n      r3n       vss       sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0   $ fixed load, top band

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMod_p     bo1       r3p       btail     vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ buffer pair
XMod_n     bo        r3n       btail     vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ buffer pair
XMoml      bo1       bo1       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ mirror load diode
XMomo      bo        bo1       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ mirror load
XMobta     btail     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ buffer tail, 1.0 x the reference
XMobtb     btail     vbn       vss       vss   sky130_fd_pr__nfet_01v8      w=6     l=1     ad=1.74    as=1.74    pd=12.58   ps=12.58   $ buffer tail, 1.0 x the reference
XMob1p     bi1       bo        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ first inverter
XMob1n     bi1       bo        vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58    ps=2.58    $ first inverter
XMna_p0    bi2       bi1       vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMna_p1    bi2       en        vdd       vdd   sky130_fd_pr__pfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMna_n0    bi2       bi1       na        vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMna_n1    na        en        vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  ad=0.58    as=0.58    pd=4.58    ps=4.58    $ clock gate nand
XMob3p     clk       bi2       vdd       vdd   sky130_fd_pr__pfet_01v8      w=3     l=0.15  ad=0.87    as=0.87    pd=6.58    ps=6.58    $ drives the divider clock and wire
XMob3n     clk       bi2       vss       vss   sky130_fd_pr__nfet_01v8      w=1.5   l=0.15  ad=0.435   as=0.435   pd=3.58    ps=3.58    $ drives the divider clock and wire

.ends vco
