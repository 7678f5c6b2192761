startup: supply ramp in the 10 us range, hold at its reset level, triangle running free

.include $ROOT/spice/tw_core.spice
.include $ROOT/spice/tw_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tstart=1u tramp=20u

* supplies ramp together, the bias current follows within 1 us
vvdd vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vddd})
vvss vss 0 0
.param ibias=1u
ibias vdd ibias pwl(0 0 {tstart+tramp} 0 {tstart+tramp+1u} {ibias})
rbias vdd ibias 1g

* controls at the levels of a sequencer held in reset (restart, precharge and
* share low, coarse, hold_reset and cal high), except fast, which is held high
* for the 10 us range: the sequencer itself clears fast in reset
vlow low 0 0
xbrestart restart low vddd vss sg13g2_buf_2
xbprecharge precharge low vddd vss sg13g2_buf_2
xbshare share low vddd vss sg13g2_buf_2
xbcoarse coarse vddd vddd vss sg13g2_buf_2
xbhold hold_reset vddd vddd vss sg13g2_buf_2
xbcal cal vddd vddd vss sg13g2_buf_2
xbfast fast vddd vddd vss sg13g2_buf_2

xdut vdd vss vddd ibias out restart precharge share coarse hold_reset cal fast dec cmp tw_analog
xcload out vss cap_cmim w=36u l=36u

.control
set num_threads=1
save v(vdd) v(xdut.cmpo)
tran 5n 120u 0 50n
wrdata startup.dat v(vdd) v(xdut.cmpo)
.endc
.end
