Random jitter budget
====================

The random jitter of the 200 MHz clock is estimated by model/budget.py from
simulated sensitivities and device noise on the schematic. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the
jitter of a noiseless run is never used. Every figure below is such an
estimate.

1. Oscillator
-------------

The ring's impulse sensitivity function (ISF) comes from two transients of
the free-running ring at the lock point's band and control voltage, with the
bias block and a divider load as in the oscillator bench. Both runs use one
deck, one time step (at least 200 a cycle) and one length. The first has no
kicks. The second injects 20 triangular charge kicks of 1 fC (10 ps wide)
into r1p, starting after 12 cycles, three cycles and 1/20 of a cycle apart,
so that the kicks step through one cycle. The phase step of each kick is the
change in the delay of the r1p - r1n crossings behind the unkicked run's,
read in the third cycle after the kick. Reading against the unkicked run
rather than against a fitted period matters at ss, 125 C. There the unkicked
ring's period still shrank by about 0.05 ps a cycle between its 8th and 19th
cycles while the bias settled, and a first version that read against a
fitted period gave Gamma_dc = +0.61 where the comparison gives -0.12. The
node capacitance follows from the voltage step at the first kick, and qmax
is that capacitance times the node's peak-to-peak swing.

The device noise comes from .noise with every ring node held by an ideal
source at the unkicked run's voltages, at each of the 20 kick phases. The
tail bias net is held too, so that the ring's own devices are counted here
and the bias chain is counted in the tuning path. The currents into r1p, into
r1n and into both together are sensed, which gives each device's noise into
both outputs of the stage and their correlation. The top point of the sweep
(100 MHz) is taken as the white floor and the rest of each device's 1/f part
as its flicker noise.

The Hajimiri-Lee conversion adds white noise over the whole cycle through the
effective ISF and flicker noise only through its cycle mean. The partner
output's ISF is taken as the kicked node's half a cycle on, and the three
stages as equal copies. The tuning path is a second .noise with the tail bias
free: its noise at the tail bias net, referred to vctrl with the gain from
vctrl to that net at the sweep's lowest frequency, times Kvco gives the
frequency noise of the tail reference, the V-to-I converter and the bias
block.

2. Loop
-------

The loop equations of the model shape each source at the 800 MHz carrier:
the oscillator through 1 - H, R1 and R3 thermal noise (4kTR at the run's
temperature and resistance) through the filter and Kvco, and pump and
reference noise through H. The assumptions that the simulations do not give
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - Pump noise duty
     - 300 ps / 20 ns
     - both pump currents flow into the filter only during the PFD reset
       overlap, so white noise scales with the duty and flicker with its
       square
   * - Pump white floor
     - .noise at 10 MHz, both switches on, output held at vctrl
     - the pump output rolls off above 10 MHz
   * - Reference
     - -150 dBc/Hz at 50 MHz, flat
     - a crystal-class reference, assumed
   * - Dividers, PFD, output buffer
     - 1.5 ps
     - stated floor from the plan, not simulated
   * - Integration
     - 10 kHz to 25 MHz
     - the specification's band, in which the timing jitter is the same at
       800 and 200 MHz

3. Results
----------

The first table below is for the oscillator of the last commit. The
development entry builds its own header and finds the lock point with
the oscillator bench's functions and one more secant step, then runs the
estimate with Icp = 50 uA and the filter of ip/lf.spice at the corner (C3
with its 70 fF outside the filter). The runs below were made with
``python3 model/budget.py --corner CORNER`` at each corner's sign-off
temperature, on the schematic netlists. The tt run reused
the lock point of an earlier tt search (band 3, 0.9729 V, 354 MHz/V). Icp
was not trimmed, so the loop gain at ss, 125 C sits at 2.17, above the
plan's window, and its bandwidth of 4.32 MHz suppresses more of the
oscillator and passes more of R1 and R3 than the trimmed loop would.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - Lock point (band, vctrl)
     - 3, 0.973 V
     - 7, 0.654 V
     - 0, 0.830 V
   * - Kvco at 800 MHz
     - 354 MHz/V
     - 547 MHz/V
     - 385 MHz/V
   * - Loop gain, bandwidth
     - 1.18, 2.30 MHz
     - 2.17, 4.32 MHz
     - 1.08, 2.02 MHz
   * - Ring frequency in the runs
     - 799.7 MHz
     - 798.5 MHz
     - 801.1 MHz
   * - Gamma_rms, Gamma_dc, qmax
     - 1.30, -0.20, 64 fC
     - 1.01, -0.12, 37 fC
     - 1.55, -0.25, 76 fC
   * - Oscillator L(1 MHz), free-running, 800 MHz
     - -81.7 dBc/Hz
     - -77.8 dBc/Hz
     - -81.9 dBc/Hz
   * - Ring alone, its white part alone
     - -87.6, -88.5 dBc/Hz
     - -86.0, -86.5 dBc/Hz
     - -87.6, -88.7 dBc/Hz
   * - Tuning path alone
     - -83.1 dBc/Hz
     - -78.7 dBc/Hz
     - -83.4 dBc/Hz
   * - Ring devices
     - 14.73 ps
     - 15.46 ps
     - 14.91 ps
   * - Tail bias and V-to-I
     - 23.77 ps
     - 31.46 ps
     - 23.42 ps
   * - R1
     - 0.92 ps
     - 1.41 ps
     - 0.84 ps
   * - R3
     - 1.06 ps
     - 1.76 ps
     - 0.95 ps
   * - Pump
     - 1.07 ps
     - 1.22 ps
     - 1.09 ps
   * - Reference (assumed)
     - 0.24 ps
     - 0.34 ps
     - 0.24 ps
   * - Dividers, PFD, buffer (stated)
     - 1.50 ps
     - 1.50 ps
     - 1.50 ps
   * - rj_ps, total
     - 28.06 ps
     - 35.18 ps
     - 27.85 ps
   * - CPU of the estimate
     - 226 s
     - 251 s
     - 307 s

