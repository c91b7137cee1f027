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

3. Status
---------

Open. The 10 to 90% step times of the oscillator bench are read through this
map, so they include the overshoot. A full transient of one tracking step at
the fastest point is needed to confirm the map before the tracking step is
trusted in the locked loop.

All figures in this note are from the schematic netlist of vco, in the band
runs of the osc bench (its data files) and in its settling-check run.
