trim_level: hold voltage at which the 10 us current of tw_isrc meets the integrator's need, and the untrimmed period
.include ../build/spice/tw_isrc.spice

.param ibias=1u
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vhold vh 0 {vdd/2}
iref vdd ib {ibias}

* outputs held at mid-swing, as in isrc_trim
vsink sink 0 0.8
vsrc src 0 1.2
x1 vdd 0 ib vh vdd 0 0 vdd nb sink src tw_isrc

* the integrator's four capacitors, driven for their value at this corner
vcap cap 0 dc 1.2 ac 1
xc1 cap 0 cap_cmim w=31.5e-6 l=31.5e-6
xc2 cap 0 cap_cmim w=31.5e-6 l=31.5e-6
xc3 cap 0 cap_cmim w=31.5e-6 l=31.5e-6
xc4 cap 0 cap_cmim w=31.5e-6 l=31.5e-6

.control
set num_threads=1
save v(vdd) v(vh) i(vsink) i(vcap)

* each analysis opens a plot of its own, so values pass in shell variables
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 1meg 1meg
let cint = abs(imag(i(vcap)))/(2*pi*1e6)
set cint = "$&cint"

* the current that swings 15% to 60% of vdd in half of 10 us
dc vhold 0 $supply 0.005
let target = 2*$cint*0.45*$supply/10e-6
let isink = -i(vsink)
let gain = 100*deriv(isink)/isink
meas dc vh_nominal_v when isink=$&target
meas dc gain_nominal_pct_per_v find gain at=$&vh_nominal_v
let half = $supply/2
meas dc i_half find isink at=$&half
let untrimmed_period_tref = target/i_half
let cint_pf = 1e12*$cint
let i_target_ua = 1e6*target
echo "cint_pf = $&cint_pf"
echo "i_target_ua = $&i_target_ua"
echo "vh_nominal_v = $&vh_nominal_v"
echo "gain_nominal_pct_per_v = $&gain_nominal_pct_per_v"
echo "untrimmed_period_tref = $&untrimmed_period_tref"
.endc
.end
