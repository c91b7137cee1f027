Pump mirror fingers in other model bins
=======================================

1. Failure
----------

The first extracted pfdcp did not bias like its schematic. In a scratch
operating-point deck at tt, 27 C and 1.8 V, with 10 uA drawn from ibias,
the preset on and vmid at 0.9 V, the extracted netlist gave these node
voltages against the schematic of pfd and cp.

The following table compares them.

=============  =============  ==========================  ====================
Node           Schematic      Extracted, 2 to 4 um        Extracted, fingers
                              fingers                     of 7.76 to 8.04 um
=============  =============  ==========================  ====================
nref           689.50 mV      702.73 mV                   689.49 mV
ibias          1110.5 mV      1121.9 mV                   1109.8 mV
=============  =============  ==========================  ====================

The deck is not kept in the project.

2. Cause
--------

The kit bins its transistor models by width, and the schematic's mirror
devices (8 to 64.32 um) all fall in the widest bin, from 7 um up. The
first layout split them into two-finger units of 4.0 and 4.02 um (PMOS) and
2.0 and 1.94 um (NMOS). At a length of 2 um the NMOS diode's 2.0 um
fingers and the sink's 1.94 um fingers then used two different bins, 2 to
3 um and 1.68 to 2 um, so the sink's ratio to its diode was no longer the
one trimmed on the schematic. The PMOS fingers shared one bin, but not the
schematic's, which moved the input diode's voltage by 11 mV.

3. Fix
------

Every mirror finger is at least 7 um wide: eight 8.04 um units of xpsrc,
two 8.0 um units each of xpin and xpref, four 7.76 um units of xnsnk and
one 8.0 um unit of xnref, placed common-centroid with a dummy at each end.
The fingers of the buffer devices were already 21.3 to 25.6 um wide. The
extracted voltages then agree with the schematic within 0.7 mV.
