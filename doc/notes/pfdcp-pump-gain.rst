PFD and pump gain near lock
===========================

1. Failure
----------

Near lock the PFD gives UP and DN pulses of about the overlap, 210 to 300 ps,
and the pump's charge per unit of skew there is the loop's phase detector
gain. The row pump_gain_near_lock asks that the local slope within 130 ps
of the zero-charge skew stay within 0.9 to 1.1 times the DC current, which
the pump bench reads from skews of 1.0 to 1.2 ns. On the extracted pfdcp it
was up to 2.19 times.

The following table gives the first figures, from
``signoff sim signoff/stillock.toml pumpcurve --corner tt`` at eb78b63, on
the extracted cell and with ``--schematic``.

=======  =======================  =======================  ===========  ============
Level    Ratio, extracted         Ratio, schematic         DC current   Overlap
                                                           extracted    extracted
=======  =======================  =======================  ===========  ============
VL       1.228 to 1.883           0.947 to 1.252           39.47 uA     251.4 ps
VMID     1.419 to 2.167           0.949 to 1.281           38.91 uA     251.4 ps
VH       1.496 to 2.187           0.952 to 1.292           37.54 uA     251.4 ps
=======  =======================  =======================  ===========  ============

2. Cause
--------

The curve deck that the bench wrote at VMID was copied and cut to six
cycles, at skews of -116, -58, 3, 63, 122 and 1004 ps, with the four switch
gates, nsrc, nsnk and the drain currents of the four steering switches
saved. These scratch decks are not kept in the project.

The enable gates were too weak for their 12 to 14 fF of switch gate and
wiring. On the extracted cell gpmain fell in 89 ps and rose in 135 ps, and
gpdum rose in 149 ps and fell in 136 ps (80 to 20% and 20 to 80%). The two
source switches crossed at mid-rail, but a PMOS switch carries its current
only with its gate some 0.6 V below nsrc. At the start of each UP pulse the
dummy source switch therefore stopped about 100 ps before the main one
started, and at the end the main switch stopped 80 to 100 ps before the
dummy started again. During these gaps the mirror charged nsrc, which rose
from 1.145 V to between 1.23 and 1.30 V, and nsnk fell from 0.71 V to
between 0.49 and 0.57 V. The charge left on these nodes reached the filter
through the next switch over some hundreds of ps. The main source switch
carried 55 to 66 uA during a pulse instead of 40 uA, and the dummy up to
75 uA after it.

The table below gives the charge through each main switch per unit of its
pulse width, from the same scratch runs. It shows the pump adding about
60 to 90% to the gain.

=========================  =====================  =====================
Switch                     Pulses of 0.25 to      Pulses of 0.37 to
                           0.32 ns                1.26 ns
=========================  =====================  =====================
Main source (xswpm)        65 uA                  41.5 uA
Main sink (xswnm)          78 uA                  not measured
=========================  =====================  =====================

The PFD adds the rest. Measured between the crossings at vdd/2 of its
outputs, the difference of the UP and DN widths grew 1.08 to 1.22 times as
fast as the skew at tt. The flop's b node falls through a stacked 3.36 um
pull-down into the 48 um of reset-gate PMOS that it drives and its
wiring, and has not settled when the reset pulls it up again. In the
extracted cell of attempt 1 at ss, b stood at 0.32 to 0.83 V when rst began
to rise, the lower the longer the pulse, so the longer pulse also ends
later. The output chain takes its own nodes through the same unsettled
levels.

3. Fix
------

Three attempts were made, each simulated on the schematic and then drawn
and extracted.

Attempt 1 resizes the four enable gates so that the pull which turns a
switch on is three to five times the pull which turns it off, and each
switch of a pair conducts before its twin lets go. Attempt 2 strengthens
the off pulls as well (xgpm1 4 um, xgpd1 and xgpd2 8 um, xgnm3 2 um, xgnd3
and xgnd4 3 um, on pulls 6, 3, 12 and 6 um) and widens the PFD's last
drivers Xoc and Xoe to 7.56 and 3.78 um. Attempt 3 feeds each gate its
twin's gate, as gpmain = not(up.en + gpdum), gpdum = nor(enb, upb, gpmain),
gnmain = not(gndum.(dnb + enb)) and gndum = nand(en, dn, gnmain), so that a
switch is released only after its twin conducts.

The sizes of attempt 1, which is kept, are listed in the table below.

=========  ==============================  ============  ===========
Device     Role                            Before (um)   After (um)
=========  ==============================  ============  ===========
xgpm3/4    gpmain pull-down, on            0.84          4
xgpm1      gpmain pull-up, off             1             2
xgpd3      gpdum pull-down, on             0.42          2
xgpd1/2    gpdum pull-up, off              2             4
xgnm1/2    gnmain pull-up, on              2             10
xgnm3      gnmain pull-down, off           0.42          0.84
xgnd1      gndum pull-up, on               1             4
xgnd3/4    gndum pull-down, off            0.84          1.5
=========  ==============================  ============  ===========

