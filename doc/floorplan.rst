===============================
Floorplan of the undrawn leaves
===============================

1. Method
=========

The internal nets of the undrawn leaves carry estimated wire capacitors of
0.2 fF per um of route length, taken from the floorplan sketches in this
document. A route length is the Manhattan length of the net's trunk and
branches between the device terminals it joins, with about 4 um for each
drop between the PMOS and NMOS rows. The nodes inside a series stack are
shared diffusion with no wire, since their junction areas already stand in
the device lines. Nets between blocks carry their wire loads in the analog
core (ip/stillock_core.spice) and are not counted again here. Each leaf
holds its capacitors as ``cw_<net>`` lines in a section of its own at the
end of the subcircuit.

2. Oscillator
=============

2.1 Placement
-------------

The oscillator is now drawn (datasheet, section 7.2) and signed off alone,
but the PLL's benches still simulate its schematic, so the estimates below
stay in ip/vco.spice until they run the extracted ring. The drawn ring's
extraction gives each ring node 105 to 123 fF against the 30 to 46 fF
below (doc/notes/vco-layout.rst). Before the drawing, its schematic carried wire loads taken from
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
seven unit capacitors of each node in one column and
each unit switch beside the corner of its capacitor, so that a unit node is a
short strap. The node spine runs up between the two columns, and the route
then crosses to the gates of the next stage. The return route of r3p and r3n
goes back over two stage pitches to stage 1 and also taps the output buffer,
so these two nets are the longest of the ring. The ring has no fixed
capacitors, so r3p and r3n stay 16 fF heavier than the other nodes, about
1.5% of a node's load. Each tail's source resistor lies under its tail, and
the reference stack's under the stack.

The tail reference stack, the fixed tail part with its filter capacitor and
the V-to-I converter lie under the ring, so that vbn runs along the three
tails and the copy device XMvc is close to the stack. The band decoder, the
seven slewed switch drivers and their slew capacitors form a column at the
right end of the ring, and each gate net sw1 to sw7 runs from it to the left
across the three unit blocks. The slew reference sits in that column, and
the bias receiver and the enable inverter in the corner under it.

2.2 Wire estimates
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
ts1 to ts3          10           2            tail source to its resistor
vrs                 10           2            reference stack to its resistor
sw1 to sw7          225          45           driver and slew capacitor to six unit switches
ge1 to ge7          15           3            decoder to driver
islew               80           16           pin, slew reference, seven starved sources
vsn                 60           12           N reference diode to seven starved sinks
ibias               40           8            pin, receiver diode, hold switch
ibf                 60           12           filter resistor, filter capacitor, fixed part
vg                  50           10           NMOS pairs' drains, mirror diode and copy
ltop                20           4            ladder switch to the top unit
tlo                 50           10           ladder tap to the PMOS pair's gate
thi                 40           8            ladder tap to the first NMOS pair
thi2                50           10           ladder tap to the second NMOS pair
ps1, ps2            40           8            PMOS pair sources and degeneration
ns1, ns2            20           4            first NMOS pair sources and degeneration
ms1, ms2            30           6            second NMOS pair sources and degeneration
nbt                 100          20           filtered NMOS bias to six tails
pbt                 40           8            PMOS tail bias diode to the vctrl-side tail
nbr                 20           4            bias diode to the filter resistor
vbt                 10           2            standing-current source to its switch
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

3. Divider
==========

The TSPC divide-by-2 (ip/div2.spice) is drawn as one cell of about
18 x 8 um, with a PMOS row under the vdd rail and an NMOS row over the vss
rail. The columns follow the signal around the loop of x, y and state. The
x keeper sits to the left of the input latch, so that the state node's
return to the input latch crosses only the precharge column.

::

    vdd ===========================================================
        | xp16    | xp1  | xp4  | xp9   | xp19 | xp12     xp14 |
        |         | xp2  | xp5  | 2 fgr |      | 2 fingers     |
        |---------+------+------+-------+------+---------------|
        | xn17    | xn3  | xn6  | xn10  | xn20 | xn13     xn15 |
        | xn18 l=4|      | xn7  | xn11  |      |               |
        |         |      | xn8  |       |      |               |
    vss ===========================================================
        keeper    input  pre-   output  state  output
        on x      latch  charge stage   keeper inverters
        0         4.5    7      10      13     15.5           18 um

