tw_schmitt thresholds, delay at vL and restart taps
.include ../build/spice/tw_schmitt.spice

.param slope=0.30e6
.param ibias=1u
.param tfall='0.6*vdd/slope'
.param trise='0.6*vdd/slope'
.param t1=0.5u t2='t1+tfall' t3='t2+trise'

vsupply vdd 0 {vdd}
ibias 0 nb {ibias}
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u

* vint starts above vH, where only the low state exists
vramp ramp 0 pwl(0 {0.7*vdd} {t1} {0.7*vdd} {t2} {0.1*vdd} {t3} {0.7*vdd})
rramp ramp vint 1k

* restart pulse after the ramp, then calibration with the fast tap and the slow tap
vrst rst_s 0 pwl(0 0 16u 0 16.005u {vdd} 17u {vdd} 17.005u 0)
vrstb rstb_s 0 pwl(0 {vdd} 16u {vdd} 16.005u 0 17u 0 17.005u {vdd})
vcal cal_s 0 pwl(0 0 18u 0 18.005u {vdd})
vcalb calb_s 0 pwl(0 {vdd} 18u {vdd} 18.005u 0)
vfast fast_s 0 pwl(0 {vdd} 24u {vdd} 24.005u 0)
vfastb fastb_s 0 pwl(0 0 24u 0 24.005u {vdd})
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rcal cal_s cal 1k
rcalb calb_s calb 1k
rfast fast_s fast 1k
rfastb fastb_s fastb 1k

* ammeter for the charge kicked back into vint
vkick vint vint_pin 0
xdut vdd 0 nb vint_pin rst rstb cal calb fast fastb cmpo cmpob vinit tw_schmitt

* next-stage loads
xloado cmpo 0 cap_cmim w=5e-6 l=5e-6 m=1
xloadb cmpob 0 cap_cmim w=5e-6 l=5e-6 m=1
xloadi vinit 0 cap_cmim w=63e-6 l=63e-6 m=1

.option reltol=1e-4 method=gear
.tran 2n 30u

.control
set num_threads=1
save vdd vint cmpo vinit xdut.vp vsupply#branch vkick#branch
run

let supply = v(vdd)[0]
let half = supply/2
meas tran tl when v(vint)=v(xdut.vp) fall=1
meas tran tlo when v(cmpo)=$&half rise=1
meas tran th when v(vint)=v(xdut.vp) rise=1
meas tran vl_v find v(xdut.vp) at=$&tl
meas tran vh_v find v(xdut.vp) at=$&th
meas tran vinit_fast_v avg v(vinit) from=23u to=24u
meas tran vinit_slow_v avg v(vinit) from=29u to=30u
let settled = vinit_fast_v - 1m
meas tran vinit_settle when v(vinit)=$&settled rise=1
meas tran forced find v(cmpo) at=16.9u
let kick_start = tl - 0.1u
let kick_stop = tl + 0.3u
meas tran kick_vl integ vkick#branch from=$&kick_start to=$&kick_stop
let kick_start = th - 0.1u
let kick_stop = th + 0.3u
meas tran kick_vh integ vkick#branch from=$&kick_start to=$&kick_stop
meas tran idd_a avg i(vsupply) from=1u to=15u
let vl_pct = 100*vl_v/supply
let vh_pct = 100*vh_v/supply
let delay_vl_ns = (tlo - tl)*1e9
let vinit_fast_pct = 100*vinit_fast_v/supply
let vinit_slow_pct = 100*vinit_slow_v/supply
let vinit_settle_ns = (vinit_settle - 18u)*1e9
let idd_ua = -1e6*idd_a
let kick_vl_fc = 1e15*kick_vl
let kick_vh_fc = 1e15*kick_vh
let forced_pct = 100*forced/supply

* restart offset of the 10 us range: the window starts at the tap, the free-running
* period turns one comparator delay after vL, both on the calibrated slope
let slope_cal = 2*(vh_v - vl_v)/10u
let restart_offset_pct = 100*abs((vl_v - vinit_fast_v)/slope_cal - (tlo - tl))/10u

echo "vl_pct = $&vl_pct"
echo "vh_pct = $&vh_pct"
echo "delay_vl_ns = $&delay_vl_ns"
echo "vinit_fast_pct = $&vinit_fast_pct"
echo "vinit_slow_pct = $&vinit_slow_pct"
echo "vinit_settle_ns = $&vinit_settle_ns"
echo "idd_ua = $&idd_ua"
echo "forced_pct = $&forced_pct"
echo "kick_vl_fc = $&kick_vl_fc"
echo "kick_vh_fc = $&kick_vh_fc"
echo "restart_offset_pct = $&restart_offset_pct"
.endc
.end
