PFD reset pulse too long and too wide across corners
====================================================

1. Failure
----------

The first PFD netlist placed a long-channel keeper on each flop's
storage node and two minimum inverters in the reset path. At tt, 27 C
and 1.8 V the overlap pulse in lock was 409 ps on UP and 756 ps on DN
with a 0.75 ns reference edge, and 361 ps and 389 ps once the reference
edge was brought to 0.2 ns. The target is 200 to 300 ps.

2. Cause
--------

The keeper's 1 um gates loaded the internal UP and DN nodes, which feed
the reset gate, and the keeper fought the pull-up of the storage node at
reset. The reset NAND was too weak for the four gates it drives. The loop
alone, without any delay stage, was longer than the target.

3. Fix
------

The keeper was removed, because the storage nodes are refreshed every
half reference period and hold for 10 ns only. The internal output
inverter, the reset NAND and the storage-node pull-up were widened, the
inverter pair was taken out, and a short xhigh_po resistor (0.35 x
0.8 um) was put in series with the reset NAND input. Its negative
temperature coefficient partly offsets the gates, which slow down when
hot.

4. Result
---------

The overlap pulse (mean of UP and DN in lock) measured with the
development testbench is given in the table below.

======== ====== ===== ============
Process  Temp   VDD   Pulse (ps)
======== ====== ===== ============
tt       27 C   1.80  252
ff       -40 C  1.89  198
ff       125 C  1.89  208
ss       125 C  1.71  318
ss       -40 C  1.71  343
======== ====== ===== ============

The pulse spreads by a ratio of 1.7 between ff, -40 C and ss, -40 C,
while the 200 to 300 ps window allows 1.5. The ss corners stay above
300 ps and ff, -40 C is 2 ps short. The pulse is gate-dominated and the
kit's resistors and capacitors move with the transistors at these
corners, so it cannot be pulled into the window with passives alone.

All figures in this note are from the schematic netlist of pfd in the
development bench bench/pfd_check.py.
