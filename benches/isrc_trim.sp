tw_isrc trim curve, range ratio and output resistance
.include ../build/spice/tw_isrc.spice

.param ibias=1u

vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vhold vh 0 {vdd/2}
iref1 vdd ib1 {ibias}
iref2 vdd2 ib2 {ibias}

* outputs held at mid-swing by fixture sources
vsink1 sink1 0 0.8
vsrc1 src1 0 1.2
vsink2 sink2 0 0.8
vsrc2 src2 0 1.2

* fast and slow range instances
x1 vdd 0 ib1 vh vdd 0 0 vdd nb1 sink1 src1 tw_isrc
x2 vdd2 0 ib2 vh 0 vdd2 0 vdd2 nb2 sink2 src2 tw_isrc

.option reltol=1e-4 method=gear
.dc vhold 0 {vdd} 0.01

.control
set num_threads=1
save v(vdd) v(vh) i(vdd) i(vsink1) i(vsrc1) i(vsink2) i(vsrc2) v(nb1)
run

* trim curve at the hold reset level
let half = v(vdd)[0]/2
let isink = -i(vsink1)
let isrc = i(vsrc1)
let islow = -i(vsink2)
let idd = -i(vdd)
let gain = 100*deriv(isink)/isink
let ratio = isrc/isink
let fs = isink/islow
meas dc i_fast find isink at=$&half
meas dc i_fast_src find isrc at=$&half
meas dc i_slow find islow at=$&half
meas dc i_vdd find idd at=$&half
meas dc trim_gain_pct_per_v_12 find gain at=1.2
meas dc trim_gain_pct_per_v_165 find gain at=1.65
meas dc trim_gain_pct_per_v_21 find gain at=2.1
meas dc i_12 find isink at=1.2
meas dc i_21 find isink at=2.1
meas dc ratio_2i_i find ratio at=$&half
meas dc i_ratio_fast_slow find fs at=$&half
let i_fast_ua = i_fast*1e6
let i_slow_na = i_slow*1e9
let idd_isrc_ua = i_vdd*1e6
let bias_ua = (i_vdd - i_fast_src)*1e6
let trim_low_pct = 100*(i_12/i_fast - 1)
let trim_high_pct = 100*(i_21/i_fast - 1)
* the trim device is off below about 0.6 V, where the slope is zero within solver noise
let active = v(vh) gt 0.6
let dmin = vecmin(deriv(isink)*active + 1*(1 - active))
let trim_min_slope_na_per_v = dmin*1e9
let nb_v = v(nb1)[0]
print i_fast_ua i_slow_na i_ratio_fast_slow ratio_2i_i
print trim_gain_pct_per_v_12 trim_gain_pct_per_v_165 trim_gain_pct_per_v_21
print trim_low_pct trim_high_pct trim_min_slope_na_per_v
print idd_isrc_ua bias_ua

* output range at vh = vdd/2
alter vhold dc = $&half
dc vsink1 0.4 1.83 0.01
let isink = -i(vsink1)
meas dc s_sat find isink at=0.4
meas dc s_lo find isink at=0.42
meas dc s_hi find isink at=1.83
let sink_change_pct = 100*abs(s_hi - s_lo)/s_lo
let sink_040_pct = 100*(s_sat - s_hi)/s_hi
print sink_change_pct sink_040_pct
dc vsrc1 0.42 1.83 0.01
let isrc = i(vsrc1)
meas dc p_lo find isrc at=0.42
meas dc p_hi find isrc at=1.83
let src_change_pct = 100*abs(p_hi - p_lo)/p_lo
print src_change_pct
.endc
.end
