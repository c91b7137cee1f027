PFD reset overlap too long and too wide across corners
======================================================

1. Failure
----------

The first PFD netlist placed a long-channel keeper on each flop's
storage node and two minimum inverters in the reset path. At tt, 27 C
and 1.8 V the overlap pulse in lock was 409 ps on UP and 756 ps on DN
with a 0.75 ns reference edge, and 361 ps and 389 ps once the reference
edge was brought to 0.2 ns. The target is 200 to 300 ps, with at most
300 ps at every point because the overlap multiplies the pump's current
mismatch into static phase error.

The second netlist measured 198 to 344 ps (mean of the UP and DN widths)
over the nine points, above 300 ps at every ss point.

2. Cause
--------

In the first netlist the keeper's 1 um gates loaded the internal UP and DN
nodes, which feed the reset gate, and the keeper fought the pull-up of the
storage node at reset. The reset NAND was too weak for the four gates it
drives.

In the second netlist the reset loop is made of gates alone, apart from a
short xhigh_po resistor, and its delay moves by 1.67 to 1 between ss, -40 C,
1.71 V and ff, -40 C, 1.89 V. The window allows 1.5 to 1. Single stages of
the loop move by 1.5 to 1.8 to 1 between the same points, and the kit's
resistors and capacitors move with the transistors at these corners. A PMOS
gate capacitor on the reset node and low-threshold NMOS devices in the loop
were tried and left the ratio at 1.70 to 1.75.

The testbench also drove the reference pin through a clkbuf_1 whose edge was
0.31 ns at ss, -40 C, which widened DN by the input buffers' extra skew.

3. Fix
------

In the first netlist the keeper was removed, because the storage nodes are
refreshed every half reference period and hold for 10 ns only. The internal
output inverter, the reset NAND and the storage-node pull-up were widened,
and a short xhigh_po resistor was put in series with the reset NAND input.

In the second netlist the three ideal wire capacitors on ref_i, fb_i and rst
were removed, because a leaf holds kit devices only and extraction will give
those loads. The testbench now drives the reference as the pump bench does
(clkbuf_2 and 15 fF, 0.15 to 0.23 ns) and reports the overlap as the time with
UP and DN both high. The 0.8 um resistor is kept, which leaves the slowest
point 14 ps under 300 ps.

4. Result
---------

The overlap in lock at the nine points is listed in the table below.

======== ====== ===== ============ ========== ==========
Process  Temp   VDD   Overlap (ps) UP (ps)    DN (ps)
======== ====== ===== ============ ========== ==========
tt       -40 C  1.80  216          216        255
tt       27 C   1.80  220          220        250
tt       125 C  1.80  227          227        251
ss       -40 C  1.71  283          283        342
ss       27 C   1.71  283          283        326
ss       125 C  1.71  286          286        314
ff       -40 C  1.89  170          170        203
ff       27 C   1.89  175          175        206
ff       125 C  1.89  183          183        214
======== ====== ===== ============ ========== ==========

The overlap is at most 286 ps everywhere, but 170 to 183 ps at ff, under
the 200 ps end of the window. The pump has no dead zone there. At
ff, -40 C the net pulse width (UP minus DN) follows the pin skew with unit
slope from -66 to +14 ps, and its error against the skew stays between
-9 and -3 ps. The lower end of the window is not met and remains open. A
delay that does not follow the gates, for example one set by the bias
block's current, would need a pin that the PFD does not have.

At the crossings the overlap is 209 ps at ff, 125 C, 1.71 V, 180 ps with ff
devices and high passives at -40 C, and 278 ps with ss devices and low
passives at 125 C.

The table is from the schematic netlist of pfd in the development testbench
bench/pfd_check.py run as ``pfd_check.py --points``. The skew sweep is from
the same testbench at ff, -40 C with offsets of -40 to +40 ps.
The crossing figures come from the same testbench with a kit header written
for each crossing.
