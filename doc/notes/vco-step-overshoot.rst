Band step overshoot with a half-on unit switch
==============================================

1. Failure
----------

The quasi-static band-step map of the oscillator bench measures the ring at
fixed levels of one unit's switch gate, each level from its own operating
point. That map is not monotonic. With unit 1's gate at 0.41 to 0.46 vdd the
ring runs faster than with the unit fully open, so a tracking step from code 0
overshoots the next band's frequency before it settles there. The table below
gives band 0 at VMID, the ring at the forced gate levels, and band 1 at VMID.

.. list-table::
   :header-rows: 1

   * - Run
     - Band 0 (MHz)
     - 0.72, 0.54, 0.46, 0.41, 0.35 vdd (MHz)
     - Band 1 (MHz)
   * - Second band set, ss, -40 C
     - 395.9
     - 397.0, 403.5, 446.7, 504.3, 469.3
     - 466.3
   * - Second band set, ff, -40 C
     - 844.2
     - 845.9, 849.3, 857.2, 887.3, 1039.8
     - 965.9
   * - Third band set, ss, -40 C
     - 287.8
     - 290.1, 300.7, 401.1, 360.0, 345.0
     - 343.6
   * - Third band set, ff, -40 C
     - 649.5
     - 652.0, 659.2, 679.2, 786.9, 781.1
     - 756.0

2. Cause
--------

The cause is not isolated. The clock at the forced levels is clean and
regular (for example 2.49 ns periods at 401 MHz), so the readings are not
miscounted edges. The likely cause is the switch's resistance, which passes
through the unit's reactance while the gate crosses threshold. The unit then
loads the ring with loss as well as capacitance, which lowers the ring's
swing, and a current-steered ring runs faster at a smaller swing.

3. Fix
------

The quasi-static map now keeps the whole frequency against time of a step.
The driver run of the osc bench steps every measured unit both ways (code to
code + 1 and back), and the model bench passes the profile of each step to the
model as the share of the frequency change at even times after the code
change, down to a new record per kind, direction and temperature. A share may
go below 0 or above 1. The sampling is the coarsest of 101 to 801 points that
follows the mapped track within 1% of the change. The model takes the profile
of the step's direction, and a code change during a step starts from the
frequency that the last step had reached.

The table below gives the map for the step from code 0, from the driver and
band runs of the band-step bench in the runs of section 4.

.. list-table::
   :header-rows: 1

   * - Point
     - Band 0, 0.72, 0.54, 0.46, 0.41, 0.35 vdd, band 1 (MHz)
     - 10 to 90%, up and down (us)
     - Excursion, up and down
   * - ss, -40 C
     - 277.2, 278.6, 285.2, 354.3, 354.2, 337.7, 336.7
     - 37.24, 17.41
     - 29.6%, 29.6%
   * - ff, -40 C
     - 596.6, 598.3, 603.0, 614.4, 670.2, 744.3, 699.7
     - 16.65, 8.85
     - 43.0%, 42.9%

The gate of a unit rises about twice as fast as it falls, so a step down is
the shortest tracking step. At ff, -40 C it leaves 0.85 us over the 8 us of
band_step_time. The osc bench, whose band_step_us now covers both directions,
was not run after the change.

4. Full transient of one step
-----------------------------

The band-step bench runs vco, bias and the div2 that loads it, with vctrl at
VMID, through the step from code 0 to code 1. A whole step would take several
hours of CPU (2.4 ms a time point, about 50 s a microsecond of ring at ss,
measured on a 2 us slice at ss, -40 C), so only the part where the driver
run's gate crosses the threshold is resolved. The drivers reach it in a coarse
run at 10 ns steps (gear, trtol 50), and the fine run starts from that run's
node voltages 0.5 us before the slice, at 52 steps a cycle of 1.2 (ss) or 1.3
(ff) times band 1. At ss the coarse run has the ring enabled, at which step it
does not oscillate. At ff the coarse run with the ring enabled oscillated and
ran at over 40 s of CPU a microsecond, so it was run with the ring stopped.
The ring's frequency is counted edge by edge over 300 ns and compared with the
map on the driver run's gate. Both runs were made side by side, one core each,
by the commands of ``make band-step-full`` with their own output folders. The
results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Run
     - Gate slice (vdd)
     - Ring peak, map peak (MHz)
     - Excursion, ring and map
     - Largest difference
     - CPU
   * - ss, -40 C
     - 0.55 to 0.35 (156.1 to 224.7 us)
     - 381.8 at 195.2 us, 354.3 at 187.2 us
     - 75.7%, 29.4%
     - 53.5% of the change, at 179.1 us
     - 4077 s
   * - ff, -40 C
     - 0.44 to 0.27 (79.7 to 103.9 us)
     - 752.0 at 90.6 us, 744.1 at 93.1 us
     - see below
     - see below
     - 3161 s

At ss the ring follows the map within 1 MHz to a gate of 0.54 vdd, then rises
later and more steeply than the map and peaks between the forced levels of
0.46 and 0.41 vdd, 13.4% above band 1, where the map reads 5.2%. The gate of
the running ring stays within 19 mV of the driver run's. The excursion is
therefore real and larger than the map, whose five gate levels miss its
peak. At ff the ring started from the stopped state at 152 MHz and reached
the map only about 8 us into the slice, so the bench's printed difference
(476.5%) and ring excursion (431.5%) come from that start and not from the
step. After it the ring peaks 7.5% above band 1 against the map's 6.4%, and
it is back at band 1 (700.6 MHz) at 0.27 vdd, where the map, which joins
0.35 vdd straight to the fully open switch, still reads 734.4 MHz.

5. Effect on the loop
---------------------

The model ramps at ss were run from the parameter file that the model bench
wrote at ss (build/dev/step_model_ss), with the band-step profiles of the
map. The largest move of the phase error at the PFD during a band step was
2.276 ns in each of the four ramps, against 3.48 ns, half the least flag
delay of that file (6.96 ns at -40 C). The same ramps from -40 C with the
tracking step up at -40 C replaced by the ss, -40 C full transient spliced
into the map gave 2.276 ns again, so that step's larger excursion did not set
the figure. The model bench at ss itself stopped at its relock scenarios on a
reader fault that has since been mended, and was not run again.

6. Status
---------

Open. The map's forced gate levels are too coarse to hold the excursion, and
the full transient at ss, -40 C reads a peak 2.6 times the map's. The ff run
needs the ring on before its slice, or a longer lead. A down step has no full
transient yet.

All figures in this note are from the schematic netlists of vco, div2 and
bias. The full transients are in build/dev/step_full_ss and step_full_ff.
