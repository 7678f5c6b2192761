tw_bridge hold step at both ends of the lock range, decision latch and droop
.include ../build/spice/tw_bridge.spice
.include ../build/spice/tw_isrc.spice
.option reltol=1e-4 method=gear rshunt=1e14

vdd vdd 0 {vdd}
.param ibias=1u

* comparator through its output resistance
vcmp cmpsrc 0 pwl(0 0 3.5u 0 3.505u {vdd} 6.5u {vdd} 6.505u 0 9.5u 0 9.505u {vdd})
rcmp cmpsrc cmpo 1k

* sequencer controls; pch and crs start high so that Cs has a dc path in the operating point
vpch pch 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd} 8u {vdd} 8.002u 0 10u 0 10.002u {vdd} 11u {vdd} 11.002u 0)
vpchb pchb 0 pwl(0 0 2u 0 2.002u {vdd} 4u {vdd} 4.002u 0 5u 0 5.002u {vdd} 7u {vdd} 7.002u 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0 11u 0 11.002u {vdd})
vshr shr 0 pulse(0 {vdd} 2.5u 2n 2n 0.5u 3u 4)
vshrb shrb 0 pulse({vdd} 0 2.5u 2n 2n 0.5u 3u 4)
vcrs crs 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 6.6u 0 6.602u {vdd})
vcrsb crsb 0 pwl(0 0 0.5u 0 0.502u {vdd} 6.6u {vdd} 6.602u 0)
vhrst hrst 0 0
vhrstb hrstb 0 {vdd}

* the same controls on both holds, which start at the ends of the lock range
x1 vdd 0 cmpo pch pchb shr shrb crs crsb hrst hrstb vh1 dec1 tw_bridge
x2 vdd 0 cmpo pch pchb shr shrb crs crsb hrst hrstb vh2 dec2 tw_bridge
.ic v(vh1)=1.13 v(vh2)=2.31

* frozen hold after a last share
vpch3 pch3 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
vpch3b pch3b 0 pwl(0 0 0.1u 0 0.102u {vdd})
vshr3 shr3 0 pulse(0 {vdd} 0.2u 2n 2n 0.5u 1 1)
vshr3b shr3b 0 pulse({vdd} 0 0.2u 2n 2n 0.5u 1 1)
x3 vdd 0 0 pch3 pch3b shr3 shr3b pch3 pch3b 0 vdd vh3 dec3 tw_bridge
.ic v(vh3)=1.65

* the operating points start the decision latches in a known state and give
* every node 1e14 ohm to ground (16 fA at 1.65 V, 2 uV of droop in 1.3 ms):
* under mismatch they otherwise stopped with "timestep too small" at cmpo
.nodeset v(x1.master)={vdd} v(x1.slave)=0 v(x2.master)={vdd} v(x2.slave)=0 v(x3.master)={vdd} v(x3.slave)=0

* trim gate and dec loads
xtrim1 0 vh1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xtrim2 0 vh2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xtrim3 0 vh3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
cdec1 dec1 0 10f
cdec2 dec2 0 10f

* current source for the trim gain at the two ends
vtrim vt 0 {vdd/2}
iref vdd ib {ibias}
vsink sink 0 0.8
vsrc src 0 1.2
xisrc vdd 0 ib vt vdd 0 0 vdd nb sink src tw_isrc

.control
set num_threads=1
save vdd vh1 vh2 vh3 dec1 dec2 i(vsink)

* trim gain in percent of I for each volt, from operating points 10 mV either
* side of each end. A dc sweep would solve the latches of the bridges at every
* point, and does not converge at the fast, cold corner.
alter vtrim dc = 1.12
op
set sink_below_1 = "$&i(vsink)"
alter vtrim dc = 1.14
op
set sink_above_1 = "$&i(vsink)"
alter vtrim dc = 2.30
op
set sink_below_2 = "$&i(vsink)"
alter vtrim dc = 2.32
op
set sink_above_2 = "$&i(vsink)"
let gain_1 = 200*($sink_above_1 - $sink_below_1)/(0.02*($sink_below_1 + $sink_above_1))
let gain_2 = 200*($sink_above_2 - $sink_below_2)/(0.02*($sink_below_2 + $sink_above_2))
set gain_1 = "$&gain_1"
set gain_2 = "$&gain_2"
echo "trim_gain_pct_per_v_1v13 = $gain_1"
echo "trim_gain_pct_per_v_2v31 = $gain_2"

