V-to-I output clamped near VL at ff, 125 C
==========================================

1. Failure
----------

The first cut of the resistor-set V-to-I summed its two amplifier halves on
the pass device's gate (vg), with the PMOS pair's output drain on vg as in a
plain five-transistor stage. In the oscillator bench at ff, 125 C every band
tuned only 5.8% from VL to VMID against 11% from VMID to VH, and the least
half-range fell to 0.054 (band 0 at 547.9, 581.9 and 649.9 MHz at VL, VMID
and VH). A DC sweep of vctrl in a scratch deck held vs at 0.83 V for every
vctrl below 0.8 V at that point.

2. Cause
--------

Near VL the pass device needs its gate about 0.55 V below vdd, which at
1.89 V is above the PMOS pair's common source (vctrl plus one source-gate
voltage, 1.28 V in that sweep). The vctrl-side PMOS input device then
conducts backwards from vg into the pair's tail node and clamps vg there, so
the loop loses control and vs stays above vctrl.

3. Fix
------

The PMOS pair's drains now go into two NMOS diodes. One mirror folds the
vctrl-side current into the NMOS half's PMOS load, and the other sinks the
feedback-side current from vg, so no PMOS input drain touches vg. The NMOS
pair's tail went from 20 uA to 40 uA. The same sweep then held vs within
6 mV of vctrl from 0.55 to 1.3 V at ff, 125 C, ff, -40 C, ss, -40 C,
ss, 125 C, tt, 27 C and tt, 125 C. The folded loop rang at about 70 MHz after
a 20 mV step at ff, 125 C with the 1 pF compensation, so the Miller capacitor
went to 3 pF and its series resistor to about 3.3 kohm. A 20 mV step then
settles within 5 mV by 20 ns at ff, 125 C and within 1% by about 30 ns at
ss, -40 C.

The Miller capacitor was later replaced by a PMOS capacitor from the pass
gate to vdd, because its current ran through the pass device into the tail
copy and gave the ring a fast path (doc/notes/loop-model-agreement.rst,
section 6).

All figures in this note are from the schematic netlist of vco, in the osc
bench and in scratch DC and step decks that are not kept in the project.
