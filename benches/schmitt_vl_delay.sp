tw_schmitt delay at vL on the falling slope of the 10 us range
.include ../build/spice/tw_schmitt.spice

.param slope=0.30e6
.param ibias=1u
.param t1=0.5u t2='t1+0.6*vdd/slope'

vsupply vdd 0 {vdd}
ibias 0 nb {ibias}
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u

* vint starts above vH, where only the low state exists, and falls onto the integrator's 6 pF
vramp ramp 0 pwl(0 {0.7*vdd} {t1} {0.7*vdd} {t2} {0.1*vdd})
rramp ramp vint 1k
xcint vint 0 cap_cmim w=63e-6 l=63e-6 m=1

* restart off, string off, fast range
vhigh high_s 0 {vdd}
rrstb high_s rstb 1k
rcalb high_s calb 1k
rfast high_s fast 1k
rrst rst 0 1k
rcal cal 0 1k
rfastb fastb 0 1k

xdut vdd 0 nb vint rst rstb cal calb fast fastb cmpo cmpob vinit tw_schmitt

* next-stage loads
xloado cmpo 0 cap_cmim w=5e-6 l=5e-6 m=1
xloadb cmpob 0 cap_cmim w=5e-6 l=5e-6 m=1
xloadi vinit 0 cap_cmim w=63e-6 l=63e-6 m=1

.option reltol=1e-4 method=gear
.tran 2n {t2}

.control
set num_threads=1
save vdd vint cmpo xdut.vp
run

let half = v(vdd)[0]/2
meas tran tl when v(vint)=v(xdut.vp) fall=1
meas tran tlo when v(cmpo)=$&half rise=1
let delay_vl_ns = (tlo - tl)*1e9
echo "delay_vl_ns = $&delay_vl_ns"
.endc
.end
