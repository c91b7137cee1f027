PFD flag delay after extraction
===============================

The loss-of-lock flags of the PFD are sampled a delay T after each input
edge. T is the time for the diffusion resistor Xdr to charge the gate
capacitor Xdk through the switch Xdc until the detecting inverter Xds
trips, plus the sampling clock stage Xdt. The plan asks T = 5 ns nominal and
at least 4.5 ns at the nine corner and temperature points on the schematic
and after extraction. The ramp is reset when the reference falls, so T must
also stay well inside the 10 ns half period.

1. Failure
----------

On the first drawn pfdcp, T was long after extraction, and at three points
the ramp did not trip the detector before the reset. The table below gives
the shorter of the reference and feedback delays from
``python3 bench/flag_points.py /tmp/flagpoints_before --jobs 3``, run on the
extracted netlist written by ``make layout`` and
``signoff extract signoff/pfdcp.toml``. The two sides agree within 30 ps.

======== ====== ===== ============== ==============
Process  Temp   VDD   Schematic (ns) Extracted (ns)
======== ====== ===== ============== ==============
tt       -40 C  1.80  5.16           7.52
tt       27 C   1.80  5.65           8.24
tt       125 C  1.80  6.58           no edge
ss       -40 C  1.71  5.87           8.65
ss       27 C   1.71  6.41           no edge
ss       125 C  1.71  7.31           no edge
ff       -40 C  1.89  4.61           6.70
ff       27 C   1.89  5.09           7.33
ff       125 C  1.89  5.99           8.35
======== ====== ===== ============== ==============

At tt, 125 C and at ss, 27 C the reference side tripped at 9.31 and 9.45 ns,
and the feedback side, whose edge comes 1 ns later, was not reached before
the deck ends at the reference's fall. At ss, 125 C neither side was reached.

2. Cause
--------

Scratch runs of the tt, 27 C deck on the extracted netlist, each with the
capacitors of one group of nets removed, are listed in the following table.
The decks are not kept in the project.

=============================================  ==========
Capacitors removed                             T (ns)
=============================================  ==========
none                                           8.26
ramp, rt and the resistor's inner nodes        7.18
d1 (detector output)                           6.91
dck and dckb (sampling clock)                  7.60
ck_n (switch clock)                            7.97
ref_i, ref_n and ref (PFD clock)               8.04
all                                            5.74
=============================================  ==========

The ramp's own wiring accounts for about 1.1 ns of the 2.5 ns. The rest
comes from the detector output, the switch and sampling clocks and the PFD
clock that starts the ramp. In the tt, 27 C transient the detector output
crossed half the supply when the ramp stood at 1.02 V, against 0.86 V on
the schematic, and the ramp rises by about 0.15 V/ns there.

Three features of the first layout set these loads. The 14 resistor
segments were 12 um long, so the NMOS row of the PFD was 13.8 um tall and
every terminal in it reached the routing channel through a stub of about
13 um. The flag flop sat between the resistor and the ramp devices, so the
ramp ran 22 um along the channel beside ref_fn, ref_sb and ref_dck. The
detector's 0.42 um NMOS of 0.5 um length drove 11.4 fF of wiring on d1 from
an input moving at 0.15 V/ns, so its output fell late and slowly.

3. Fix
------

The ramp's capacitor is larger and its resistor shorter, the detector trips
near the NMOS threshold, and the flag-delay devices sit beside the resistor.

- Xdr is 0.42 x 74 um (168 um before), drawn as 16 segments of 4.625 um, so
  the NMOS row is 6.4 um tall.
- Xdk is 12 x 4 um (4 x 4 um before), drawn as three fingers of 4 um.
- Xds has a 0.84 x 1 um PMOS and a 6.72 x 0.5 um NMOS in two fingers (0.84
  x 0.5 um and 0.42 x 0.5 um before). It trips at 0.59 V instead of
  0.74 V at tt, 27 C. The NMOS threshold falls with temperature while the
  resistor rises, so on the schematic at tt T moves by 6% from -40 to
  125 C instead of 27%.
- In both PFD rows the switch driver Xdl, the discharge Xdd, the charge
  switch Xdc, the capacitor Xdk, the detector Xds and the sampling clock
  stages Xdt and Xdu come first, beside the resistor. Xdk and Xdc are turned
  so that the ramp's gate contact meets the switch's resistor side. The
  feedback half mirrors the reference half as before.

The wiring capacitance of the reference side's nets in the extracted
netlist is given in the following table, in fF. The feedback side is the
mirror image.

=========  ============  ============
Net        First layout  Fixed layout
=========  ============  ============
ref_ramp   20.2          15.3
ref_rt     11.0          6.1
ref_d1     11.4          7.0
ref_ck_n   11.8          7.4
ref_dck    26.7          19.9
ref_i      25.9          30.9
=========  ============  ============