The enable inputs (xgpm2, xgpd4, xgnm4, xgnd2) keep their sizes. In the
layout xgnm1 and xgnm2 are drawn in two fingers, and the cell stays
167.49 x 154.09 um.

The ratios of the three attempts, from ``signoff sim signoff/stillock.toml
pumpcurve`` on the extracted cell of each, are given in the following
table. Each cell holds the least and greatest ratio.

===  ======  ===============  ===============  ===============  ========
No.  Corner  VL               VMID             VH               Overlap
===  ======  ===============  ===============  ===============  ========
1    tt      1.043 to 1.330   1.132 to 1.394   1.089 to 1.441   250.8 ps
1    ss      1.254 to 1.625   1.362 to 1.680   1.278 to 1.616   294.7 ps
1    ff      0.957 to 1.306   1.008 to 1.353   1.053 to 1.355   213.4 ps
2    tt      1.067 to 1.535   1.117 to 1.638   1.151 to 1.634   246.2 ps
2    ss      1.228 to 1.835   1.378 to 1.900   1.326 to 1.907   278.7 ps
3    tt      1.180 to 1.583   not run          not run          250.0 ps
3    ss      1.396 to 2.371   not run          not run          293.3 ps
===  ======  ===============  ===============  ===============  ========

Attempt 2 was not run at ff, and attempt 3 was stopped after VL at tt and
ss and not run at ff, once it was clearly worse. The schematic ratios of
the same attempts, with ``--schematic``, are given in the next table.

===  ======  ===============  ===============  ===============  ========
No.  Corner  VL               VMID             VH               Overlap
===  ======  ===============  ===============  ===============  ========
1    tt      0.923 to 1.229   1.004 to 1.218   0.921 to 1.239   191.1 ps
1    ss      1.016 to 1.293   0.989 to 1.388   0.961 to 1.352   227.4 ps
1    ff      0.935 to 1.185   0.825 to 1.210   0.885 to 1.236   155.7 ps
2    tt      0.957 to 1.222   1.009 to 1.251   0.944 to 1.256   194.0 ps
3    tt      0.974 to 1.233   0.980 to 1.297   1.005 to 1.318   191.6 ps
===  ======  ===============  ===============  ===============  ========

In attempt 1, probed as before at tt, nsrc stayed within 1.140 to 1.172 V
and nsnk within 0.666 to 0.750 V. The pump then gave about 1.1 times its DC
current per unit of the PFD's width difference, and the PFD's width
difference grew 1.10 to 1.24 times as fast as the skew at tt and 1.21 to
1.37 times at ss. The PFD's share is now the larger one.

Attempt 2 loaded the true and complement chains of the PFD with the wider
last drivers. Their inner nodes then settled less before the reset edge,
and the PFD's width gain at tt, VMID rose to 1.34. With Xoc and Xoe set
back to their sizes in the extracted netlist of attempt 2 (a scratch run,
device widths changed in place), it fell to 1.26. In attempt 3 the three
stacked pull-ups of gpdum wait for gpmain and rose only to 0.99 to 1.28 V
in UP pulses of 245 to 285 ps at VL, tt. The dummy source switch then stayed
partly on, and the share of the current that reached vcp grew with the
pulse.

The PFD's flop was tried only in scratch runs of the extracted netlists,
with device widths or resistor lengths changed in place and the wiring
left as drawn. None of these is kept. They are listed in the table below,
with the PFD's width gain as its greatest local value and the overlap over
the probed cycles. The Xrd resistors were shortened in place as well, to
hold the overlap.

=========  ======  ==========================================  ==========  ============
Netlist    Corner  Change                                      Width gain  Overlap (ps)
=========  ======  ==========================================  ==========  ============
2          tt      none                                        1.34        233 to 268
2          tt      Xoc and Xoe restored                        1.26        236 to 267
2          tt      Xfb2 and Xfb3 twice as wide                 1.13        277 to 295
2          tt      Xfb2 and Xfb3 three times as wide           1.08        294 to 308
2          ss      none                                        1.60        244 to 301
2          ss      Xoc, Xoe restored, Xfb 3x, Xrd at 0.6       1.35        275 to 299
2          ss      Xoc, Xoe restored, Xfb 3x, Xrd at 0.4       2.38        174 to 246
1          ss      none                                        1.37        264 to 302
1          ss      Xoa pull-up twice, pull-down two thirds     1.15        375 to 401
=========  ======  ==========================================  ==========  ============

A faster b or a later output edge makes the pulses more linear only by
lengthening the overlap, and a shorter reset delay that holds the overlap
gives the b node less time to settle than before.

