tw_isrc and tw_integ ramp slopes and restart release
.include ../build/spice/tw_isrc.spice
.include ../build/spice/tw_integ.spice

.param ibias=1u

vdd vdd 0 {vdd}
vhold vh 0 {vdd/2}
iref vdd ib {ibias}

* restart for 8 cycles of 3.2 MHz, then a bench-driven up square wave
vrst rstsrc 0 pulse({vdd} 0 2.5u 3n 3n 20u 40u)
vrstb rstbsrc 0 pulse(0 {vdd} 2.5u 3n 3n 20u 40u)
vup upsrc 0 pulse({vdd} 0 7u 3n 3n 4.5u 9u)
rrst rstsrc rst 1k
rrstb rstbsrc rstb 1k
rup upsrc up 1k

* restart tap, 40 kohm at 0.143 vdd
rtop vdd vinit 280k
rbot vinit 0 46.7k

x1 vdd 0 ib vh vdd 0 rst rstb nb vint src tw_isrc
x2 vdd 0 src vint vinit up rst rstb 0 tw_integ

* vint starts at the upper threshold, as at a restart that follows a full window
.ic v(vint)={0.6*vdd}
.option reltol=1e-4 method=gear
.tran 2n 12u

.control
set num_threads=1
save v(vint) v(vinit) v(vdd) v(src)
run
meas tran v_rel find v(vint) at=2.499u
meas tran v_init find v(vinit) at=2.499u
meas tran r1 find v(vint) at=3.5u
meas tran r2 find v(vint) at=6.5u
meas tran f1 find v(vint) at=8u
meas tran f2 find v(vint) at=11u
meas tran vint_max max v(vint) from=3u to=12u
meas tran vint_min min v(vint) from=3u to=12u
let vint_release_mv = 1000*(v_rel - v_init)
let rise_slope_v_per_us = (r2 - r1)/3
let fall_slope_v_per_us = (f1 - f2)/3
let slope_ratio = rise_slope_v_per_us/fall_slope_v_per_us
* ramp extrapolated back to the release edge, so it includes the charge of the switches
let release_offset_mv = 1000*(r1 - rise_slope_v_per_us - v_init)
print vint_release_mv release_offset_mv rise_slope_v_per_us fall_slope_v_per_us slope_ratio vint_min vint_max
.endc
.end