The oscillator was then revised (a V-to-I with an amplifier loop and a pass
device, and a shorter tail reference diode). The same command at each
corner, with its own lock search, gave the figures in the following table
for the revised oscillator.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 125 C
     - ff, -40 C
   * - Lock point (band, vctrl)
     - 4, 1.007 V
     - 7, 0.748 V
     - 1, 1.070 V
   * - Kvco at 800 MHz
     - 378 MHz/V
     - 448 MHz/V
     - 351 MHz/V
   * - Loop gain, bandwidth
     - 1.26, 2.49 MHz
     - 1.78, 3.63 MHz
     - 0.98, 1.82 MHz
   * - Gamma_rms, Gamma_dc, qmax
     - 1.29, -0.19, 62 fC
     - 1.04, -0.13, 47 fC
     - 1.63, -0.24, 86 fC
   * - Oscillator L(1 MHz), free-running, 800 MHz
     - -80.8 dBc/Hz
     - -80.7 dBc/Hz
     - -80.9 dBc/Hz
   * - Ring devices
     - 17.80 ps
     - 16.12 ps
     - 18.44 ps
   * - Tail bias and V-to-I
     - 22.29 ps
     - 18.08 ps
     - 26.34 ps
   * - R1, R3
     - 0.96, 1.11 ps
     - 1.24, 1.52 ps
     - 0.80, 0.90 ps
   * - Pump
     - 1.10 ps
     - 1.15 ps
     - 1.05 ps
   * - rj_ps, total
     - 28.62 ps
     - 24.38 ps
     - 32.22 ps
   * - CPU of the estimate
     - 285 s
     - 249 s
     - 225 s

The total misses the 10 ps row by a wide margin at every corner with either
oscillator, and the oscillator alone explains it. The failure is described in the note on the
oscillator's phase noise (budget-oscillator-noise). The phase noise by source
at tt, 27 C with the oscillator of the second noise attempt is plotted in
doc/phase_noise_tt.png.

4. Checks of the method
-----------------------

With the oscillator of the last commit, the run ``python3 model/budget.py
--corner tt --band 3 --vctrl 0.9729 --kvco 3.543e8 --linearity`` repeated the
kicks at 0.5 fC. It gave Gamma_rms 1.308
against 1.305 at 1 fC and Gamma_dc -0.194 against -0.202. Interpolated to
the same phases, the two ISFs differ by at most 5.3% of the largest value
on the ISF's steep edge (0.47 to 0.57 of a cycle) and by at most 2.2%
elsewhere, so 1 fC is small enough to be linear. In the tt run the phase step read one
cycle earlier differs by at most 0.27 ps, against steps of up to 6.9 ps, and
the difference shrinks about fivefold each cycle, so the third cycle is
settled to about 1%. The same figure is 0.19 ps at ss and 0.37 ps at ff, and
0.34, 0.17 and 0.40 ps at tt, ss and ff with the revised oscillator.

The estimate takes 224 to 307 s of one core, over the 3 minutes aimed at,
on a machine that ran other simulations at the same time. The two ring
transients take about 95 to 125 s each, and the 61 noise analyses 33 to 75 s,
more where every operating point goes through gmin stepping (ss and ff with
the first oscillator, every corner with the revised one).

5. Limits
---------

The conversion treats each snapshot as quasi-static, takes the partner
output's ISF from symmetry rather than from kicks of its own, and takes the
three stages as identical. Supply noise, the dividers, the PFD and the output
buffer are not simulated. The white floor is read at 100 MHz, not at the
harmonics of the carrier.
