model block: tw_core ramps, turns and restart release with the hold at its reset level
.include header.spice
.include params.spice
.include cells.spice

* params.spice: ibias, fast, trel, tstop, tmax; drive.spice: the comparator edges on cmpo
.include drive.spice

* supplies and controls ramp up from 0 V: the operating point of the slow
* range's restart string at full supply does not converge
.param tramp=0.5u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ibias vdd ibias pwl(0 0 {tramp} 0 {2*tramp} {ibias})
rbias vdd ibias 1g

* controls through the level shifters' output resistance. Precharge and coarse
* stay closed so that Cs has a dc path, and the hold reset keeps vh at its tap.
vrst rstsrc 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel+2n} 0)
vrstb rstbsrc 0 pwl(0 0 {trel} 0 {trel+2n} {vdd})
vhigh high 0 pwl(0 0 {tramp} {vdd})
vfast fastsrc 0 pwl(0 0 {tramp} {fast*vdd})
vfastb fastbsrc 0 pwl(0 0 {tramp} {(1-fast)*vdd})
rrst rstsrc rst 1k
rrstb rstbsrc rstb 1k
rfast fastsrc fast 1k
rfastb fastbsrc fastb 1k
rpch high pch 1k
rpchb 0 pchb 1k
rshr 0 shr 1k
rshrb high shrb 1k
rcrs high crs 1k
rcrsb 0 crsb 1k
rhrst high hrst 1k
rhrstb 0 hrstb 1k

* restart level from the comparator's own string, its input held away from vint
vfix fix 0 {0.3*vdd}
xtap vdd 0 nb fix rst rstb high 0 fast fastb tapo tapob vinit tw_schmitt
ctapo tapo 0 20f
ctapob tapob 0 20f

xdut vdd 0 ibias vint vinit cmpo nb dec rst rstb fast fastb pch pchb shr shrb crs crsb hrst hrstb tw_core

* next stages on vint: the follower with the ADC's capacitor and the wire
* between the blocks. The comparator's input is left out; the model adds the
* charge that it draws, from the comparator's own run.
xfollower vdd 0 nb vint out out tw_follower
xcload out 0 cap_cmim w=36u l=36u
cwire vint 0 20f
cdec dec 0 10f

.tran {tstep} {tstop} 0 {tmax}

.control
set num_threads=1
save vint vinit cmpo xdut.vh
run
meas tran vinit_v find v(vinit) at=$&trel
meas tran vreset_v find v(xdut.vh) at=$&trel
echo "vinit_v = $&vinit_v"
let late = 0.99*tstop
meas tran vreset_end_v find v(xdut.vh) at=$&late
echo "vreset_v = $&vreset_v"
echo "vreset_end_v = $&vreset_end_v"
wrdata core_ramp.dat v(vint) v(cmpo)
.endc
.end
