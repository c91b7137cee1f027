=================================
stillock design review of the plan
=================================

1. Result
=========

The plan of record was reviewed before any circuit was designed, by reviewers
who had only the specification and the plan and who worked by hand analysis
and arithmetic. A second review of the plan added the cases R2-1 and R2-2.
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
     - osc bench band_step_us at nine points. The model's temperature ramp
       is not built yet.
   * - DR-02
     - The V-to-I input is cut off at VL at ss, -40 C, 1.71 V, so Kvco and
       the bandwidth collapse at the bottom of the window.
     - high
     - The V-to-I input is level-shifted to stay in strong inversion over the
       window.
     - osc bench kvco figures at VL, VMID and VH at nine points. The model's
       bandwidth and phase margin rows are not built yet.
   * - DR-03
     - A flag tally gives the wrong sign of a small frequency error, code 000
       is never tested and the search lands on the floor band.
     - high
     - Each trial times the first flag after a release on a reference edge,
       the neighbour band is tried and the final code is measured.
     - Open: the logic is not built yet (pending).
   * - DR-04
     - Standby keeps lock asserted and every wake raises a false loss of
       lock.
     - high
     - Standby clears lock, and wake releases the dividers on a rising
       reference edge and enables PFD and pump on the next falling edge.
     - The loop bench uses the same release order. The logic cases are open
       (pending).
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
     - Open: the jitter budget is not built yet (pending).
   * - DR-09
     - The loop-gain window held only at nominal passives and without the
       loads on vctrl.
     - high
     - The filter is re-derived with every load on vctrl counted in C3.
     - lf sizes C3 for its loads. The model rows are not built yet (pending).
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
     - Pump leakage checked on the cp development runs. The relock row and
       the crossing runs are open (pending).
   * - R2-1
     - After a long standby the oscillator has drifted out of the kept band,
       the pump cannot reach the new control voltage and nothing restarts the
       search.
     - high
     - The sequencer restarts the preset and band search when lock is not
       declared within a set count after the pump is enabled, or stays lost
       that long, and wake without a finished search starts there.
     - Open: the logic is not built yet (pending).
   * - R2-2
     - A search trial starts with ref_fast already set, and a divider chain
       clocked from qb gives the first feedback edge 10 ns after release.
     - high
     - Each divider stage is clocked from the q of the stage before, so the
       first feedback edge follows one oscillator cycle after release. The
       PFD is enabled on the falling reference edge after release and flags
       are ignored until the synchronisers flush.
     - loop bench release_fb_ns row. The logic part is open (pending).
