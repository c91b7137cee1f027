PFD and pump phase offset after extraction
==========================================

1. Failure
----------

The zero-charge phase offset of the pump bench (row pfdcp_phase_offset,
-150 to +150 ps, at VL, VMID and VH) was met on the schematic but not on the
first extracted layout of pfdcp. The extracted figures come from the spec
group of ``signoff run signoff/pfdcp.toml``, the schematic figures from
``signoff sim signoff/pfdcp.toml offset --schematic --corner tt,ss,ff``.

The following table compares them.

======  ====================  ============================
Corner  Schematic             First layout, extracted
======  ====================  ============================
tt      12.0 to 35.8 ps       172.5 to 198.5 ps
ss      30.0 to 50.5 ps       242.9 to 273.4 ps
ff      6.8 to 22.1 ps        122.6 to 141.7 ps
======  ====================  ============================

At equal pin skew the extracted block delivered about 7.5 fC more sink
charge per cycle than the schematic.

2. Cause
--------

With the extracted devices and no wiring capacitors, the offset returned to
the schematic's. Scratch runs of the bench's VMID sweep at tt on the
extracted netlist, each with the capacitors of one net group removed, gave
192.9 ps with every capacitor, 37.6 ps without those of the four switch
gates, 40.9 ps without those of the mirror outputs (nsrc, nsnk), 21.7 ps
without those of the PFD's flop and reset nets and 158 ps without those of
up, upb, dn and dnb. The filter nets and the PFD
inputs moved it by less than 11 ps. These decks are not kept in the project.

The first layout placed the steering switches at the left end of the pump's
mirror rows and their gate drivers at the right end, so each switch gate ran
across the whole mirror row beside the nsrc or nsnk track. The gate nets held
18 to 25 fF of wiring, and gpmain coupled 5.8 fF into nsrc. Slow gate edges
leave both switches of a pair partly off while the current is steered. In a
scratch transient of the extracted block at tt, VMID with fb 33 ps ahead of
ref, gndum fell 72 ps before gnmain rose, nsnk dropped from 0.71 V to
0.44 V, and the filter then recharged that node through the main switch.
That cycle delivered -9.5 fC to the filter, against -1.8 fC with no wiring
capacitors.

3. Fix
------

Each steering pair now sits between its mirror and its gate drivers. In the
PMOS row the source mirror is followed by xswpm, its dummy twin xswpd and
the gate logic, and in the NMOS row the gate logic is followed by xswnm,
xswnd and the sink mirror. Both mirrors keep their common-centroid order and
end dummies, and the PFD rows are unchanged. In the channels, the filter
nets, mirror outputs and bias nets (ibias, nref) keep an empty track and
2 um from clock and switch gate nets, and the mirror outputs keep the same
distance from the bias nets. A riser column is now shared by nets whose row
spans do not meet, so the PFD's risers stay beside their devices, and a clock
riser keeps two empty columns from a quiet one. Without the bias-net
spacing, dnb coupled 3.1 fF onto nref and the extracted offset was -66 to
+4 ps over the three corners.

The following table gives the wiring capacitance of the pump's nets in
build/extracted/pfdcp.spice, written by ``signoff extract``.

===========================  ============  ============
Net                          First layout  Fixed layout
===========================  ============  ============
gpmain, gpdum                24.6, 23.0    13.2, 14.5
gnmain, gndum                20.5, 18.4    11.9, 12.6
nsrc                         33.5          29.3
nsnk                         17.6          16.9
up, upb                      19.1, 23.4    20.9, 23.2
dn, dnb                      17.5, 20.3    19.9, 22.5
vcp                          35.8          52.0
===========================  ============  ============

All values are in fF. The coupling of gpmain to nsrc fell to 0.95 fF. In the
same scratch transient, the gap between gndum and gnmain fell to 41 ps, nsnk
dropped only to 0.505 V and the cycle delivered -1.2 fC.

The following table gives the offset of the fixed layout from
``signoff sim signoff/pfdcp.toml offset --corner tt`` (and ss, ff), which
runs on the extracted netlist.

======  ==================  ==================  ==================
Corner  VL                  VMID                VH
======  ==================  ==================  ==================
tt      -23.6 ps            0.0 ps              18.3 ps
ss      -3.5 ps             24.7 ps             47.0 ps
ff      -31.0 ps            -13.2 ps            2.5 ps
======  ==================  ==================  ==================

The cell is now 134.16 x 153.83 um (136.26 x 150.83 um before), and it
passes ``signoff run signoff/pfdcp.toml --only drc`` and ``--only lvs``.

The PFD's reset loop was not shortened. Its wiring still sets most of the
pulse width (about 1 ns at tt, against 0.23 ns without wiring capacitors),
and its effect on the offset depends on the pump's wiring. Halving the PFD's
wiring capacitance lowered the first layout's offset at tt, VMID from
192.9 ps to 168.5 ps, but raised it from 61.4 ps to 76.6 ps once the switch
gates and mirror outputs had been cut to 30% (scratch runs as above).
