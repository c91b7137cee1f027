=================================
stillock design review of the plan
=================================

1. Result
=========

The plan of record was reviewed before any circuit was designed, by reviewers
who had only the specification and the plan and who worked by hand analysis
and arithmetic. A second review of the plan added the cases R2-1 and R2-2.
The first loop was reviewed after it landed (RV-01 to RV-07), and the plan
revised for it was reviewed once more (DR-12 to DR-16). The control logic,
the model, the corners and the drawn pfdcp were reviewed after they landed
(RV2-01 to RV2-09), and the plan revised for that review was reviewed again
(DR-17 to DR-19). The closed loop with the drawn pump was reviewed
(RV3-01 to RV3-05) and the plan for the locked loop's gain after it (DR-20
to DR-24). The loop on the pump's measured gain was reviewed (RV4-01 to
RV4-05), and the plan for the loop in lock on every transistor after it
(DR-25 to DR-28). Where a row's fix is not built yet, its last column says
so, and the rows of the specification that it leaves unmet stand in
signoff/pending.
Each fault is listed below with its severity, the fix taken into the design
and the test or run that covers it now. Severity is high where the fault
breaks a binding row at some corner, medium where it costs margin.

The table below holds one row for each fault.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - A tracking band step slewed on the switch gate moves the frequency in
       1 to 2.7 us, so the phase moves 4 to 7 ns against a 3.5 ns flag delay
       and every step raises loss of lock. Equal units gave unequal steps.
     - high
     - The slew is specified on frequency (10 to 90% in 8 to 40 us), the
       units are sized for equal 11% steps and the flag delay is at least
       4 ns.
     - osc bench band_step_us at nine points. model bench ramp_flags over
       the temperature ramp at every corner.
   * - DR-02
     - The V-to-I input is cut off at VL at ss, -40 C, 1.71 V, so Kvco and
       the bandwidth collapse at the bottom of the window.
     - high
     - The V-to-I input is level-shifted to stay in strong inversion over the
       window.
     - osc bench gains at VL, VMID and VH at nine points. model bench bw_mhz
       and pm_deg at VL, VMID and VH at three temperatures a corner.
   * - DR-03
     - A flag tally gives the wrong sign of a small frequency error, code 000
       is never tested and the search lands on the floor band.
     - high
     - Each trial times the first flag after a release on a reference edge,
       the neighbour band is tried and the final code is measured.
     - logic bench cases with errors of 0.2, 1.25 and 5% of either sign at
       random starting phase, the cannot-calibrate cases at both ends of the
       code, and search_midway with the target midway between two bands.
   * - DR-04
     - Standby keeps lock asserted and every wake raises a false loss of
       lock.
     - high
     - Standby clears lock, and wake releases the dividers on a rising
       reference edge and enables PFD and pump on the next falling edge.
     - logic bench standby cases of 1, 10 and 100 us (lock low in standby, no
       loss of lock at wake). model bench relock_us at every corner.
   * - DR-05
     - The band envelope was asserted, and the kit's resistor spread alone
       can shift the band set by -26% to +35%.
     - high
     - The envelope is measured at nine points and widened per band.
     - osc bench fmin_mhz and fmax_mhz at nine points.
   * - DR-06
     - A slow reference edge against the sharp feedback edge adds 50 to
       250 ps of static phase error at the PFD input buffers.
     - high
     - Identical input buffers with a slew-tolerant first stage, a 0.2 ns
       edge requirement at the reference pin, and benches driving that edge.
     - pump bench phase_offset_ps and loop bench static_phase_error_ps,
       both driven through a kit clock buffer at a 0.2 ns edge.
   * - DR-07
     - A single-pair dummy buffer cannot follow vcp across the window at
       1.71 V, which costs about 108 ps of static phase error.
     - high
     - Complementary-input unity-gain buffer, tracking within 20 mV from
       0.25 to 0.75 of vdd.
     - pump bench at VL, VMID and VH, with mismatch samples at ss.
   * - DR-08
     - The jitter budget left out R3.
     - medium
     - R3 is 9.3 kohm with C3 0.45 pF, and both filter resistors are in the
       budget.
     - model bench rj_ps, with R1 and R3 listed by name in the budget's
       output.
   * - DR-09
     - The loop-gain window held only at nominal passives and without the
       loads on vctrl.
     - high
     - The filter is re-derived with every load on vctrl counted in C3.
     - model bench bw_mhz and pm_deg with the filter values measured at each
       corner and temperature, C3 with its measured load.
   * - DR-10
     - The closed transistor loop may take an hour a corner.
     - medium
     - The rate is measured on a short run before the loop is closed, and
       the two-run form is used where a corner would take over 30 minutes.
     - loop bench, rate recorded in the datasheet.
   * - DR-11
     - Leakage into the filter at ff, 125 C droops vctrl by about 250 mV in
       100 us of standby.
     - high
     - Leakage into the filter node at most 15 nA at every process corner at
       125 C.
     - model bench relock_us with the filter-node leakage measured at 125 C,
       and the crossing run at ff, 125 C, 1.71 V (make crossings).
   * - R2-1
     - After a long standby the oscillator has drifted out of the kept band,
       the pump cannot reach the new control voltage and nothing restarts the
       search.
     - high
     - The sequencer restarts the preset and band search when lock is not
       declared within a set count after the pump is enabled, or stays lost
       that long, and wake without a finished search starts there.
     - logic bench cases standby_drift_restart and standby_during_search.
   * - R2-2
     - A search trial starts with ref_fast already set, and a divider chain
       clocked from qb gives the first feedback edge 10 ns after release.
     - high
     - Each divider stage is clocked from the q of the stage before, so the
       first feedback edge follows one oscillator cycle after release. The
       PFD is enabled on the falling reference edge after release and flags
       are ignored until the synchronisers flush.
     - loop bench release_fb_ns row. The logic's release order is used by
       every search case of the logic bench.
   * - RV-01
     - The oscillator bench read every band at VL, VMID and VH in one
       transient, with 5.5 to 14.6 ns a level, while the ring takes about
       10 ns to settle at ss. Only the first level read true.
     - high
     - Every band and level is a transient of its own, started at the
       operating point of that level and read after the ring has settled.
       The osc, pump, loop and model benches share that one function.
     - osc bench at nine points. The settling check of doc/notes/vco-envelope.rst
       compares every reading at ss, -40 C and ss, 125 C with a transient
       three times as long.
   * - RV-02
     - The loop gain sat at 1.13 to 1.80, above the 0.84 to 1.44 that holds
       bandwidth and phase margin, and the V-to-I level shifter ran out of
       headroom near VH at ss, -40 C.
     - high
     - V-to-I with a resistor-set transconductance inside a loop with a
       complementary-input amplifier, half-range a between 0.10 and 0.13,
       and the pump current trimmed to the window.
     - osc bench range, overlap, a and gains at nine points. model bench
       bw_mhz and pm_deg at VL, VMID and VH at three temperatures a corner.
   * - RV-03
     - The band search waited 2.56 us after each band_fast step, while the
       step takes up to 6.19 us at ss, 125 C.
     - high
     - The trial wait is a register setting, 512 cycles by default, and the
       model follows the measured band_fast profile of its corner. The
       band_fast current was later raised so that the slowest step, 3.7 us
       at ss, 125 C, stays inside a third of the wait.
     - logic bench case with the slowest band_fast profile. model bench
       cold start at every corner.
   * - RV-04
     - Thin margins at a corner: flag delay 4.05 ns, comparator hysteresis
       0.9 mV, top band 1.6% over 920 MHz and a PFD overlap of 343 ps.
     - medium
     - T at least 4.5 ns, hysteresis at least 5 mV and overlap at most
       300 ps at all nine points, and the top band with 3% margin.
     - pfd and vwin development benches at nine points, recorded in
       doc/notes. The crossing runs.
   * - RV-05
     - The slow-corner settling run was still drifting when lock was judged.
     - medium
     - The settling run goes on until the drift over the last ten cycles is
       under 0.2 ps a cycle, up to a set count, and prints the count.
     - loop bench lock_wander_ps at every corner.
   * - RV-06
     - The divider may stop below the ring's fastest band, and a stopped
       divider reads as a slow oscillator, so the search locks up at the top
       band.
     - high
     - The chain toggles at 1.1 times the ring's highest frequency at every
       point. The logic reads no feedback edge for 8 cycles as too fast and
       steps the band down.
     - divider bench reach_ratio at nine points (project row). logic bench
       case with a divider that stops above a set frequency.
   * - RV-07
     - The ring stops following its tail current at ss, -40 C because the
       stage tails leave saturation, so no current-tuned V-to-I reaches the
       half-range needed for overlap there.
     - high
     - The ring keeps alpha between 0.5 and 0.65 with the tails at least
       0.1 V above saturation at ss, -40 C, 1.71 V.
     - osc bench prints alpha and the tail headroom for every band at every
       point.
   * - DR-12
     - At a loop gain of 0.80 the bandwidth is 1.46 MHz, under the 1.5 MHz
       limit.
     - high
     - The gain window is 0.84 to 1.44 and a is held between 0.10 and 0.13
       at every point.
     - model bench bw_mhz and pm_deg at VL, VMID and VH, at -40, 27 and
       125 C, at every corner.
   * - DR-13
     - Steps of 16% leave the top of the range uncovered at the measured
       spread.
     - high
     - Steps near 19%, at most (1 + 0.8a)/(1 - a), multiplying to at least
       3.18 over the seven steps.
     - osc bench fmin_mhz, fmax_mhz and overlap_pct at nine points, with S
       recorded in doc/notes/vco-envelope.rst.
   * - DR-14
     - A full transient of one slewed band step takes one to seven hours of
       CPU.
     - medium
     - f(t) of a step is built quasi-statically from the driver alone and
       the ring at fixed gate levels.
     - osc bench band_step_us at nine points.
   * - DR-15
     - The static phase error budget used typical numbers and left less
       margin than the extraction line.
     - medium
     - The budget is worked at 42 uA with the overlap held to 300 ps and
       the dummy tracking to 10 mV.
     - pump bench phase_offset_ps with mismatch samples at ss, and the
       offset bench of signoff/pfdcp.toml on the extracted pfdcp at tt, ss
       and ff (-31.0 to +47.0 ps). The pump and loop benches of the models
       configuration on the extracted block are open (signoff/pending).
   * - DR-16
     - The model-agreement metric counted the pump's static offset as model
       error.
     - medium
     - Each run's settled offset is subtracted before the two sequences are
       compared, and the start error is about 2 ns.
     - loop bench model_error_pct at every corner, and a test in which a
       model with its pump current off by a factor of 2 fails the row.
   * - RV2-01
     - The extracted pfdcp held UP and DN on together for about 1 ns a cycle
       at tt against 0.23 ns on the schematic, which would take the static
       phase error budget to about 198 ps at ss. The pump bench ran the
       schematic pfd and cp, so no bench showed it.
     - high
     - The reset gate reads both flops directly, its delay sits at each
       flop's reset devices and the loop is drawn around the block's axis,
       so the extracted overlap is 214 to 296 ps at tt, ss and ff. pfdcp
       replaces pfd and cp in the models configuration. Its small-signal
       gain near lock is still 1.5 to 2.4 times the DC pump current
       (signoff/pending).
     - offset bench of signoff/pfdcp.toml prints the overlap at VL, VMID and
       VH at tt, ss and ff on the extracted block. pump bench
       phase_offset_ps with 20 mismatch samples at ss and loop bench
       static_phase_error_ps at every corner, both on the extracted pfdcp.
   * - RV2-02
     - The ring's internal nets carry no wire load, so range_high's margin
       at ss, 125 C is unproven.
     - high
     - Estimated wire loads on the internal nets of vco, div2 and bias from
       the floorplan sketches (doc/floorplan.rst), and the ring's fixed
       capacitors smaller by the ring nodes' wire.
     - osc bench range_low, range_high and band_overlap at nine points with
       the loads in, divider bench divider_reach.
   * - RV2-03
     - The model's band step keeps only the crossings from 0.5% to 99.5% and
       drops the overshoot of a half-on unit switch, so the temperature ramp
       cannot show the excursion.
     - medium
     - The osc bench runs each step up and down, and the model takes the
       whole share of the change against time, overshoot included, by step
       direction. ``make band-step-full`` ran the ring through the part of
       one tracking step where the gate crosses threshold: at ss, -40 C the
       ring peaked 75.7% of the change past band 1 against the map's 29.4%,
       because the map's five gate levels miss the peak, and at ff, -40 C
       the run's start was not settled (doc/notes/vco-step-overshoot.rst).
       In the model's ramps at ss the phase error moved at most 2.28 ns
       during a band step, under half the flag delay, so the unit switches
       were not split. The map's under-reading stays open
       (signoff/pending, vco-step-map).
     - model bench ramps with the by-direction profiles, printing the
       phase error's largest move during band steps; osc bench
       band_step_time for steps up and down; recorded full-step runs.
   * - RV2-04
     - Standby clears the V-to-I pass gate and tail reference, so the ring
       wakes slower than the model's, which restarts at full frequency.
     - medium
     - The sequencer waits a register-set number of reference edges (8 by
       default) from the oscillator enable to the divider release, and the
       model's wake follows a transistor run of the ring.
     - model bench wake_ns (project row wake, at most 100 ns) at -40, 27
       and 125 C at every corner, and relock_us with the measured wake.
   * - RV2-05
     - The search compares the first-flag counts of two bands, and on a tie
       keeps the band above, which can lock near or below VL.
     - medium
     - The last trial of the successive approximation and the trial of the
       code above its result count fb_half on both edges over 256
       reference cycles (256 counts in lock), and the code whose count lies
       nearer 256 is kept, the result of the successive approximation on an
       exact tie (doc/notes/logic-search-count.rst).
     - logic bench case count_ff (bands at -6% and +11.9%, T = 4.6 ns,
       d0 = 1.68 ns, two seeds), which keeps the band below. The same
       cases on the earlier RTL kept the band above at one seed.
   * - RV2-06
     - A linear V-to-I current makes a concave tuning curve, and with the
       V-to-I's lag the loop gain spans 0.70 to 1.39 at ss, so bandwidth runs
       1.32 to 3.03 MHz.
     - high
     - The tuning current comes from an open-loop shaper of degenerated
       pairs against a local ladder, so that ln f rises evenly across the
       window (ratio 1.023 to 1.118 at the nine points in the CI sign-off
       run at 714b4de, 1.118 at ss, 27 C over the plan's 1.1, DR-18). The
       ring's step response at the lock point lags 1.6 to 3.5 ns at -40 and
       27 C and 3.7 to 13.8 ns at 125 C for the part that is not immediate,
       against the plan's 2 ns (signoff/pending).
     - osc bench kvco800_ratio_max at nine points, model bench bw_mhz and
       pm_deg at every point of each corner.
   * - RV2-07
     - The free-running oscillator gives about -86.6 dBc/Hz at 1 MHz, so the
       jitter estimate is 15.0 to 17.6 ps against 10 ps.
     - high
     - The fourfold ring and tail reference are built, and the tails stand
       on source resistors with wider ring loads to give them the headroom
       (Oscillator phase noise over its budget, sections 11 and 12): the
       free-running oscillator gives -95.4 to -95.9 dBc/Hz at 1 MHz at the
       three corners.
     - model bench rj_ps at every corner with each source printed: 6.56 to
       6.94 ps in the CI sign-off run at 714b4de, inside the 7 ps stretch
       row as well.
   * - RV2-08
     - The ramp from the search's lock at tt starts low in the window and
       never needs a band step, so tracking is never exercised at tt.
     - medium
     - The model bench also runs the ramp from each end of the range from a
       lock placed by the manual band at the window's edge in the drift's
       direction, handed to tracking (Band steps over the temperature ramp,
       section 6). ramp_flags counts all four ramps; ramp_band_steps is read
       from the cold ramp from the edge. Relock is also run after 100 us of
       standby entered halfway through a tracking step, from both ends of
       the range, where the ring wakes 8.2 to 11.0% off the carrier.
     - model ramp_band_steps and ramp_flags at tt, ss and ff, and the
       model bench of ``make crossings`` at the fast-hot crossing; relock
       row on the two mid-step wakes.
   * - RV2-09
     - The budget adds a stated 1.5 ps for the dividers, PFD and output
       buffer.
     - medium
     - The source is estimated from the device noise of the dividers, the
       PFD's input paths and the output buffer at each switching edge of
       one transient of those blocks in place: the conducting devices'
       .noise at a point frozen at the edge, over the node's current, and
       checked once against charge kicks on the first divider
       (doc/notes/budget-method.rst). Feedback and reference path jitter is
       shaped like the reference, the output path's reaches the clock
       unshaped.
     - model bench rj_ps at every corner, with dividers_shared,
       dividers_feedback, pfd_inputs and output_buffer printed by name.
   * - DR-17
     - The oscillator's power line and noise line could not both hold at the
       first pass's figure of merit.
     - high
     - The oscillator target is -95 dBc/Hz at 1 MHz within 12 mW, with the
       tails' and tuning path's noise removed before power is added. The
       fourfold ring is built. Tail source resistors on the former ring
       took the tails out of saturation at ss, -40 C (three attempts,
       Oscillator phase noise over its budget, section 11); with ring loads
       1.5 times as wide they hold there (section 12). The oscillator gives
       -95.8, -95.4 and -95.9 dBc/Hz at tt, ss and ff but 13.25 mW at tt,
       over the 12 mW (CI sign-off run at 714b4de), which stands open in
       signoff/pending as vco-noise.
     - jitter row at every corner, at the worst of the corner's points, with
       the oscillator's power and noise printed by the model bench; power
       row at tt. Open in signoff/pending as vco-noise.
   * - DR-18
     - A straight tuning curve still spans (1 + a)/(1 - a) of loop gain
       across the window, more than the bandwidth window holds.
     - high
     - The tuning current is shaped for an even slope of ln f, with the
       gain at VL within 1.1 times that at VH. The shaper's vctrl-side PMOS
       tail runs from its own low-overdrive diode, so it stays saturated
       near VH at ss, -40 C (doc/notes/vco-shaper-drift.rst). The ratio was
       1.018 to 1.061 at the nine points on the former ring; with the wider
       ring loads it is 1.023 to 1.091 at eight points and 1.118 at
       ss, 27 C (CI sign-off run at 714b4de), because the shaper was fitted
       to a ring that bent ln f the other way (signoff/pending).
     - osc bench kvco800_ratio_max at nine points, model bench bandwidth
       at every point of each corner.
   * - DR-19
     - The neighbour trial's first-flag counts resolve too little and carry
       the release offset, so the wrong band is kept in a few percent of
       searches.
     - high
     - The neighbour is chosen by a frequency count of fb_half edges over
       256 reference cycles, counted in the feedback domain, read into the
       reference domain 48 cycles after the count has stopped, 0.39% a
       count. The flow clocks fb_half at 8 ns, asynchronous to clk_ref.
     - logic bench cases count_T (T of 4.0 and 5.5 ns, d0 of 1.0 and
       1.7 ns, seeded ring phase at release, bands either side),
       count_midway (at and 1% either side of the tie) and count_vh and
       count_vl (targets 1.5 and 2% inside the window's edges); the flow's
       slack and route rows; tests/test_trial_count.py on the count alone.
   * - RV3-01
     - Near lock the extracted pfdcp delivered 1.5 to 2.4 times its DC
       current per unit of skew, because its short pulses reached the
       steering switches as runts, while the model, the loop equations and
       the jitter budget took the DC current. The locked loop's bandwidth
       was about twice the one that the rows judged.
     - high
     - The pump bench measures the charge against skew every 20 ps over
       about +/-260 ps of the zero-charge skew. The model's pump takes that
       curve at each window level and temperature, and the loop equations
       and the jitter budget take its slope at the zero-charge skew. The
       pump's enable gates turn each switch on before its twin lets go,
       which brought the worst ratio from 2.19 to 1.68. The rest is the PFD
       flop's width gain, and the row stays open (signoff/pending, four
       attempts in doc/notes/pfdcp-pump-gain.rst).
     - pump bench pump_gain_near_lock at VL, VMID and VH at three corners;
       model bench bandwidth, phase margin and jitter on the slope at
       lock; loop bench small_step_agreement.
   * - RV3-03
     - The noiseless settling run wandered 8 ps from cycle to cycle at ff,
       because the fitted oscillator's edge moved with the 50 ps largest
       time step.
     - medium
     - The settling run's largest step is 25 ps at every corner. Runs at
       12.5 ps moved lock_wander by at most 0.23 ps and the static phase
       error by at most 0.48 ps (doc/notes/loop-timestep.rst).
     - loop bench lock_wander at tt, ss and ff, with the half-step runs
       recorded.
   * - DR-22
     - A 100 ps step in lock could not tell a model at the near-lock slope
       from one at the DC current when the pump's excess gain was confined
       to +/-30 ps.
     - medium
     - The pump's charge is measured over +/-260 ps, the model takes the
       whole curve, and its local slope is judged over +/-130 ps of the
       zero-charge skew. The loop bench steps the reference by 100 ps once
       the settling run has met its drift limit and compares 20 cycles with
       the model. A model whose pump gain is 1.5 times too high gives
       21.1% in a short test.
     - loop bench small_step_agreement (1.8 to 2.3% in development runs at
       three corners), tests/test_loop.py, pump bench
       pump_gain_near_lock.
   * - RV3-02
     - The loop sat at the bottom of its bandwidth window, 1.545 MHz at ss,
       -40 C, VH, because the least loop gain of each corner was trimmed
       near the window's low end.
     - medium
     - Icp is one design value, set in the bias block (7.8 uA into the
       pump, 31 uA out) from the measured slope at lock at every point of
       the three corners, and C1 went to 60 pF for 60 degrees at the
       least point (doc/notes/loop-recentre.rst, bench/icp_trim.py). In
       the sign-off run at 152c42a the 48 points' geometric mean is
       2.118 MHz, every point lies within 1.713 to 2.467 MHz, the phase
       margin is at least 61.9 degrees and the jitter at most 9.0 ps.
     - model bench bandwidth and phase_margin at every point of tt, ss
       and ff; jitter at the worst point.
   * - RV3-04
     - The fourfold ring reached -92.8 dBc/Hz at 12.66 mW at tt, no better
       a figure of merit than the first ring, and the core drew 19.85 mW at
       ff, -40 C.
     - medium
     - Partly built. The tails stand on source resistors, and the ring
       reaches -95.4 to -95.9 dBc/Hz on the schematic; the drawn ring draws
       14.03 mW at its lock point at tt against the plan's 12 mW, and on the
       extracted ring the core drew 18.75 mW at ff, -40 C, within 20 mW.
     - model bench's oscillator power and noise at every corner, loop
       bench power at three corners, signoff/vco.toml's osc bench power at
       tt; the extracted figures from the CI run at 11cb85d;
       signoff/pending (vco-noise).
   * - RV3-05
     - The drawn ring's range is unknown, with 13% margin on range_high at
       ss, 125 C on estimated wire loads.
     - medium
     - Partly built. The oscillator is drawn (layout/vco.py) and its
       extracted ring covers 680 to 920 MHz with at least 11.30% margin
       (ss, 125 C). The bands, ramps, lock run and loop are not yet set
       again on it, so the PLL's benches still simulate the schematic.
     - signoff/vco.toml's row vco_coverage_margin at tt, ss and ff, with
       its planted LVS fault; signoff/pending (vco-extracted-loop).
   * - DR-20
     - A pump within 15% of its DC current could not hold a re-centred
       bandwidth window of 1.52 in loop gain.
     - high
     - The spread is held as a product of its factors: the shaper's ratio
       of at most 1.1 at every point, Icp times R1 from one resistor kind,
       and the lag. With the pump's slope at lock taken as measured, the
       bandwidth of the model bench's points spans 1.44 to 1 in the
       sign-off run at 152c42a, inside the 1.82 to 1 of the row's window. The
       pump's own part, its local slope within 10% of its DC current, is
       still open (RV3-01).
     - pump bench pump_gain_near_lock; model bench bandwidth at every point
       of each corner.
   * - DR-21
     - The loop section held three trim targets that a single Icp could
       not meet together.
     - medium
     - One rule, the geometric mean of the points' bandwidths at 2.12 MHz
       with every point inside 1.575 to 2.86 MHz, computed by
       bench/icp_trim.py from the model bench's logs of all three corners.
     - model bench bandwidth; tests/test_icp_trim.py.
   * - DR-23
     - The plan said that every row was met while the bandwidth row missed
       on the near-lock gain.
     - medium
     - The bandwidth row is judged on the slope at lock, and the work was
       ordered with the pump's gain first and the loop re-centred on it
       next. The row is met at every point in the sign-off run at 152c42a.
     - model bench bandwidth on the slope at lock.
   * - DR-24
     - Re-centring on a slower drawn ring could break the power rows.
     - medium
     - The drawn ring runs 6.1% below the schematic at ss, 125 C
       (1023.0 against 1089.8 MHz), inside the 10% budget, so neither its
       capacitance nor its tail current was changed. On the extracted ring
       the core drew 15.50 mW at tt and 18.75 mW at ff, -40 C.
     - signoff/vco.toml's coverage row and oscillator power at tt; the
       loop bench's power at three corners in the CI run at 11cb85d
       (doc/notes/vco-layout.rst).
   * - RV4-01
     - The whole run's small-step comparison started its model at the
       transistor ring's control voltage, where the fitted oscillator runs
       off 800 MHz, and read 52%; no run with every block on transistors in
       lock was in CI.
     - high
     - The loop bench runs a lock run with every block on transistors at
       every corner, started at the ring's own lock voltage and the pump
       curve's zero-charge skew, with an unstepped twin. The model starts
       from the run's filter state one cycle before the step, its frequency
       scale fitted to the held cycles, and the answers to the step are
       compared (Lock run with every block on transistors). `make loop-full`
       is compared the same way.
     - loop bench transistor_small_step and bandwidth_in_lock at tt, ss and
       ff; `make loop-full` at tt, recorded in that note.
   * - RV4-02
     - fb clocked the fb_half stage as well as the PFD, and the stage's
       state-dependent load made alternate feedback periods 20 ns plus and
       minus 2.4 ps.
     - medium
     - fb_half is clocked from fbb with a 5 fF wire estimate, and fb drives
       the PFD alone (Alternate feedback periods from the fb_half stage).
     - bench/fb_alternation.sp; loop bench fb_alternation_ps at tt, ss and
       ff; logic bench and reset test.
   * - RV4-03
     - The bandwidth row was judged at the nominal lock point only, while
       mismatch moves the lock point along the pump's curve.
     - medium
     - Each of the pump bench's 20 mismatch samples at ss measures its
       slope at its own zero-charge skew at VL, VMID and VH, its own filter,
       oscillator gain, vctrl load and tuning lag, and the loop equations
       give its bandwidth.
     - pump bench bandwidth_mismatch on 20 samples at ss;
       tests/test_pump_mismatch.py.
   * - RV4-04
     - Three different capacitances stood for the oscillator's input: about
       0.2 pF in the filter's comment, 70 fF in the pump bench and 30 fF in
       the settling run.
     - medium
     - One function measures the ring's and the window comparators' inputs
       at the lock point (143 and 6 fF at tt). The osc bench prints it, and
       the model, the settling run and the pump bench take it (Oscillator
       input capacitance on vctrl).
     - osc bench vco_input_ff; model, loop and pump bench vctrl load lines;
       tests/test_vctrl_load.py.
   * - RV4-05
     - CI grew from 31.7 to 47.9 minutes in one round.
     - medium
     - The lock run and its twin run beside the settling run, and no gate
       is eased. The time of each fresh-clone run is recorded.
     - CI run time, doc/notes/ci-run-time.rst.
   * - DR-25
     - The 20% small-step row passes a loop at 0.65 of the model's gain.
     - high
     - The lock run is also judged on the gain ratio r that fits its step,
       with the bandwidth at every carrier point of the corner's temperature
       at r times the pump's slope held to the bandwidth row.
     - loop bench bandwidth_in_lock; tests/test_loop.py returns r within
       0.02 for 0.65, 0.8, 1.0 and 1.25, and reads 20.9% at 0.65.
   * - DR-26
     - A lock run started from the settling run's voltages is not in lock,
       and a start or frequency error reads as disagreement.
     - high
     - The lock voltage comes from two ring runs of the transistor core
       with the pump off, the reference is placed at the zero-charge skew,
       the held cycles must drift less than 2 ps a cycle, and the step is
       read against the unstepped twin.
     - loop bench lock_drift_ps at tt, ss and ff; tests/test_loop.py, a
       20 ps start of either sign and a frequency offset of 0.05% either
       way read under 3%.
   * - DR-27
     - The 420 ps overlap was not paid for at the plan's own targets.
     - medium
     - Not built yet. The overlap is held to 300 ps until source and sink
       are within 2% and the samples' spread is inside its line.
     - Not covered yet. Planned: pump bench source, sink and sample spread
       as project rows in pfdcp's second pass.
   * - DR-28
     - The lock run did not fit in the CI time when placed after the
       settling run.
     - medium
     - The lock run starts from figures that exist before the settling
       run, the band curves, the fitted lock point and the pump curves, and
       runs beside it with its twin.
     - loop bench's printed run times; CI run time.
