PFD reset loop after extraction
===============================

1. Failure
----------

After extraction of pfdcp the PFD's reset loop held UP and DN on together
for 958 ps a cycle at tt, 1204 ps at ss and 765 ps at ff, against 229, 288
and 184 ps on the schematic. The plan allows at most 300 ps after extraction
at the three corners, because the pump's current mismatch costs static phase
error in proportion to the overlap.

The overlap is the time with UP and DN both above vdd/2 in the pump bench,
printed as vl_overlap_ps, vmid_overlap_ps and vh_overlap_ps by
``signoff sim signoff/pfdcp.toml offset --corner tt`` (and ss, ff) on the
extracted netlist, and with ``--schematic`` on the schematic.

2. Cause
--------

The loop ran from b through the internal UP inverter to q, a NAND of the two
q nodes, a 0.8 um xhigh_po resistor, the NAND with the enable, rst, the
flop's reset device onto a and the pull-up of b. These were five gate stages
of minimum or near-minimum devices, and each of their nets carried 9 to 35 fF
of wiring against a few fF of gate and junction load. In a scratch transient
of the extracted block at tt the stages took the times in the table below.
The decks are not kept in the project.

==============================  ==========  =========
Stage                           Schematic   Extracted
==============================  ==========  =========
b falls to q rises              47 ps       276 ps
q rises to both_n falls         37 ps       218 ps
both_n to the resistor's end    26 ps       59 ps
resistor's end to rst rises     52 ps       177 ps
rst rises to a falls            24 ps       89 ps
a falls to b rises              38 ps       143 ps
==============================  ==========  =========

Two things in the layout lengthened these nets. The 13 um ramp resistors of
the flag delay stood in the PFD's n row and set its height, so every stub of
that row climbed 12 um to its channel. The q nodes also ran 31 to 39 um to
the flag flops' master pass gates.

Placement alone could not close the gap. With the ramp resistors moved out
and the flops drawn against the reset gates, the loop nets still held 7 to
23 fF. Scratch runs of the schematic with capacitors added to its loop nets
gave 3 to 10 ps per fF on each net at the original sizes. The window itself
is narrow. The schematic must keep at least about 150 ps at ff, -40 C and
the extracted block must stay under 300 ps at ss, 125 C, while gate delays
spread by about 1.7 to 1 between those points. The wiring could therefore
add little more than a fifth to the loop's delay.

3. Fix
------

The reset gate now reads both flops' b nodes directly, as one complex gate
rst = not((ref_b or fb_b) and en), and the delay sits after it. Each flop's
reset devices (Xfa1, Xfa3) take their gates from rst through a 17 um n+
diffusion resistor, about 4.7 kohm at tt. The loop is then three strong gate
stages and one RC whose node is a few um long. The gate's two pull-up stacks
take the inputs in opposite order, so that the pulse does not depend on
which input comes last. The internal UP and DN inverters are now minimum
copies that feed only the flag flops.

The loop devices were widened so that the wiring is a small part of each
node's load. The flop's b pull-up is 16.8 um and its reset device 11.34 um,
the output chain is three times its former size, and each pull-up of the
reset gate is 24 um. The complement path's inverter has a 5.04 um pull-up,
for a reason given below.

In the layout the ramp resistors have a row of their own at the top, over
their ramp devices. Each PFD half is placed from a list, in which the
flop stands beside the reset gate and the output chain beside the flop. The
delay resistor lies between the flop and the gate, with its flop end facing
the reset devices' gate contacts. The loop's nets take the lowest tracks of their
channels, and the wide devices are drawn in fingers of 1.26 to 2.1 um so
that the PFD rows stay about 3.4 um high. The cell is 157.93 x 158.37 um,
against 134.16 x 153.83 um before.

At 200 to 300 ps the pulses reach the pump's steering switches through more
stages than before. The complement outputs (UPB, DNB) pass a cross-coupled
pair that holds their leading edge until the true path switches but hardly
holds their trailing edge, so in the extracted block they were about 60 ps
shorter than UP and DN. The pump's NOR gates then gave the dummy source
switch and the main sink switch runt pulses whose width grew faster than
the skew, and the charge per unit of skew rose to twice the pump current.
The wider complement pull-up brings that path's leading edge level with the
true path's and removed about a third of the excess.

The attempts are listed in the table below, with the extracted overlap from
``signoff sim signoff/pfdcp.toml offset --corner tt,ss,ff`` and the range of
the nine phase offsets.

===  ================================================  ======  ======  ======  ===============
No.  Change                                            tt      ss      ff      Offset
===  ================================================  ======  ======  ======  ===============
1    Reset gate on b, an 8.7 um resistor into each     271.2   324.3   229.2   -46.6 to 36.2
     of its inputs, first layout
