====================
stillock floorplans
====================

1. Oscillator
=============

1.1 Placement
-------------

The oscillator is not drawn yet. Its schematic carries wire loads taken from
the floorplan sketch below, at 0.2 fF/um of route, as lumped capacitors to
vss on each internal net. The sketch is sized from the devices of ip/vco.spice
with the fourfold ring, and each length runs from the driving device to the
farthest load along the route that the sketch implies.

::

       0         55        110       165       215  um
   85  +---------+---------+---------+---------+
       | units   | units   | units   | decoder |
       | r1p r1n | r2p r2n | r3p r3n | drivers |
   40  +---------+---------+---------+ slew    +--------+
       | stage 1 | stage 2 | stage 3 | caps    | output |
    0  +---------+---------+---------+---------+ buffer |
       | tail reference    | V-to-I  | bias,   +--------+
  -35  | and fixed part    |         | filter  |
       +-------------------+---------+---------+

The three stages sit in a row at a pitch of 55 um. Each stage cell holds its
input pair in the middle, the diode and cross-coupled loads above it and the
tail below. Above each stage lies the block of its two output nodes, with the
fixed capacitor and the seven unit capacitors of each node in one column and
each unit switch beside the corner of its capacitor, so that a unit node is a
short strap. The node spine runs up between the two columns, and the route
then crosses to the gates of the next stage. The return route of r3p and r3n
goes back over two stage pitches to stage 1 and also taps the output buffer,
so these two nets are the longest of the ring. Their fixed capacitors are
smaller by the difference, which keeps the three stages' loads equal.

The tail reference stack, the fixed tail part with its filter capacitor and
the V-to-I converter lie under the ring, so that vbn runs along the three
tails and the copy device XMvc is close to the stack. The band decoder, the
seven slewed switch drivers and their slew capacitors form a column at the
right end of the ring, and each gate net sw1 to sw7 runs from it to the left
across the three unit blocks. The slew reference sits in that column, and
the bias receiver and the enable inverter in the corner under it.

1.2 Wire estimates
------------------

The table below gives the route length of each internal net and its
capacitance at 0.2 fF/um. The nets that leave the cell (ibias, islew and
clk) carry only their part inside the oscillator, because the core's own
wire estimates hold the rest.

=================== ============ ============ =============================================
Net                 Route (um)   Load (fF)    Route
=================== ============ ============ =============================================
r1p, r1n            150          30           stage 1 drains, unit spine, stage 2 gates
r2p, r2n            150          30           stage 2 drains, unit spine, stage 3 gates
r3p, r3n            230          46           stage 3 drains, unit spine, back to stage 1, buffer
x11p to x73n        5            1            capacitor bottom plate to its switch drain
tail1 to tail3      20           4            tail drain to the pair's sources
vbn                 240          48           reference stack, three tails, buffer tail
vbr1 to vbr3        10           2            between devices of the reference stack
sw1 to sw7          225          45           driver and slew capacitor to six unit switches
ge1 to ge7          15           3            decoder to driver
islew               80           16           pin, slew reference, seven starved sources
vsn                 60           12           N reference diode to seven starved sinks
ibias               40           8            pin, receiver diode, pair tail sources, hold switch
ibf                 60           12           filter resistor, filter capacitor, fixed part
vg                  50           10           amplifier output, pass, copy, gate capacitor
vs                  40           8            pass drain, resistor, two input gates
amn                 20           4            NMOS pair load and folding device
apd                 15           3            PMOS pair drain to folding mirror
bpd                 15           3            PMOS pair drain to folding mirror
ntl                 10           2            NMOS pair tail
ptl                 10           2            PMOS pair tail
nbd                 15           3            NMOS tail diode to pair tail
enb                 80           16           enable inverter to the standby switches
bo, bo1             10           2            buffer pair and mirror load
bi1, bi2            10           2            inverter and clock gate
clk                 20           4            last inverter to the cell edge
=================== ============ ============ =============================================

The ring nodes take most of the added load. A node of the top band holds
about 0.7 pF of device and fixed capacitance, and with these estimates alone
the top band at VH ran 5.4 to 6.5% slower at the nine points (osc bench,
schematic). Each fixed capacitor of the ring is therefore smaller by its
node's wire estimate and by the 7 fF of the open unit nodes, which brings
the top band back within 1% of its former frequency. The note on the
fourfold ring with wire loads gives the runs (section 2).
