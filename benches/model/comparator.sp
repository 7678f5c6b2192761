model block: tw_schmitt thresholds, delays, input charge and output edges at the ramp slope of one range
.include header.spice
.include params.spice
.include cells.spice

* params.spice: ibias, slope (V/s), the ramp's turning times t1 to t5 and the time steps
vsupply vdd 0 {vdd}
ibias 0 nb {ibias}
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u

* vint starts above vH, where only the low state exists
vramp ramp 0 pwl(0 {0.7*vdd} {t1} {0.7*vdd} {t2} {0.1*vdd} {t3} {0.7*vdd} {t4} {0.1*vdd}
+ {t5} {0.7*vdd})
rramp ramp vint 1k

* ammeter for the charge that the input draws from vint
vkick vint vint_pin 0
* no restart, string off, range as the run's
vhigh high 0 {vdd}
vfast fast 0 {fast*vdd}
vfastb fastb 0 {(1-fast)*vdd}
xdut vdd 0 nb vint_pin 0 high 0 high fast fastb cmpo cmpob vinit tw_schmitt

* next-stage loads: tw_integ, tw_bridge and tw_lsdn gates and the wire
xloado cmpo 0 cap_cmim w=5e-6 l=5e-6 m=1
xloadb cmpob 0 cap_cmim w=5e-6 l=5e-6 m=1

.tran {tstep} {t5} 0 {tmax}

.control
set num_threads=1
save vint cmpo xdut.vp vkick#branch
run
let half = vdd/2
meas tran tl when v(vint)=v(xdut.vp) fall=1
meas tran tlo when v(cmpo)=$&half rise=1
meas tran th when v(vint)=v(xdut.vp) rise=1
meas tran tho when v(cmpo)=$&half fall=1
meas tran vl_v find v(xdut.vp) at=$&tl
meas tran vh_v find v(xdut.vp) at=$&th
let delay_l = tlo - tl
let delay_h = tho - th
echo "vl_v = $&vl_v"
echo "vh_v = $&vh_v"
echo "delay_l = $&delay_l"
echo "delay_h = $&delay_h"
meas tran tl2 when v(vint)=v(xdut.vp) fall=2
meas tran tlo2 when v(cmpo)=$&half rise=2
meas tran th2 when v(vint)=v(xdut.vp) rise=2
meas tran tho2 when v(cmpo)=$&half fall=2
let steep_delay_l = tlo2 - tl2
let steep_delay_h = tho2 - th2
echo "steep_delay_l = $&steep_delay_l"
echo "steep_delay_h = $&steep_delay_h"
echo "edge_rise = $&tlo"
echo "edge_fall = $&tho"
wrdata comparator.dat v(cmpo) v(vint) vkick#branch
.endc
.end
