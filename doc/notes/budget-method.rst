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

2. Dividers, PFD and output buffer
----------------------------------

These blocks switch once an edge and have no steady bias point, so their
noise is read at each switching edge. bench/edge_noise.py runs one
transient of the four div2 stages, div25 on fbb, outbuf into a kit clkbuf_8
and 0.5 pF, and pfdcp with its bias block and its output held at vctrl, all
wired and loaded as in ip/stillock_core.spice with its wire loads. The ring
is replaced by a 50 ps pulse through a kit clkbuf_4, and the reference pin is
driven through a kit clkbuf_2 from a 0.2 ns edge placed near the feedback
edge. The model bench takes pfdcp from $SIGNOFF_NETLIST, so it is
simulated extracted.

Each counted path starts at a rising edge and follows the nets that switch
in turn to the edge that matters downstream, as listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Source
     - Path
     - Enters the loop
   * - dividers_shared
     - clk_vco to state to q400, q400 to state to q200
     - on every output edge, and on one in four also on the feedback edge
   * - dividers_feedback
     - q200 to state to q100, q100 to state to fb
     - as the reference does
   * - pfd_inputs
     - ref through the input buffer, the flop's b node and the true path
       to up and the pump's gpmain; fb through the complement path to dnb
       and gnmain
     - as the reference does
   * - output_buffer
     - q200 through gate, h and k to clk_adc
     - unshaped

At every net's crossing (the midpoint of its swing) the transient gives the
slope and the window from where the net has left 10% of its swing to the
crossing. A second deck holds the six blocks alone, with every one of their
nets held by a source at the transient's value at that moment, and the
switching net held through a current sense. The sensed current is the
devices' current I at the crossing, and I over the slope gives the node's
capacitance. .noise of the sensed current gives the noise current density of
the devices that conduct at that edge, its white part at 100 MHz and its
flicker part from the 1/f terms. A charge q in the window moves the crossing
by q / I, so an edge's variance is S_white times the window over 2 I^2, and
its flicker time density is S_flicker times (window / I)^2. Edges of one path
add in power. White jitter of a path repeats at the rate of the edge it
reaches (200 MHz at the output, 50 MHz at the PFD) and spreads over half that
rate. Reference-side jitter passes through the jitter transfer H, output-side
jitter unshaped. The shared stages add 1 - 2 Re(H) + 4 |H|^2 of their white
part, because the loop takes one in four of their output edges back through
H with its sign, and |1 - H|^2 of their flicker part. The reset edge is
common to both pump currents and is not counted.

3. Loop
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
     - ring stand-in of 50 ps edges, reference of 0.2 ns edges
     - section 2; the noise at each edge is taken as constant over its
       window
   * - Integration
     - 10 kHz to 25 MHz
     - the specification's band, in which the timing jitter is the same at
       800 and 200 MHz

4. Results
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

The dividers, PFD and output buffer were then estimated from their edges
(section 2) in place of the stated 1.5 ps. The runs were
``python3 model/budget.py --corner CORNER --icp 41.01e-6 --netlist FILE``
with the cells file of a model bench run, so pfdcp is extracted and the
other blocks are schematic. The tt run took the lock point of the model
bench at tt (band 4, 0.9511 V, 426.1 MHz/V), and the ss run searched its own.
The following table gives the figures at each run's lock point, with no
V-to-I lag.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C
     - ss, 125 C
   * - Lock point (band, vctrl), loop gain
     - 4, 0.951 V, 1.16
     - 6, 0.842 V, 1.63
   * - dividers_shared (div400, div200)
     - 0.092 ps
     - 0.161 ps
   * - dividers_feedback (div100, div50)
     - 0.066 ps
     - 0.123 ps
   * - pfd_inputs (both input paths)
     - 0.135 ps
     - 0.258 ps
   * - output_buffer
     - 0.055 ps
     - 0.080 ps
   * - The four together (rss)
     - 0.185 ps
     - 0.338 ps
   * - rj_ps, total
     - 5.902 ps
     - 5.957 ps
   * - rj_ps with the stated 1.5 ps in their place
     - 6.087 ps
     - 6.134 ps
   * - CPU of the whole estimate
     - 165 s
     - 169 s

A model bench run at tt made before this change put its worst point at band
5, VL, 125 C (loop gain 1.059) with 6.610 ps, of which 1.5 ps was the stated
figure. Its noise and that point's loop, with the four sources of the tt run
above in place of the stated figure, give 0.091, 0.064, 0.132 and 0.055 ps
and a total of 6.441 ps there. This was computed by the budget's loop
shaping from the two runs' saved results, not by a new model bench run.

The edge runs take about 35 s of one core at tt (a 25 ns transient of about
30 s and 26 noise analyses of about 6 s), beside the ring runs. Per edge the
white jitter is 22 to 171 fs at tt and 33 to 387 fs at ss, and the largest
is the feedback path's pass gate (fb_c1), whose 4.4 V/ns fall at ss is the
slowest edge counted. Flicker noise is counted but adds little, because each
edge gathers it over a window of 25 to 200 ps only.

5. Checks of the method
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

The window rule of section 2 was checked against charge kicks by
``python3 bench/edge_noise.py --corner tt`` on the schematic div2 and outbuf.
Kicks of 0.5 fC at 16 times from 150 ps before to 50 ps after each net's
crossing moved the q400 crossing by 2969 s/C at the q400 crossing and 3600
s/C at the state crossing, against 1/I of 2775 and 4070 s/C from the
estimate's operating points. Over the span the integral of h^2 was 1.2 times
the estimate's window over I^2 for q400 and 2.3 times for state. The sensitivity on
state stays near 2800 s/C for the whole span before its crossing, because
state floats on its weak keeper until the clock edge, and only the keeper's
much smaller noise reaches it there.

6. Limits
---------

The conversion treats each snapshot as quasi-static, takes the partner
output's ISF from symmetry rather than from kicks of its own, and takes the
three stages as identical. Supply noise and the ring's output buffer are not
simulated. The edge estimate takes the noise at each crossing as constant
over its window, counts no noise before the window on a dynamic node such as
the div2 state node, and sums the nets of a path in power, so a device
between two switching nets (the PFD's pass gates) is counted at both without
their correlation. The white floor is read at 100 MHz, not at the
harmonics of the carrier.
