Whole transistor loop stops on close breakpoints
================================================

1. Failure
----------

``make loop-full CORNER=tt`` at commit f27a359, the first whole run with the
controller in the deck through d_cosim, stopped 405.5 ns into the run, about
17 reference cycles after the PFD enable and before its first round was
printed. ngspice reported a time step too small (6.25e-24 s), with a node of
the V-to-I converter named as the trouble.

2. Cause
--------

The deck of that run was copied and run alone to 450 ns with one change at a
time. The table below gives each run.

.. list-table::
   :header-rows: 1

   * - Run
     - Options and largest step
     - Result
   * - same
     - method=trap rshunt=1e12, 5 ps
     - time step too small at 405.542 ns (xcore.xfront.xbias.enb)
   * - gear
     - method=gear rshunt=1e12, 5 ps
     - time step too small at 405.542 ns (xcore.xvco.sn1)
   * - step4
     - method=trap rshunt=1e12, 4 ps
     - time step too small at 15.0 ns (xcore.xvco.sn1)
   * - minbreak
     - method=trap rshunt=1e12 minbreak=1e-13, 5 ps
     - reached 450 ns

The stop falls at the same instant with either integration method, the
node named changes from run to run, and the collapsed step is below the
spacing of double-precision time values near 400 ns. A step that small comes
from two breakpoints set a rounding step apart, which the controller's
bridge and d_cosim events can do, and not from a device. The short
transistor run of the loop bench, at a 20 ps largest step, had not met it.

3. Fix
------

Every transistor deck of the loop bench sets minbreak=1e-13, so that
breakpoints closer than 0.1 ps are merged, far below the 5 to 20 ps
largest steps of its runs. A new whole run was started with the fix at
commit e145d14, and its record is in the datasheet.
