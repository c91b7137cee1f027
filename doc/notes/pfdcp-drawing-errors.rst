PFD and pump layout drawing errors
==================================

1. Failure
----------

Besides the tap distance, the first ``signoff run signoff/pfdcp.toml
--only drc`` of pfdcp reported two drawing errors in the layout script.

The following table lists them.

=======================  ==========  ==========================================
Rule                     Markers     Place
=======================  ==========  ==========================================
psdm.1 (KLayout)         2           below the xhigh_po resistors xrin and Xrr
via3.4_a (KLayout),      1 and 4     via3 of the vdum strap from the MIM
via3.5 (Magic)                       capacitor's top plate
=======================  ==========  ==========================================

The figures come from the drawn layout, not from a simulation.

2. Cause
--------

The psdm over each xhigh_po resistor stopped 0.19 um above the psdm of the
row's substrate tap, under the 0.38 um minimum. The via3 that joins the
capacitor's m4 strap to the vdum riser was drawn 0.03 um below the end of
the riser, so metal 3 did not enclose it.

3. Fix
------

The resistor's psdm now reaches down to the tap's psdm and merges with it.
The via3 sits inside the riser with the m4 strap around it by at least
0.065 um. LVS was unchanged by both fixes.
