resistor divider noise
* ----------------------------------------------------------------------------
* noise_divider.spice    two 1 kohm resistors, per-element noise
* ----------------------------------------------------------------------------
v1      in   0    dc 0 ac 1
rtop    in   mid  1k
rbottom mid  0    1k
.temp 27
.control
set num_threads=1
noise v(mid) v1 dec 2 1k 1meg 1
setplot noise1
write noise_divider.raw all
.endc
.end
