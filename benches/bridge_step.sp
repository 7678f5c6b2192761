tw_bridge hold step, decision latch and droop
.include ../build/spice/tw_bridge.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}

* comparator through its output resistance
vcmp cmpsrc 0 pwl(0 0 3.5u 0 3.505u {vdd} 6.5u {vdd} 6.505u 0 9.5u 0 9.505u {vdd})
rcmp cmpsrc cmpo 1k

* sequencer controls, each step lasts 3 us from 1 us
vpch pch 0 pulse(0 {vdd} 1u 2n 2n 1u 3u 4)
vpchb pchb 0 pulse({vdd} 0 1u 2n 2n 1u 3u 4)
vshr shr 0 pulse(0 {vdd} 2.5u 2n 2n 0.5u 3u 4)
vshrb shrb 0 pulse({vdd} 0 2.5u 2n 2n 0.5u 3u 4)
vcrs crs 0 pwl(0 0 6.6u 0 6.602u {vdd})
vcrsb crsb 0 pwl(0 {vdd} 6.6u {vdd} 6.602u 0)
vhrst hrst 0 0
vhrstb hrstb 0 {vdd}

* the same controls on both holds
x1 vdd 0 cmpo pch pchb shr shrb crs crsb hrst hrstb vh1 dec1 tw_bridge
x2 vdd 0 cmpo pch pchb shr shrb crs crsb hrst hrstb vh2 dec2 tw_bridge
.ic v(vh1)=1.2 v(vh2)=2.1

* frozen hold after a last share
vshr3 shr3 0 pulse(0 {vdd} 0.2u 2n 2n 0.5u 1 1)
vshr3b shr3b 0 pulse({vdd} 0 0.2u 2n 2n 0.5u 1 1)
x3 vdd 0 0 0 vdd shr3 shr3b 0 vdd 0 vdd vh3 dec3 tw_bridge
.ic v(vh3)=1.65

* trim gate and dec loads
xtrim1 0 vh1 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xtrim2 0 vh2 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xtrim3 0 vh3 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
cdec1 dec1 0 10f
cdec2 dec2 0 10f

.meas tran fine_up_1v2 find v(vh1) at=3.4u
.meas tran fine_up_1v2_before find v(vh1) at=2.4u
.meas tran step_fine_up_mv_1v2 param='1000*(fine_up_1v2-fine_up_1v2_before)'
.meas tran fine_dn_1v2 find v(vh1) at=6.4u
.meas tran step_fine_dn_mv_1v2 param='1000*(fine_up_1v2-fine_dn_1v2)'
.meas tran coarse_up_1v2 find v(vh1) at=9.4u
.meas tran step_coarse_up_mv_1v2 param='1000*(coarse_up_1v2-fine_dn_1v2)'
.meas tran coarse_dn_1v2 find v(vh1) at=12.4u
.meas tran step_coarse_dn_mv_1v2 param='1000*(coarse_up_1v2-coarse_dn_1v2)'

.meas tran fine_up_2v1 find v(vh2) at=3.4u
.meas tran fine_up_2v1_before find v(vh2) at=2.4u
.meas tran step_fine_up_mv_2v1 param='1000*(fine_up_2v1-fine_up_2v1_before)'
.meas tran fine_dn_2v1 find v(vh2) at=6.4u
.meas tran step_fine_dn_mv_2v1 param='1000*(fine_up_2v1-fine_dn_2v1)'
.meas tran coarse_up_2v1 find v(vh2) at=9.4u
.meas tran step_coarse_up_mv_2v1 param='1000*(coarse_up_2v1-fine_dn_2v1)'
.meas tran coarse_dn_2v1 find v(vh2) at=12.4u
.meas tran step_coarse_dn_mv_2v1 param='1000*(coarse_up_2v1-coarse_dn_2v1)'

* dec read as a logic level, after captures with cmpo = 0 and cmpo = 1
.meas tran dec_cmpo0_v find v(dec1) at=3.4u
.meas tran dec_cmpo1_v find v(dec1) at=6.4u
.meas tran dec_after_cmpo0 param='dec_cmpo0_v > vdd/2'
.meas tran dec_after_cmpo1 param='dec_cmpo1_v > vdd/2'

.control
set num_threads=1
save vh1 vh2 vh3 dec1 dec2
tran 2n 13u
print step_fine_up_mv_1v2 step_fine_dn_mv_1v2 step_coarse_up_mv_1v2 step_coarse_dn_mv_1v2
print step_fine_up_mv_2v1 step_fine_dn_mv_2v1 step_coarse_up_mv_2v1 step_coarse_dn_mv_2v1
print dec_after_cmpo0 dec_after_cmpo1

* droop over 1.3 ms of frozen hold
tran 1u 1.302m
meas tran hold_start find v(vh3) at=1u
meas tran hold_end find v(vh3) at=1.301m
let droop_mv = 1000*(hold_start - hold_end)
print droop_mv
.endc
.end