Attempt 4 changed the flop's b path and the reset gate in ip/pfd.spice
and was drawn in three forms. Each kept pfd's ports and the nets up, upb,
dn and dnb, with the ref and fb paths identical and drawn mirrored about
the axis. The forms are listed in the following table.

====  ========  ==================================================================
Form  Commit    Reset path
====  ========  ==================================================================
4a    ff43abe   b drives a skewed inverter (set, 3.36 um pull-up, 0.42 um
                pull-down), both_n = nand(ref_set, fb_set) in two stacks of
                opposite order, rst = nand(both_n, en), then Xrd of 10 um
4b    c8825de   set inverter, 8 um Xrd from set to setd at each flop, and each
                flop's a discharged by two 12 um stacks on ref_setd and fb_setd
                in opposite order, no common gate
4c    d6d0088   20 um Xrd from b to bd, a 10 um set inverter on bd, and the
                stacks of 4b, 6 um, on the sharp set nodes
====  ========  ==================================================================

In 4b and 4c the enable acts through a static inverter en_n on Xfa1 and a
small Xfa3, and Xfb1 is kept at 16.8 um. Form 4a was first simulated at
ea21bb7 with Xrd at 17 um, which gave 0.90 to 1.08 on the schematic at
the three corners but overlaps of 248.0 ps at tt, 306.6 ps at ss and
198.6 ps at ff.

The ratios of the three forms, from ``signoff sim signoff/stillock.toml
pumpcurve`` at each commit, are given in the next table. Each cell holds
the least and greatest ratio. Schematic runs used ``--schematic``.

====  ======  ==========  ===============  ===============  ===============  ========
Form  Corner  View        VL               VMID             VH               Overlap
====  ======  ==========  ===============  ===============  ===============  ========
4a    tt      schematic   0.919 to 1.069   0.975 to 1.098   0.947 to 1.076   189.3 ps
4a    ss      schematic   0.855 to 1.092   0.972 to 1.127   0.949 to 1.098   232.1 ps
4a    ff      schematic   0.924 to 1.070   0.909 to 1.147   0.931 to 1.073   152.0 ps
4a    tt      extracted   0.960 to 1.095   0.989 to 1.140   0.996 to 1.113   328.1 ps
4a    ss      extracted   0.963 to 1.158   1.012 to 1.146   1.028 to 1.168   410.3 ps
4a    ff      extracted   0.899 to 1.062   0.947 to 1.114   0.981 to 1.100   268.7 ps
4b    tt      extracted   0.983 to 1.157   1.051 to 1.190   1.049 to 1.169   299.1 ps
4b    ss      extracted   1.015 to 1.194   1.078 to 1.235   1.069 to 1.195   364.3 ps
4b    ff      extracted   0.945 to 1.116   0.953 to 1.148   1.013 to 1.149   248.0 ps
4c    ff      schematic   0.926 to 1.061   0.944 to 1.065   0.945 to 1.065   156.0 ps
4c    tt      extracted   0.964 to 1.153   0.988 to 1.212   1.008 to 1.226   280.5 ps
4c    ss      extracted   0.970 to 1.239   1.004 to 1.310   0.977 to 1.249   335.8 ps
====  ======  ==========  ===============  ===============  ===============  ========

Form 4b was not run on the schematic with the bench, 4c was not run at tt
and ss on the schematic or at ff extracted, and none was run through the
pump bench, the offset row or the flag delay points. The DC currents of 4a
extracted were 38.87, 38.77 and 37.58 uA at tt, 30.34, 29.78 and 29.05 uA
at ss and 49.31, 49.34 and 48.43 uA at ff (VL, VMID, VH), within 0.3 uA
of attempt 1's.

With b lightly loaded it fell to ground before the reset in every form.
In 4a, extracted, the local slope no longer peaks near zero skew. It runs
from about the sink current at negative skew to about the source current
at positive skew (37.3 to 42.6 uA at VL, tt, against 36.9 and 40.8 uA),
with a scatter of a few percent from point to point, so the remaining
excess there is the pump's imbalance of source and sink. The overlap
failed in all three forms.

The window allows the loop's delay a spread of 2 from ff, -40 C on the
schematic to ss, 125 C extracted. In scratch runs of a two-cycle copy of
the curve deck, with the crossings of each loop node at vdd/2, the RC of
Xrd spread by about 1.3 over that range and each gate stage by 2 to 4,
since wiring is most of the load of the new nets. The extracted netlist
of 4a carried 22 fF on each set net, which also ran across both halves
because its two stacks take both inputs, and 17 fF on both_n. Its two
extra stages took the spread to 2.7. Scaling the new devices by 1.5 to 2
in the extracted netlist, drawing each stack's inputs on its own side of
the axis (d4a7794) or making the loop's NMOS devices nfet_01v8_lvt gave
282 to 350 ps in these scratch runs at ss, extracted, and 128 to 142 ps
on the schematic at ff where that was run. These scratch decks are not
kept.