2    As 1, loop nets on the lowest tracks              251.7   302.3   212.6   -55.4 to 30.6
3    As 2, 16 um gate stacks, wider flop, 8 um         242.5   280.2   none    -40.1 to 18.0
     resistors
4    Resistors moved to each flop's reset devices,     264.9   318.0   222.3   -42.2 to 26.0
     20 um, 24 um gate stacks
5    As 4, 17 um resistors against the reset           240.1   281.0   204.9   -32.5 to 54.5
     devices' gates, wide complement pull-up
===  ================================================  ======  ======  ======  ===============

Overlaps are in ps, offsets in ps at tt, ss and ff. In attempt 3 the ff run
stopped at its charge slope of 105 uA at VL, above the bench's 100 uA
limit, and its offset range covers tt and ss only. With a resistor at each
input of the gate, the earlier flop's delay node had not settled when the
later one fell, so the pulse shortened as the skew grew. Attempt 4 removed
most of that, and attempt 5 is the one kept. Its figures are those of the
final run, after the ramp resistors were moved over their ramp devices.

Two variants were tried on the schematic alone and dropped. A 0.35 or 0.69 um
xhigh_po delay resistor left some sizes without a starting point (time step
too small at the first point at tt), and the kit's xhigh_po moves with the
process corner like n+ diffusion (2857 ohm at ss, 125 C against 2142 ohm at
ff, -40 C for 0.69 x 0.8 um). A resistor from a into the b pull-up's gate
hung the development testbench for more than 10 minutes, because the
floating a node was pushed 0.1 V below ground onto the resistor's junction.

4. Result
---------

The wiring capacitance of the PFD's loop nets, before and after, is given in
the table below. Each figure is the sum of every capacitor of
build/extracted/pfdcp.spice, written by ``signoff extract signoff/pfdcp.toml``,
that touches the net, coupling included. The ref and fb halves are within
1.6 fF of each other, except q before (31.6 and 34.6 fF).

==================  ======================  ======================
Net                 Before                  After
==================  ======================  ======================
b                   26.3                    30.4
q                   31.6, 34.6 (in loop)    21.8 (flag flop only)
both_n              14.1                    removed
resistor's end      8.8 (rd_rc)             4.4 (ref_r, fb_r)
rst                 25.7                    26.6
a                   11.9                    11.8
i                   25.9                    18.4
pull-up stacks      none                    24.2, 22.6
==================  ======================  ======================

All values are in fF. The pump's nets are unchanged within 0.7 fF (gpmain
12.2, gpdum 14.4, gnmain 11.9, gndum 13.1, nsrc 29.3, nsnk 17.6 fF), and
UPB and DNB rose from 23.1 and 22.5 fF to 24.5 and 23.1 fF.

The overlap at the three corners is listed in the table below. VL, VMID and
VH agree within 0.2 ps, and one value is given. Each figure comes from
``signoff sim signoff/pfdcp.toml offset --corner tt,ss,ff``, on the extracted
netlist or with ``--schematic``. The extracted figures after the change are
those of the final ``signoff run signoff/pfdcp.toml``.

======  =========  =========  =========  =========
Corner  Schematic  Extracted  Schematic  Extracted
        before     before     after      after
======  =========  =========  =========  =========
tt      229.4      958.0      191.1      240.1
ss      287.5      1203.6     227.2      281.0
ff      184.0      765.3      155.6      204.9
======  =========  =========  =========  =========

All values are in ps. The phase offsets at VL, VMID and VH from the same
runs are given in the following table.

======  =====================  =====================  =====================  =====================
Corner  Schematic before       Extracted before       Schematic after        Extracted after
======  =====================  =====================  =====================  =====================
tt      12.0, 23.4, 35.8       -23.6, 0.0, 18.3       4.4, 13.3, 20.3        21.1, 0.3, -14.5
ss      30.0, 41.0, 50.5       -3.5, 24.7, 47.0       21.2, 28.9, 35.4       54.5, 29.8, 8.5
ff      6.8, 13.0, 22.1        -31.0, -13.2, 2.5      -6.9, -0.2, 7.5        -1.5, -21.7, -32.5
======  =====================  =====================  =====================  =====================

All values are in ps. The row allows -150 to +150 ps. The extracted range
moved from -31.0 to +47.0 ps to -32.5 to +54.5 ps.

The charge per unit of skew, printed by the same runs as the charge slope,
is given in the next table for VL, VMID and VH.

======  ===================  ===================  ===================  ===================
Corner  Schematic before     Extracted before     Schematic after      Extracted after
======  ===================  ===================  ===================  ===================
tt      40.9, 42.2, 39.5     38.9, 38.7, 37.7     45.3, 46.8, 45.2     75.2, 81.4, 77.3
ss      32.9, 34.0, 32.9     29.9, 30.0, 29.0     39.0, 39.3, 38.0     75.2, 81.6, 80.1
ff      51.4, 51.2, 49.8     48.9, 48.7, 47.2     54.7, 55.1, 54.1     80.0, 88.5, 84.2
======  ===================  ===================  ===================  ===================

