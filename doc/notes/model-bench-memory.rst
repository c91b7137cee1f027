Model bench out of memory in the sign-off run
=============================================

1. Failure
----------

In a fresh-clone ``.ci/run`` at commit b1f1b14 the model bench at ss
stopped with "ngspice exit -9" on its pump deck at 125 C, and the kernel
log named the out-of-memory killer, which had ended an ngspice session of
about 1 GB. Seven rows of the spec check gave no value at ss. The faults
check was then running the model bench at tt, ss and ff at once for the
planted filter fault, with about 20 pump curve sessions of 360 MB each and
growing, beside the oscillator driver runs of 560 MB each. The run was
stopped there.

2. Cause
--------

The model bench had begun to measure the pump's charge against skew at
three window levels and three temperatures, nine transients of 32 reference
cycles each on the extracted pfdcp, three at a time for every temperature.
The pump decks saved every node of the extracted block at a 5 ps step, so a
session held about 1 GB by the end of its run.

3. Fix
------

The pump decks keep only the six vectors that the bench reads (.save), and
the model bench runs its three curves of one temperature one after the
other. A curve run at tt then peaked at 308 MB of resident memory, the
kit's models included, and gave the same pump_gain_ratio to the printed
digit (``signoff sim signoff/stillock.toml pumpcurve --corner tt`` at
commit b1f1b14 with the change).
