tw_core net integrator current over the vint range, rising and falling, hold at its reset level
.include ../build/spice/tw_core.spice

vdd vdd 0 {vdd}

* bias input with the output resistance of the reference
ibias vdd ibias 1u
rbias vdd ibias 1g

* controls through the level shifters' output resistance: fast range, no restart,
* hold reset on, precharge and coarse closed so that every node has a dc path
vup upsrc 0 {vdd}
vrst rstsrc 0 0
vrstb rstbsrc 0 {vdd}
vfast fastsrc 0 {vdd}
vfastb fastbsrc 0 0
vpch pchsrc 0 {vdd}
vpchb pchbsrc 0 0
vshr shrsrc 0 0
vshrb shrbsrc 0 {vdd}
vcrs crssrc 0 {vdd}
vcrsb crsbsrc 0 0
vhrst hrstsrc 0 {vdd}
vhrstb hrstbsrc 0 0
rup upsrc cmpo 1k
rrst rstsrc rst 1k
rrstb rstbsrc rstb 1k
rfast fastsrc fast 1k
rfastb fastbsrc fastb 1k
rpch pchsrc pch 1k
rpchb pchbsrc pchb 1k
rshr shrsrc shr 1k
rshrb shrbsrc shrb 1k
rcrs crssrc crs 1k
rcrsb crsbsrc crsb 1k
rhrst hrstsrc hrst 1k
rhrstb hrstbsrc hrstb 1k

* restart tap of the comparator's string, 40 kohm at 0.143 vdd
rtop vdd vinit 280k
rbot vinit 0 46.7k

* loads: comparator and follower bias gates on nb, level shifter on dec
cnb nb 0 50f
cdec dec 0 10f

* vint held by the fixture; its current is the net current into the integrator
vvint vint 0 1.0

xdut vdd 0 ibias vint vinit cmpo nb dec rst rstb fast fastb pch pchb shr shrb crs crsb hrst hrstb tw_core

.option reltol=1e-4 method=gear
.dc vvint 0.42 1.83 0.01

.control
set num_threads=1
save i(vvint) v(xdut.vh)
run
let inet = i(vvint)
meas dc rise_max max inet
meas dc rise_min min inet
meas dc rise_mean avg inet
meas dc vh_v find v(xdut.vh) at=1.0
let current_change_pct = 100*abs(rise_max - rise_min)/abs(rise_mean)
let rise_ua = 1e6*rise_mean
print current_change_pct rise_ua vh_v

alter vup dc=0
run
let inet = i(vvint)
meas dc fall_max max inet
meas dc fall_min min inet
meas dc fall_mean avg inet
let current_change_pct = 100*abs(fall_max - fall_min)/abs(fall_mean)
let fall_ua = 1e6*fall_mean
print current_change_pct fall_ua
.endc
.end
