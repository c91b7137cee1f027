Crossing runs on the oscillator with tail resistors
===================================================

1. Model bench could not read its netlist
------------------------------------------

Failure: the first ``make crossings`` on the netlists of commit 714b4de
stopped the model bench at the fast-hot crossing with "cells.spice: no
whole subcircuit pfdcp". Cause: bench/crossings.py wrote its cells file as
``.include`` lines, while the model bench's pump and wake runs read whole
subcircuits from that file, as they find them in the file that ``signoff``
writes. The crossings had not been run since the pump and the PFD became
one block. Fix: the script writes each leaf's text into the file. The second
run's model bench ran there (doc/crossings.rst).

2. PFD bench stops at the slow-cold crossing
--------------------------------------------

Failure: in both runs the pfd bench (bench/pfd_check.py) stopped at ss,
-40 C, 1.71 V with high passives. ngspice reported its time step too small
at 25.4 ns with trouble at a node inside the kit buffer
(sky130_fd_sc_hd__buf_1) that drives the bench's enable pin, so every
measure after it failed. Running one of its decks again by hand gave the
same stop. The PFD netlist has changed since the last crossing run in which
this bench ran there. Cause and fix: not traced. The point has no PFD
figures in doc/crossings.rst.