Form 4b has the stage count of the kept cell, but the stacks see both
delayed set nodes rise as slow ramps together near zero skew. The reset
then probably comes later near zero skew than away from it, and with
the source and sink currents 10 to 20% apart such a common change of the
widths adds to the gain. Form 4c gives the stacks sharp edges, but its b
carries the delay resistor's end and 22 fF of wiring, and its gain at
ss was the worst of the three. It was not probed further. After these
runs ip/pfd.spice and layout/pfdcp.py were restored to attempt 1, at
829f6d8 after form 4b and at ac36fce after form 4c.

4. Result
---------

Attempt 1 is kept. Its figures on the extracted cell, from the pumpcurve
runs above at cc11a72, are given in the following table.

======  ========================================  =====================  ========
Corner  pump_gain_ratio VL, VMID, VH              DC current VL, VMID,   Overlap
                                                  VH (uA)
======  ========================================  =====================  ========
tt      1.043-1.330, 1.132-1.394, 1.089-1.441     38.73, 38.49, 37.54    250.8 ps
ss      1.254-1.625, 1.362-1.680, 1.278-1.616     30.22, 29.62, 29.02    294.7 ps
ff      0.957-1.306, 1.008-1.353, 1.053-1.355     49.60, 49.51, 48.26    213.4 ps
======  ========================================  =====================  ========

The greatest ratio fell from 2.19 to 1.44 at tt. The row is still not met
at any corner.

The other rows of the block were run on the same cell. ``signoff run
signoff/pfdcp.toml`` ends in SIGNOFF PASS (DRC, LVS, extraction, the offset
row at tt, ss and ff, and the planted fault). Its phase offsets are given
in the table below, with those of the joined cell before this change from
doc/notes/pfdcp-reset-loop.rst.

======  ========================  ========================
Corner  Before                    After
======  ========================  ========================
tt      -12.7 to +24.0 ps         6.9, 20.5, 27.8 ps
ss      +12.1 to +61.7 ps         26.0, 36.1, 40.9 ps
ff      -30.0 to +0.1 ps          -6.5, 4.3, 12.3 ps
======  ========================  ========================

The pump bench of the models configuration, ``signoff sim
signoff/stillock.toml pump --corner ss`` with its 20 mismatch samples and
``--corner tt`` and ``--corner ff`` with ``--samples 0``, gave the figures
in the following table. The pfdcp in these runs is extracted and the other
blocks are schematic.

=====================================  ==========================================
Figure                                 Result
=====================================  ==========================================
Phase offset, 20 samples at ss         -1.6 to +86.97 ps, sigma 21.5 ps
Phase offset, 20 samples before        -18.6 to +88.1 ps, sigma 24.9 ps (from
                                       doc/notes/pfdcp-reset-loop.rst)
Reference spur                         -80.05 dBc at worst (tt), -83.97 at ss,
                                       -82.18 at ff
Dummy tracking                         3.83 mV at tt, 3.41 at ss, 4.10 at ff,
                                       2.85 to 4.36 over the samples
=====================================  ==========================================

On the schematic the overlap at ff, -40 C is 155.7 ps (pumpcurve with
``--schematic``), against 155.6 ps before, so the lower end of the reset
loop's window holds. ``python3 -m pytest -q tests`` passes. The loop benches, the flag delay
points and ``bench/pfd_check.py`` were not run on the new cell.

After attempt 4 the restored cell was run again at ac36fce.
``signoff run signoff/pfdcp.toml`` ended in SIGNOFF PASS with the same
nine phase offsets and overlaps of 250.8, 294.7 and 213.4 ps at tt, ss and
ff. ``signoff sim signoff/stillock.toml pump --corner ss`` with its 20
samples, and ``--corner tt`` and ``--corner ff`` with ``--samples 0``, gave
again the phase offsets, reference spurs and dummy tracking of the table
above, and ``python3 -m pytest -q tests`` passes.

5. Open
-------

The remaining excess is mostly the PFD's. Attempt 4 shows that a flop
whose b falls fully before the reset gives a pump gain of about 0.90 to
1.17 after extraction, the rest being the pump's source and sink
imbalance, but that the overlap window of 150 ps at ff,
-40 C on the schematic and 300 ps at ss, 125 C extracted leaves no room
for gate stages beyond the kept cell's one. A design that meets both
needs the reset's delay to spread less over process and temperature than
the n+ diffusion's 1.3, or a wider overlap window. The pump's own share,
about 10%, comes from the nsrc and nsnk steps that remain at each
changeover.