clk enters at the left on a horizontal track and rst beside it. q and qb
leave at the right edge. The internal nets have the route lengths and wire
capacitors in the table below.

========= ================================================ ========== ==========
Net       Joins                                            Route (um) Wire (fF)
========= ================================================ ========== ==========
x         xp2, xn3 drains, xp16 and xn17 gates, xn18 drain 12         2.4
xk        xp16, xn17 drains, xn18 gate                     6          1.2
y         xp5, xn6, xn8 drains, xp9 and xn11 gates         8          1.6
state     xp9, xn10, xp19, xn20 drains, xp12, xn13, xp1    17         3.4
          and xn3 gates
qb        xp14, xn15 drains to the right edge              5          1.0
n1 to n4  series stack nodes, shared diffusion             0          none
========= ================================================ ========== ==========

The pins clk, rst and q carry the core's wire loads between the stages.
Nothing outside the cell uses qb, so its stub is counted here.

4. Bias
=======

The bias block (ip/bias.spice) is sketched at about 150 x 80 um. The
high_po resistors form one array of 27 legs and two dummies at a pitch of
2.4 um, each leg about 60 um long with its heads. The ladder takes the
twenty legs on the left and the reference resistor the seven on the right,
with its top end (rtop) at the edge nearest the amplifier. The transistors
stand in three bands to the right of the array.

::

    80 +---------------------------------+---------------------+---------+
       |                                 | Mpx  Maip Main      | en inv  |
       |  ladder legs 1 to 20            | Mald Malo Mtail     | start-up|
       |  (vl, vmid_tap, vh taps at      |        Ccomp 20x20  | Mdisp   |
       |   the lower heads)              +---------------------+---------+
       |                                 | Mpd  Mnd  Mocp  Movco  Mocmp  |
       |           rref legs 0 to 6      | islew stack  Mdisn    (l=4)   |
       |           (rtop at the right)   +---------------------+---------+
       |                                 | vmid buffer         | Cmid    |
       |                                 | 14 devices, l=1     | 30x30   |
     0 +---------------------------------+---------------------+---------+
       0                                 70                    118     150 um

The output currents, the ladder taps and vmid leave the block on its lower
and right edges. The internal nets have the route lengths and wire
capacitors in the table below.

================ ============================================== ========== ==========
Net              Joins                                          Route (um) Wire (fF)
================ ============================================== ========== ==========
lad1 to lad19    jumpers between adjacent ladder legs, each     3          0.6
rr1 to rr6       jumpers between adjacent reference legs, each  3          0.6
vmid_tap         ladder head to Mff1 and Mba1 gates             75         15.0
rtop             reference head to Mpx drain and Main gate      30         6.0
pgx              Mpx, Mpd, Mbf1, Mbf2 gates, amplifier output,  100        20.0
                 Ccomp, Msinj and Mdisp drains
nd               mirror gates along the row, Mtail and Msdet    100        20.0
tail             input pair sources and Mtail drain             8          1.6
ob               Main drain, Mald and Malo gates                10         2.0
enb              enable inverter to Msup, Msoff and Mdisn gates 50         10.0
su               start-up devices                               10         2.0
yf1, yf2         follower bias, follower and sink gate, each    12         2.4
xf1, xf2         follower sources across to the class-AB pair,  20         4.0
                 each
da, db           class-AB drains, load diodes, source and copy  15         3.0
                 gates, each
dc               copy drain, sink diode and sink gate           12         2.4
sl1 to sl4       islew stack nodes, shared diffusion            0          none
================ ============================================== ========== ==========

The ladder taps vl and vh, vmid and the four output currents carry the
core's wire loads. The block's internal wire adds about 110 fF, against
0.8 pF on pgx and 1.8 pF on vmid.
