Oscillator input capacitance on vctrl
=====================================

1. Failure
----------

Four figures stood for the load that the oscillator's control input puts on
vctrl. The loop filter's netlist comment gave about 0.2 pF of tuning-shaper
input outside its 0.21 pF C3 device. The pump bench hung 70 fF on vctrl, and
the loop bench's settling run 30 fF. The model bench read the oscillator and
both window comparators together in one ac run at VMID, with the band pins
low, and added that reading to C3. The jitter budget's development entry
adds its own 70 fF.

2. Cause
--------

Each constant was an estimate from an earlier oscillator netlist, and no
bench measured the input where the loop uses it. Benches share no results,
so every bench that loads vctrl carried a figure of its own. The shaper's
input pairs are large (a 210 um PMOS and NMOS pairs of 22.5 um and 59.6 um on
the vctrl side), and their capacitance moves with vctrl as the pairs steer,
so a reading at VMID is not the reading at the lock point.

3. Measurement
--------------

The functions ring_input and window_input of the bench module for the vctrl
load read the capacitance of the vco cell's vctrl pin and of the vwin cell's
two comparator inputs. Each is an ac run at the operating point at 1 MHz,
with the ring enabled on its band through the band pins and biased by the
bias block as in the oscillator bench. One call takes about 2 s of CPU. The
oscillator bench prints the ring input at the lock point of each of its
temperatures, the band that holds 800 MHz nearest VMID. The model bench
adds the ring and window inputs at its own lock point to the C3 of the lf
cell at each temperature.

The next table lists the readings at tt, schematic, from the oscillator
bench and, for the window, the model bench.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Lock point
     - Oscillator input
     - Window inputs
   * - -40 C
     - band 4, 0.796 V
     - 179.8 fF
     - 5.1 fF
   * - 27 C
     - band 4, 0.951 V
     - 143.4 fF
     - 6.1 fF
   * - 125 C
     - band 4, 1.038 V
     - 140.4 fF
     - 6.1 fF

The model bench found the same lock points and the same oscillator inputs.
At 27 C the oscillator input is 186 fF at VL, 153 fF at VMID and 131 fF at
VH, and it does not depend on the band. The lf cell's own C3 is 0.213 pF, so
C3 is 0.362 pF at the lock point, where 0.45 pF was planned. The 20 fF of
vctrl wire that the plan counts in C3 is in no netlist and not in this sum.

4. Check
--------

At the operating point the ring sits balanced and does not oscillate. So the
ac reading was checked once against a transient with the ring running. A
10 mV sine at 20 MHz rode on vctrl from 14.7 ns, after twice the oscillator
bench's settling time, and the pin current in phase with the sine's slope
over two periods gave the capacitance. The ripple of the ring, 5.7 uA peak to
peak at 801.5 MHz, falls out over the whole periods.

.. list-table::
   :header-rows: 1

   * - Reading at tt, 27 C, band 4, 0.9511 V
     - Capacitance
     - CPU
   * - ac at 1 MHz
     - 143.41 fF
     - 1.6 s
   * - ac at 20 MHz
     - 143.78 fF
     - same run
   * - Transient, both periods
     - 143.96 fF
     - 13.4 s
   * - Transient, first and second period alone
     - 144.79 and 143.13 fF
     - same run

The two methods agree within 0.4%, so the benches take the ac reading. The
check is the module's own entry, ``python3 bench/vctrl_load.py 4 0.9511 --top
1.6936e9``, run on the oscillator bench's header and netlist at tt, 27 C,
with the time step of that bench's runs at 27 C.
