Controller image not found in a clone with capitals in its path
===============================================================

1. Failure
----------

A fresh-clone ``.ci/run`` at commit 69051fb, in a folder made by mktemp
(/tmp/tmp.Ve5P7Rc7DU), failed the loop bench at tt with "the controller left
band 4". Every row of the loop bench gave no value, and the run ended in
SIGNOFF FAIL after 7447 s. The same code had passed in /tmp/ci5.

2. Cause
--------

ngspice lowercases the strings of a .model line, the quoted sim_args of
d_cosim included. The Icarus image was named by its full path, so d_cosim
looked for /tmp/tmp.ve5p7rc7du/... and could not open it. ngspice only warned
("Unable to open input file", "mismatched XSPICE/co-simulator input counts")
and ran on with every controller output at zero, so the pins fell at the
1 ns handover.

3. Fix
------

The image is named without its folder, and every loop deck runs in the
image's folder. The two warnings now fail a run and a pipe session. The
controller tests in tests/test_loop.py run in a folder named with capitals,
and two tests run a deck whose image is missing. With the former code the
controller test failed. A whole ``.ci/run`` with the fix was not run.
