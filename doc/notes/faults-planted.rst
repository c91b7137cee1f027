Planted faults in the divider and the loop filter
=================================================

1. Narrow clocked pull-up in div2
---------------------------------

The patch tests/faults/div2_narrow_latch_pullup.patch draws xp2, the clocked
device of the input latch's series pull-up, 0.5 um wide instead of 1.5 um.
The chain still divides 800 MHz by 4 in the duty-cycle deck at all nine
points, so the bench completes and prints its figures. At -40 C at
each process corner, and at ss, 27 C, the chain's reach falls below 1.1
times the ring's top frequency, so the divider_reach row fails there.

The figures in the table below are from bench/divider.py run alone at each
point, with the kit header of bench/points.py, on the clean and the patched
schematic netlists.

======== ====== ============ ============ ============= ===============
Process  Temp   Ring (MHz)   Clean ratio  Patched chain Patched ratio
                                          (MHz)
======== ====== ============ ============ ============= ===============
tt       -40 C  1528         2.274        1269          0.830
tt       27 C   1365                      1522          1.115
tt       125 C  1237                      1800          1.455
ss       -40 C  1163         2.167        0             0.000
ss       27 C   1046                      1058          1.011
ss       125 C  951                       1305          1.372
ff       -40 C  2035         2.197        1878          0.923
ff       27 C   1828                      2160          1.181
ff       125 C  1652                      2415          1.462
======== ====== ============ ============ ============= ===============

The clean netlist was run at -40 C only. The patched netlist fails the row
at four of the nine points and passes at the other five.

At ss, -40 C the patched chain already fails at 1 GHz, the bottom of the
bench's search, so the bench reports a reach of zero.

2. Short zero resistor in the loop filter
-----------------------------------------

The patch tests/faults/lf_short_r1.patch draws R1 at half its length
(l=12.02 um). The model bench's ac fit of the lf cell at tt gives R1 of
4.171, 4.284 and 4.529 kohm at -40, 27 and 125 C, against 7.964, 8.189 and
8.673 kohm for the clean cell, so the loop gain falls to 0.52 of its clean
value.

The model bench at tt printed the bandwidths in the table below for the
clean and the patched cell, with the same pump currents and oscillator gains
in both runs. Every point falls to 0.48 to 0.55 of its clean bandwidth, and
the ten points at VMID and VH, which pass clean, miss the 1.5 MHz limit.

==== ===== ====== ============= ================ ==================
Band Level Temp   Kvco (MHz/V)  Clean bw (MHz)   Patched bw (MHz)
==== ===== ====== ============= ================ ==================
4    VL    -40 C  493.1         3.462            1.667
4    VMID  -40 C  391.7         2.645            1.351
4    VH    -40 C  318.1         2.049            1.127
4    VL    27 C   500.6         3.470            1.664
4    VMID  27 C   403.2         2.702            1.363
4    VH    27 C   332.5         2.129            1.148
5    VL    27 C   497.6         3.446            1.654
5    VMID  27 C   395.8         2.641            1.340
5    VH    27 C   322.0         2.048            1.118
4    VL    125 C  476.1         3.251            1.561
4    VMID  125 C  390.8         2.587            1.301
4    VH    125 C  327.9         2.081            1.112
5    VL    125 C  469.6         3.200            1.540
5    VMID  125 C  386.4         2.552            1.288
5    VH    125 C  324.8         2.057            1.103
==== ===== ====== ============= ================ ==================

The clean run's loop gain at VL is 1.56 to 1.67, above its window of 0.84
to 1.44, so the five VL points miss the 3 MHz limit with the clean cell.
A clean loop gain anywhere in the window becomes 0.44 to 0.75 with the
patch, and model/equations.py gives 0.92 to 1.44 MHz there with the patched
filter at tt, 27 C, so at tt the fault is caught wherever the oscillator
gain lies in its window. With the patched filter of ff, -40 C and its
smaller C1, a loop gain of 0.75 gives 1.52 MHz.

All figures in this note are from schematic netlists. Both model bench runs
were stopped during their jitter budget, after the bandwidth lines.
