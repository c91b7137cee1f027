* fb_alternation.sp    feedback periods of the core's divider chain
* Typical corner from the kit, run from the project root. The four stages,
* the fb_half stage and their wire estimates are those of
* ip/stillock_core.spice, driven by a sharp 800 MHz clock.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ip/div2.spice

vdd     vdd     0   {vdd}
vclk    clk     0   pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
vrst    rst     0   pwl(0 {vdd} 1n {vdd} 1.05n 0)

* ----------------------------------------------------------------------------
* Divider chain
* ----------------------------------------------------------------------------
xdiv400 clk  rst q400    q400b    vdd 0 div2
xdiv200 q400 rst q200    q200b    vdd 0 div2
xdiv100 q200 rst q100    q100b    vdd 0 div2
xdiv50  q100 rst fb      fbb      vdd 0 div2
xdiv25  fbb  rst fb_half fb_halfb vdd 0 div2

cw_q400    q400    0 6f
cw_q200    q200    0 15f
cw_q100    q100    0 6f
cw_fb      fb      0 25f
cw_fbb     fbb     0 5f
cw_fb_half fb_half 0 10f

.control
set num_threads=1
tran 1p 170n 0 5p
meas tran fb1 when v(fb)=0.9 rise=2
meas tran fb2 when v(fb)=0.9 rise=3
meas tran fb3 when v(fb)=0.9 rise=4
meas tran fb4 when v(fb)=0.9 rise=5
meas tran fb5 when v(fb)=0.9 rise=6
let period_a = fb2 - fb1
let period_b = fb3 - fb2
let period_c = fb4 - fb3
let period_d = fb5 - fb4
print period_a period_b period_c period_d
meas tran half1 when v(fb_half)=0.9 rise=1
meas tran half2 when v(fb_half)=0.9 rise=2
quit
.endc
.end