All values are in uA. After extraction the slope is 1.6 to 2.7 times the
slope that the 1 ns pulses gave, so near lock the extracted block's phase
detector gain is that much higher than the loop was designed for. The
bench accepts 25 to 100 uA. The excess comes from the pump's NOR gates and
the wiring of UPB, DNB and the switch gates. In scratch runs of the
extracted netlist of attempt 4 at ff, removing the wiring capacitors of the
four switch gates brought the slope from 90 to 100 uA down to 60 to 64 uA.
This remains open, and the models configuration, which simulates the
schematic pfd, does not see it.

The overlap and flag delay at the nine corner and temperature points, on the
schematic of pfd in the development testbench run as
``python3 bench/pfd_check.py --points /tmp/pfdpoints --jobs 2``, are listed
in the table below. T is the shorter of the two flag delays.

======== ====== ===== ========== ============ ========== ============
Process  Temp   VDD   T before   Overlap      T after    Overlap
                      (ns)       before (ps)  (ns)       after (ps)
======== ====== ===== ========== ============ ========== ============
tt       -40 C  1.80  5.152      215.6        5.176      189.5
tt       27 C   1.80  5.645      219.7        5.669      193.7
tt       125 C  1.80  6.573      227.4        6.595      199.5
ss       -40 C  1.71  5.861      283.4        5.894      233.7
ss       27 C   1.71  6.400      282.7        6.432      230.8
ss       125 C  1.71  7.299      285.5        7.328      233.3
ff       -40 C  1.89  4.603      169.7        4.623      156.5
ff       27 C   1.89  5.081      175.2        5.101      163.8
ff       125 C  1.89  5.985      183.4        6.003      173.4
======== ====== ===== ========== ============ ========== ============

The overlap on the schematic is 156.5 to 233.7 ps and T is at least
4.623 ns.

``signoff run signoff/pfdcp.toml`` ends in SIGNOFF PASS (DRC, LVS, pex, the
offset row at tt, ss and ff, and the planted fault), and
``python3 -m pytest -q tests`` passes. The crossings and the other
front-end point benches were not run on the new reset path.

5. With the flag delay fix
--------------------------

The shorter flag-delay ramp (doc/notes/pfd-flag-delay-extracted.rst) was
drawn at the same time, and the two were joined in one layout script. The
figures of the joined cell, 167.5 x 154.1 um, from
``signoff sim signoff/pfdcp.toml offset --corner tt,ss,ff`` on the extracted
netlist, are given in the table below.

======  ============  ======================  ======================
Corner  Overlap (ps)  Offset VL/VMID/VH (ps)  Charge slope (uA)
======  ============  ======================  ======================
tt      251.4         -12.7 to +24.0          68.7, 74.8, 70.8
ss      295.5         +12.1 to +61.7          68.6, 74.4, 72.2
ff      213.9         -30.0 to +0.1           75.1, 83.8, 79.8
======  ============  ======================  ======================

The joined cell is what the models configuration now simulates. Its pump
bench gave -18.6 to +88.1 ps over the 20 mismatch samples at ss (sigma
24.9 ps), against -82.3 to +254.6 ps on the first drawn cell with its 1.2 ns
overlap at ss (``signoff sim signoff/stillock.toml pump --corner ss``). The
loop bench at tt gave a static phase error of -18.5 ps and a model error of
6.48 and 6.99% against 2.47 and 5.04% on the first drawn cell, because the
transistor loop now settles faster than the model near lock. The flag delay
of the joined cell is 5.67 to 7.51 ns extracted and 4.59 to 5.98 ns on the
schematic at the nine points (``python3 bench/flag_points.py``).

6. Open
-------

The charge slope near lock remains 1.5 to 2.4 times the pump's DC current
(40.2 uA at tt, 31.5 uA at ss and 51 uA at ff), and stands in signoff/pending. A
longer reset delay forms the pulses fully but costs static phase error in
proportion. Two scratch copies of the joined cell with Xrd lengthened, run
with ``signoff sim signoff/pfdcp.toml offset --corner tt``, are compared in
the table below. They are not kept in the project.

===========  ============  =================
Xrd (um)     Overlap (ps)  Charge slope (uA)
===========  ============  =================
17 (kept)    251.4         68.7 to 74.8
30           363.4         50.3 to 54.4
45           505.8         44.8 to 46.9
===========  ============  =================

Faster switch-gate drivers in the pump, which would let 250 ps pulses
form, were not tried.
