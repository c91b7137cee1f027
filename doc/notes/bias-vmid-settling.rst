vmid preset settling through R1
===============================

The vmid buffer settles 100 pF within 5 mV in 0.35 to 1.14 us at every corner
and crossing when the capacitor is tied directly to the transmission gate
(bench/bias_check.sp). In the loop the preset gate reaches C1 only through R1
(8.2 kOhm), so the time constant cannot fall below R1 times C1, 0.82 us. A tt,
27 C run with R1 in series and C2 beside it took 4.9 us from 0 V and 5.0 us
from vdd to bring C1 within 5 mV, almost all of it set by R1 and C1.

The buffer is not the limit. Settling within 2 us needs either a second preset
switch on the node between R1 and C1 or a longer preset time before the first
band trial (the sequencer waits 128 reference cycles, 2.56 us).

All figures in this note are from the schematic netlists of bias and cp in
the development bench bench/bias_check.sp and in scratch decks that are not
kept in the project.
