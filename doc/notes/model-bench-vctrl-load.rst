Control node load below the filter's C3 estimate
================================================

1. Failure
----------

The loop filter's C3 is planned as 0.45 pF in all, of which the cell
holds 0.38 pF and the rest is an estimate of the load outside it: 30 fF of
oscillator input, 2 x 10 fF of window comparator inputs and 20 fF of
wire. The model bench reads the filter from ac runs of the lf cell and the
load on vctrl from an ac run of the oscillator (enabled, at VMID) and both
comparators. At tt it measured 0.381 pF in the cell and 6.7 to 7.7 fF of
load from -40 to 125 C, so C3 is 0.388 pF where the plan counts 0.45 pF.
With the revised oscillator netlist the load at ff is 24 to 25 fF and C3
is 0.36 pF, the cell itself being 0.335 pF at the low capacitor corner.

2. Cause
--------

The oscillator's control input is a PMOS follower in weak inversion and
each comparator input is a 1 x 1 um device, far smaller than the estimate.
The 20 fF of wire is in no netlist, because the core leaves vctrl without a
wire load on the ground that C3 counts it.

3. Consequence
--------------

A smaller C3 moves the ripple pole up and adds phase margin. At tt the
bench gave phase margins of 61.7 to 65.6 degrees for loop gains of 0.84
to 1.34, against the 60.6 to 65.2 degrees that the plan's equations give
over 0.84 to 1.44 with 0.45 pF. The reference spur grows a little for the
same reason. No row fails, so nothing was changed. The model takes the
measured C3, and the jitter budget should do the same instead of its own
70 fF estimate.

All figures in this note are from the schematic netlists, in the model
bench runs with ``signoff sim signoff/stillock.toml model --corner tt`` and
``--corner ff``.

4. Later change
---------------

The combined reading at VMID described above was replaced by the ring's and
the window comparators' inputs measured at the lock point, which the model,
pump and loop benches share (Oscillator input capacitance on vctrl).
