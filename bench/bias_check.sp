* bias_check.sp    bias power-up, output currents and vmid preset
* Typical corner from the kit, run from the project root. For another
* corner, replace these three lines with that corner's models and values.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ip/bias.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdd     vdd     0   pwl(0 0 10u {vdd})
vload   vload   0   pwl(0 0 10u {vdd})
ven     en      0   pwl(0 0 10u {vdd} 46u {vdd} 46.1u 0)

xbias en ibias_cp ibias_vco ibias_cmp islew vl vmid vh vdd 0 bias

* ----------------------------------------------------------------------------
* Consumer diodes
* ----------------------------------------------------------------------------
vicp    vload   dcp     0
vivco   vload   dvco    0
vicmp   vload   dcmp    0
vislw   vload   dslw    0
xdcp    ibias_cp  ibias_cp  dcp  dcp  sky130_fd_pr__pfet_01v8_lvt w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58
xdvco   ibias_vco ibias_vco dvco dvco sky130_fd_pr__pfet_01v8_lvt w=8 l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
xdcmp   ibias_cmp ibias_cmp dcmp dcmp sky130_fd_pr__pfet_01v8_lvt w=2 l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58
xdslw   islew     islew     dslw dslw sky130_fd_pr__pfet_01v8_lvt w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Filter preset through a transmission gate
* ----------------------------------------------------------------------------
vpre    pre     0   pwl(0 0 30u 0 30.01u {vdd} 36u {vdd} 36.01u 0 40u 0 40.01u {vdd})
vpreb   preb    0   pwl(0 {vdd} 30u {vdd} 30.01u 0 36u 0 36.01u {vdd} 40u {vdd} 40.01u 0)
xtgn    vmid pre  cl 0   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58
xtgp    vmid preb cl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35  ad=2.32 as=2.32 pd=16.58 ps=16.58
cfilt   cl      0   100p
vforce  force   0   pwl(0 0 36.5u 0 36.51u {vdd})
vfen    fen     0   pwl(0 1 29.9u 1 29.91u 0 36.5u 0 36.51u 1 39.9u 1 39.91u 0)
sforce  cl force fen 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12

* ----------------------------------------------------------------------------
* High_po resistor as in the filter, for the Icp x R product
* ----------------------------------------------------------------------------
vrt     rt      0   1
xrt     rt 0 0 sky130_fd_pr__res_high_po w=1 l=25
.options method=trap
.control
set num_threads=1
tran 10n 52u
meas tran icp   avg i(vicp)  from=25u to=29u
meas tran ivco  avg i(vivco) from=25u to=29u
meas tran icmp  avg i(vicmp) from=25u to=29u
meas tran islw  avg i(vislw) from=25u to=29u
meas tran idd   avg i(vdd)   from=25u to=29u
meas tran vlv   avg v(vl)    from=25u to=29u
meas tran vmv   avg v(vmid)  from=25u to=29u
meas tran vhv   avg v(vh)    from=25u to=29u
meas tran vcp   avg v(ibias_cp) from=25u to=29u
meas tran vvco  avg v(ibias_vco) from=25u to=29u
meas tran vslw  avg v(islew) from=25u to=29u
meas tran irt   avg i(vrt)   from=25u to=29u
let i90 = 0.9*icp
meas tran tup   when i(vicp)=$&i90 cross=1
meas tran ioff  max i(vicp) from=50u to=52u
meas tran ddoff avg i(vdd) from=50u to=52u
let err = abs(v(cl)-v(vmid))
meas tran tset1 when err=5m fall=last from=30u to=36u
meas tran tset2 when err=5m fall=last from=40u to=46u
meas tran vfin  avg err from=45u to=46u
let rval = -1/irt
let prod = icp*rval
print rval prod
meas tran vddv avg v(vdd) from=25u to=29u
let pw = -idd*vddv
print pw
let s1 = tset1-30u
let s2 = tset2-40u
print s1 s2
.endc
.end
