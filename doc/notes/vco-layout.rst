Oscillator layout and its extraction
====================================

The oscillator is drawn by layout/vco.py in rows with metal-2 channels, as
pfdcp is. The plan budgeted the drawing at most 10% below the schematic
with its wire estimates at ss, 125 C, about 17 fF more on a ring node.

1. Slowdown of the drawn ring
-----------------------------

The table below gives band 0 at VL and band 7 at VH for the schematic with
the wire estimates it carried before the drawing (ip/vco.spice at a485370),
and for Magic's extraction of the layout at d32c16c. The figures come from
the osc bench's coverage mode (bench/osc.py --coverage) run by hand on both
netlists with the kit's corner files, at each corner's sign-off
temperature.

=========== ====================== ======================= ========
Point       Schematic, estimates   Extracted layout        Change
            band 0 / band 7 (MHz)  band 0 / band 7 (MHz)   band 7
=========== ====================== ======================= ========
tt, 27 C    337.5 / 1473.1         333.7 / 1392.1          -5.5%
ss, 125 C   242.2 / 1089.8         237.8 / 1023.0          -6.1%
ff, -40 C   515.0 / 2043.7         514.3 / 1934.5          -5.3%
=========== ====================== ======================= ========

The drawn ring runs 6.1% below the schematic at ss, 125 C, inside the
plan's 10%, so the ring's capacitance and currents were left as they are.
The bare schematic, without estimates, gave 1165.4 MHz there, so the
extracted wiring costs 12.2% of the bare ring's top band. Band 0 moves
under 1.5%, because its switched capacitors dominate its nodes.

Each ring node carries 105 to 123 fF of extracted wiring capacitance, of
which 32 to 36 fF couples to vdd and about 20 fF to the stage's tail node,
mostly between the metal-1 columns of neighbouring drains and sources of the
wide fingered loads and input pairs. The estimates gave 30 fF (46 fF on
r3p and r3n). Stage 3's nodes carry 8 to 15 fF more than the others, because
they also cross the ring back to stage 1's inputs and reach the output
buffer.

2. Top plates over the band capacitors
--------------------------------------

The first drawing covered each band capacitor with an m4 sheet inset 0.8 um
from its edge and joined the sheet to the top plate through a grid of via3.
Its extraction gave every ring node 39 to 49 fF more than the final one,
about 0.11 fF/um2 of sheet to each capacitor's own bottom plate (for
example 10.3 fF from r1p to x11p). The top plate is now reached by one m4
strip 0.8 um wide across the capacitor's middle, which continues to the ring
node's spine, with a row of via3 under it. The same change took r1p from
139.5 to 104.7 fF.

Pairing the two nodes of each stage on neighbouring tracks of one span was
tried to match them. It raised the capacitance between the nodes of a
stage from 14 to 18 fF to 22 to 27 fF, which counts twice for the
differential signal, so the tracks were left packed in order.

3. Device names in the extracted ring
-------------------------------------

Magic names every finger X0, X1 and so on, so the osc bench's probe of the
first tail by its schematic name (xvco.xmt1) found no vector. The bench now
finds the first device that drains tail1 in the netlist it is given, reads
that device, and scales its current by the tail's whole width over the
device's own. The nets that the other benches read (the ring nodes, vbn,
vg and the unit gates) keep their names in the extraction.

4. Simulation time
------------------

Magic extracts each of the 698 fingers of the drawn transistors as a device
of its own, against 196 transistors in the schematic, and the osc bench's
runs took three times the CPU time (about 570 s a point at ss against
180 s). layout/merge_fingers.py joins the fingers that share gate, bulk,
model, length, width and their two channel nets into one instance with m
set to their count, summing the junction areas and perimeters on the side
that each finger puts on the kept drain. signoff accepts such a netlist as a cell's extracted one after checking
it against the schematic and Magic's capacitance (build/extracted/, written
by ``make extracted``). The first version summed each finger's ad and as
without regard to its orientation and read band 7 2.3% low; with the
swap, both netlists give 237.8 / 1023.0 MHz at ss, 125 C and 514.3 /
1934.5 MHz at ff, -40 C, in 16 s of CPU against 48 s. pfdcp's 355 fingers
are joined into 169 transistors the same way; its offset bench at tt read
10.71, 27.13 and 37.14 ps on the joined netlist and 10.71, 27.15 and
36.99 ps on Magic's. The block's own sign-off, signoff/vco.toml, simulates
Magic's netlist. Its schematic for LVS is ip/vco.spice without the wire
estimates (build/lvs/vco.spice, written by make), because LVS refuses ideal
capacitors.

5. The PLL's benches on the drawn ring
--------------------------------------

A fresh-clone ``.ci/run`` at 11cb85d ran every bench of signoff/stillock.toml
on the joined extractions of vco and pfdcp. It took 88 minutes and ended
SIGNOFF FAIL, for three causes.

The model bench stopped at tt and ff. Its mid-step relock starts from a
lock at the window's edge at -40 C and ramps until tracking takes a step,
and on the drawn ring no step came over the ramp and back. The drawn ring
locks higher in the window (band 4 at 1.0216 V at tt against 0.951 V on
the schematic), because it runs 5 to 6% slower at the top bands, so the
band positions that the ramps were set on have moved. At tt, band 4 reads
823.7 MHz at VMID at -40 C and 813.9 MHz at VH at 125 C (osc bench of the
same run), so the one band holds 800 MHz over the whole ramp from the
search's lock point, and the mid-step relock cannot be set up there without
starting it at the window's edge. Every row of the model bench went
unmeasured at those corners, and the planted fault on R1 could not be
judged.

The loop bench's lock run at ss did not hold lock. Its two ring runs, 1 mV
apart, started their dividers a ring period apart (first feedback edges at
302.03 and 302.57 ns, later ones 1.06 ns apart), so their edges could not be
interpolated, and the lock run began 1.28 ns from lock. A third ring run at
the interpolated voltage, tried by hand from the same ring runs, gave a
feedback period of 20.021 ns where the interpolation gave 20.000 ns. The
control voltage is not held in these runs and moved by +0.27 mV in one and
-0.27 mV in the other over 430 ns, which accounts for about 6 ps of that
period, so the rest was not traced.

The drawn ring's gain ratio across the window reached 1.126 at ff, -40 C
against the plan's 1.1, with the gain falling towards VH, where the
schematic gave 1.027. Narrowing the thi2 pair's tails by 1.5% gave 1.103
at ff, -40 C and 1.099 at ss, 27 C in osc benches of those two points, and
narrowing them more or less moved the two points in opposite ways, as did
the thi pair's tails and both pairs' degeneration resistors, so that one
shaper setting cannot hold both under 1.1 without another change. The
sizes were left as they were.

In the same run the core drew 18.75 mW at ff, -40 C (loop bench), within
the 20 mW that the plan keeps, and 15.50 mW at tt. Until the ramps, the
lock run and the shaper are set again on the drawn ring, the models
configuration simulates the schematic with its wire estimates and pfdcp
from Magic's own extraction, as before the drawing.
