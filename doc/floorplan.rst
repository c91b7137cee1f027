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

The oscillator is drawn (datasheet, section 7.2) and simulated from its
extracted netlist, so its schematic no longer carries wire loads. The
sketch of this section gave each ring node 30 fF (46 fF on r3p and r3n);
the extraction of the drawn block gives 105 to 123 fF, most of it between
the metal-1 columns of the wide fingered ring devices, and the drawn ring's
top band runs 6.1% below the estimated one at ss, 125 C
(doc/notes/vco-layout.rst).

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