ref_i is longer because Xdl now sits at the row's end. The ramp still
couples 2.0 fF to ref_ck_n, which falls before the ramp leaves ground. The
cell is 138.72 x 146.46 um (134.16 x 153.83 um before).

The delays after the fix are listed below, from
``python3 bench/flag_points.py /tmp/flag_final --jobs 3``.

======== ====== ===== ============== ==============
Process  Temp   VDD   Schematic (ns) Extracted (ns)
======== ====== ===== ============== ==============
tt       -40 C  1.80  5.01           6.07
tt       27 C   1.80  5.15           6.25
tt       125 C  1.80  5.33           6.44
ss       -40 C  1.71  5.53           6.81
ss       27 C   1.71  5.78           7.08
ss       125 C  1.71  5.95           7.27
ff       -40 C  1.89  4.57           5.51
ff       27 C   1.89  4.66           5.61
ff       125 C  1.89  4.84           5.80
======== ====== ===== ============== ==============

The extracted T is 5.51 ns at least, at ff, -40 C, and 7.27 ns at most, at
ss, 125 C. The schematic T is 4.57 ns at least. At tt, 27 C the extracted T
is 6.25 ns, not near 5 ns. On the schematic ff, -40 C gives 0.89 of the
tt, 27 C delay, set by the resistor's 10% process corner, so a schematic
minimum of 4.5 ns puts tt, 27 C at 5.1 ns or more. Extraction still adds
0.9 to 1.3 ns. In the scratch runs described above, the fixed layout gives
5.21 ns at tt, 27 C with no capacitors, 5.92 ns without those of the ramp
nets, 5.92 ns without those of d1 and 6.02 ns without those of the PFD
clock, which is outside the flag delay. Doubling the widths of Xdl and Xdt
in a scratch copy of the extracted netlist of the second attempt listed
below shortened the extracted T at tt, 27 C by a further 0.11 ns. That was not
taken up.

Three layouts were tried before the fix.

1. Xdr 112 um, Xdk 8 x 4 um, Xds with a 0.42 x 1 um PMOS and a 1.68 x 0.5 um
   NMOS, and the ramp devices and detector beside the resistor with Xdl
   left in place. The switch clock ck_n then ran 33 um to Xdl, and the
   extracted maximum was above 8 ns.
2. Xdr 76 um, Xdk 12 x 4 um, a 3.36 x 0.5 um detector NMOS, and Xdl beside
   the ramp devices, first in the PMOS row, which pulled ref_i to 33.9 fF.
3. The detector of the fix, with Xdk first in the PMOS row. The ramp then
   coupled 2.1 fF to ck_n.

The fix is the third with Xdc turned and Xdr at 74 um. The figures of the
three attempts come from ``python3 bench/flag_points.py`` on each, and are
listed in the following table.

=======  ==============  ==============  ==================
Attempt  Schematic (ns)  Extracted (ns)  Extracted at tt,
                                         27 C (ns)
=======  ==============  ==============  ==================
1        4.75 to 6.45    6.02 to 8.39    7.00
2        4.67 to 6.07    5.61 to 7.46    6.39
3        4.66 to 6.07    5.60 to 7.39    6.36
=======  ==============  ==============  ==================

The fixed block passes ``signoff run signoff/pfdcp.toml`` (DRC, LVS, pex,
the offset row and its planted fault). The shorter NMOS row also shortens
the reset loop's wiring. The pump bench's extracted UP and DN overlap fell
from 958 to 806 ps at tt, from 1204 to 1017 ps at ss and from 765 to 643 ps
at ff, and its phase offset rose by 15 to 27 ps. The offsets are given in
the following table from the offset row of ``signoff run
signoff/pfdcp.toml``. The figures before the change come from the same
run with ``--only spec`` on the previous sources.

======  ========================  ========================
Corner  Before (VL, VMID, VH)     After (VL, VMID, VH)
======  ========================  ========================
tt      -23.6, 0.0, 18.3 ps       0.2, 21.5, 35.7 ps
ss      -3.5, 24.7, 47.0 ps       23.2, 47.4, 64.6 ps
ff      -31.0, -13.2, 2.5 ps      -12.5, 5.4, 17.9 ps
======  ========================  ========================

``python3 bench/pfd_check.py --points`` gives the same overlap on the
schematic as before, 170 to 286 ps, and a flag delay of 4.56 ns at least.
The flag-threshold cases of that testbench (a phase error of T less 0.8 ns
reads no flag, T less 0.2 ns reads a flag, on either input) pass at ff,
-40 C and at ss, 125 C. The PFD's supply current in that testbench at
tt, 27 C and zero phase error rose from 47.2 to 66.6 uA, for the larger
capacitors.

The stillock configuration was not run. Its model bench measures T on the
schematic, now 5.15 ns at tt, 27 C instead of 5.65 ns. The flag delays in
Crossing runs and the flag delay row in section 6 of the stillock datasheet
were not regenerated and still give the former schematic.
