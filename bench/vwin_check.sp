* vwin_check.sp    window comparator thresholds, hysteresis, kick and load
* Typical corner from the kit, run from the project root. For another
* corner, replace these three lines with that corner's models and values.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ip/bias.spice
.include ip/vwin.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd     vdd     0   dc {vdd} pwl(0 0 10u {vdd})
vload   vload   0   dc {vdd} pwl(0 0 10u {vdd})
ven     en      0   dc {vdd} pwl(0 0 10u {vdd} 1010u {vdd} 1010.1u 0)

xbias en ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0 bias
vicp    vload   ibias_cp  0
vivco   vload   ibias_vco 0
vislw   vload   islew     0

* ----------------------------------------------------------------------------
* Comparators, vctrl at 2 mV/us
* ----------------------------------------------------------------------------
vvctrl  vctrl   0   dc 0.9 ac 1 pwl(0 0.9 20u 0.9 245u 1.35 720u 0.4 970u 0.9 1000u 1.35 1020u 1.35 1030u 0.4)
xvwin vctrl vl vh ibias_cmp en hi lo vdd 0 vwin
cwhi    hi      0   20f
cwlo    lo      0   20f

.options method=trap
.control
set num_threads=1
tran 20n 1040u 0 50n
meas tran vhv    avg v(vh)  from=100u to=200u
meas tran vlv    avg v(vl)  from=100u to=200u
meas tran hi_up  find v(vctrl) when v(hi)=0.85 rise=1 td=20u
meas tran hi_dn  find v(vctrl) when v(hi)=0.85 fall=1 td=20u
meas tran lo_dn  find v(vctrl) when v(lo)=0.85 rise=1 td=20u
meas tran lo_up  find v(vctrl) when v(lo)=0.85 fall=1 td=20u
meas tran thu    when v(hi)=0.85 rise=1 td=20u
meas tran thd    when v(hi)=0.85 fall=1 td=20u
meas tran tlr    when v(lo)=0.85 rise=1 td=20u
meas tran tlf    when v(lo)=0.85 fall=1 td=20u
let a1 = thu-0.5u
let b1 = thu+0.5u
let a2 = thd-0.5u
let b2 = thd+0.5u
let a3 = tlr-0.5u
let b3 = tlr+0.5u
let a4 = tlf-0.5u
let b4 = tlf+0.5u
meas tran qhu integ i(vvctrl) from=$&a1 to=$&b1
meas tran qhd integ i(vvctrl) from=$&a2 to=$&b2
meas tran qlr integ i(vvctrl) from=$&a3 to=$&b3
meas tran qlf integ i(vvctrl) from=$&a4 to=$&b4
meas tran hioff max v(hi) from=1015u to=1040u
meas tran looff max v(lo) from=1015u to=1040u
meas tran idd   avg i(vdd) from=100u to=200u
let hi_hys = hi_up-hi_dn
let lo_hys = lo_up-lo_dn
let hi_mid = (hi_up+hi_dn)/2-vhv
let lo_mid = (lo_up+lo_dn)/2-vlv
print hi_hys lo_hys hi_mid lo_mid
alter vvctrl dc=0.6
ac lin 1 1meg 1meg
let cin_vl = -imag(vvctrl#branch)/(2*pi*1e6)
print cin_vl
alter vvctrl dc=0.9
ac lin 1 1meg 1meg
let cin_mid = -imag(vvctrl#branch)/(2*pi*1e6)
print cin_mid
alter vvctrl dc=1.2
ac lin 1 1meg 1meg
let cin_vh = -imag(vvctrl#branch)/(2*pi*1e6)
print cin_vh
.endc
.end
