Oscillator band envelope over the corners
=========================================

1. Failure
----------

With the first band set (11% steps, 18 fF fixed load a node, units of 14.8 to
7.9 fF), the nine corner and temperature points gave a spread far wider than
the band plan's estimate. Band 7 at VH reached only 855 to 896 MHz at ss
(1.71 V), band 0 at VL was still 751 MHz at ff, -40 C, and band 7 at ss, -40 C
flattened near VH (829, 863 and 866 MHz at VL, VMID and VH). The range rows
need at most 680 MHz and at least 920 MHz.

2. Cause
--------

The frequency follows the tail current and the load strength, and both move
with the thresholds and the mobility. At ss, -40 C the level-shifting follower
on vctrl runs out of headroom under vdd near VH. An operating point at VH gave
the shifted node at 1.657 V against 1.71 V, the V-to-I input in triode (17 mV
across it) and the stage tails at 0.10 V.

3. Attempts
-----------

Each attempt was judged by the band runs of the oscillator bench (all eight
bands at VL, VMID and VH) at the points named in the table below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst figures
   * - 1
     - Band steps of 15% (units of 23.2 to 10.2 fF, fixed load 7.5 fF),
       nfet_01v8_lvt input pair for tail headroom, follower w=20 on a
       w=0.42 l=4 bias, V-to-I diode w=16 l=0.5
     - fmin 733.8 MHz (ff, -40 C), fmax 934.8 MHz (ss, 125 C),
       overlap -31.6% (ss, -40 C)
   * - 2
     - As 1, with the follower back at w=10 on a w=0.42 l=1 bias
     - overlap -76.5% (ss, -40 C, band 4 at 790 and 813 MHz at VMID and VH),
       so it was dropped

Attempt 1 is the design in the netlist. At tt, 27 C it spans 436.5 to
1423.2 MHz with 35.6% overlap, and 800 MHz lies in band 3 at 1.03 V with
337 MHz/V at VMID.

The oscillator bench gave the figures below for attempt 1. The slew sizes
changed between these runs, which does not touch the band runs. The sign-off
run added tt, -40 C at 498.2 MHz, 1668.0 MHz and 26.1%.

.. list-table::
   :header-rows: 1

   * - Point
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
   * - tt, 27 C
     - 436.6
     - 1423.2
     - 35.6
   * - tt, 125 C
     - 388.2
     - 1206.8
     - 43.0
   * - ss, -40 C
     - 358.0
     - 1235.4
     - -31.6
   * - ss, 27 C
     - 324.6
     - 1111.0
     - 15.7
   * - ss, 125 C
     - 272.1
     - 934.8
     - 26.4
   * - ff, -40 C
     - 733.8
     - 2183.5
     - 43.3
   * - ff, 27 C
     - 641.9
     - 1871.9
     - 51.0
   * - ff, 125 C
     - 574.8
     - 1598.0
     - 56.4

4. Status
---------

Open for range_low (733.8 MHz at ff, -40 C) and band_overlap (-31.6% at ss,
-40 C). range_high holds at the eight points run. The spread between ff, -40 C and ss,
125 C is 2.7 for one band at one vctrl, not 2.1. At ss, -40 C every band tunes
only 10 to 18% across the drift window, while adjacent bands lie 16 to 18%
apart there, so the bands leave gaps. A further attempt needs a V-to-I whose
gain holds at ss, -40 C without saturating the follower, for example a shift
that tracks the NMOS threshold, before the band steps can grow further.

All figures in this note are from the schematic netlist of vco.
