ic on a missing node
* ----------------------------------------------------------------------------
* ic_missing_node.spice    divider with an .ic on a node it lacks
* ----------------------------------------------------------------------------
.subckt half a b
r1 a mid 1k
r2 mid b 1k
.ends half

v1 in 0 1
x1 in 0 half
.ic v(x1.gone)=0.5

.control
set num_threads=1
tran 1n 10n
.endc
.end