tran 2n 13u
meas tran supply find v(vdd) at=1u
foreach hold 1 2
  meas tran fine_before find v(vh$hold) at=2.4u
  meas tran fine_up find v(vh$hold) at=3.4u
  meas tran fine_down find v(vh$hold) at=6.4u
  meas tran coarse_up find v(vh$hold) at=9.4u
  meas tran coarse_down find v(vh$hold) at=12.4u
  let step_fine_up_mv_$hold = 1000*(fine_up - fine_before)
  let step_fine_dn_mv_$hold = 1000*(fine_up - fine_down)
  let step_coarse_up_mv_$hold = 1000*(coarse_up - fine_down)
  let step_coarse_dn_mv_$hold = 1000*(coarse_up - coarse_down)
end

* steps as a share of the period, which goes as 1/I
let step_fine_up_pct_1 = step_fine_up_mv_1*$gain_1/1000
let step_fine_dn_pct_1 = step_fine_dn_mv_1*$gain_1/1000
let step_coarse_up_pct_1 = step_coarse_up_mv_1*$gain_1/1000
let step_coarse_dn_pct_1 = step_coarse_dn_mv_1*$gain_1/1000
let step_fine_up_pct_2 = step_fine_up_mv_2*$gain_2/1000
let step_fine_dn_pct_2 = step_fine_dn_mv_2*$gain_2/1000
let step_coarse_up_pct_2 = step_coarse_up_mv_2*$gain_2/1000
let step_coarse_dn_pct_2 = step_coarse_dn_mv_2*$gain_2/1000
echo "step_fine_up_mv_1v13 = $&step_fine_up_mv_1"
echo "step_fine_dn_mv_1v13 = $&step_fine_dn_mv_1"
echo "step_coarse_up_mv_1v13 = $&step_coarse_up_mv_1"
echo "step_coarse_dn_mv_1v13 = $&step_coarse_dn_mv_1"
echo "step_fine_up_pct_1v13 = $&step_fine_up_pct_1"
echo "step_fine_dn_pct_1v13 = $&step_fine_dn_pct_1"
echo "step_coarse_up_pct_1v13 = $&step_coarse_up_pct_1"
echo "step_coarse_dn_pct_1v13 = $&step_coarse_dn_pct_1"
echo "step_fine_up_mv_2v31 = $&step_fine_up_mv_2"
echo "step_fine_dn_mv_2v31 = $&step_fine_dn_mv_2"
echo "step_coarse_up_mv_2v31 = $&step_coarse_up_mv_2"
echo "step_coarse_dn_mv_2v31 = $&step_coarse_dn_mv_2"
echo "step_fine_up_pct_2v31 = $&step_fine_up_pct_2"
echo "step_fine_dn_pct_2v31 = $&step_fine_dn_pct_2"
echo "step_coarse_up_pct_2v31 = $&step_coarse_up_pct_2"
echo "step_coarse_dn_pct_2v31 = $&step_coarse_dn_pct_2"

* dec read as a logic level after captures with cmpo = 0 and cmpo = 1
meas tran dec_low find v(dec1) at=3.4u
meas tran dec_high find v(dec1) at=6.4u
let dec_after_cmpo0 = dec_low gt supply/2
let dec_after_cmpo1 = dec_high gt supply/2
echo "dec_after_cmpo0 = $&dec_after_cmpo0"
echo "dec_after_cmpo1 = $&dec_after_cmpo1"

* droop over 1.3 ms of frozen hold
tran 1u 1.302m
meas tran hold_start find v(vh3) at=1u
meas tran hold_end find v(vh3) at=1.301m
let droop_mv = 1000*(hold_start - hold_end)
echo "droop_mv = $&droop_mv"
.endc
.end
