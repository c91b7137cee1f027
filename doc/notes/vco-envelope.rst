Oscillator band envelope over the corners
=========================================

1. Failure
----------

With the band set sized at tt, 27 C (band 0 at VL 476 MHz, band 7 at VH
1218 MHz), the nine corner and temperature points gave a spread far wider than
the plan's estimate. Band 7 at VH reached only 855 to 896 MHz at ss (1.71 V),
and band 0 at VL was still 751 MHz at ff, -40 C. The range rows need at most
660 MHz and at least 948 MHz with the 3% margin.

Band 7 at ss, -40 C also flattened at the top of the window (829, 863 and
866 MHz at VL, VMID and VH).

2. Cause
--------

The frequency follows the tail current and the load strength, and both move with
the thresholds. The ff to ss ratio was about 2.1 at band 7, against the 1.8
that the plan's band set allows. At ss, -40 C the level-shifting follower on
vctrl runs out of headroom under vdd near VH, so the V-to-I saturates there.

3. Status
---------

Open. The band set and the V-to-I are not yet resized for the measured envelope.
