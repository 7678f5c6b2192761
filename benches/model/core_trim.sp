model block: tw_core net currents into vint over the hold voltage, both slope states
.include header.spice
.include params.spice
.include cells.spice

* params.spice: ibias, fast, vmid, vhold, tsettle
vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
rbias vdd ibias 1g

* hold frozen: share and hold reset open, precharge closed for Cs's dc path;
* cmpo rising for the first half of each run, falling for the second
vhigh high 0 {vdd}
vfast fastsrc 0 {fast*vdd}
vfastb fastbsrc 0 {(1-fast)*vdd}
vcmpo cmposrc 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle+5n} 0)
rcmpo cmposrc cmpo 1k
rfast fastsrc fast 1k
rfastb fastbsrc fastb 1k
rpch high pch 1k
rpchb 0 pchb 1k
rshr 0 shr 1k
rshrb high shrb 1k
rcrs high crs 1k
rcrsb 0 crsb 1k
vinit vinit 0 {0.15*vdd}
cnb nb 0 50f
cdec dec 0 10f

* vint held by the fixture: its current is the net current into the integrator
vvint vint 0 {vmid}
xdut vdd 0 ibias vint vinit cmpo nb dec 0 high fast fastb pch pchb shr shrb crs crsb 0 high tw_core

.ic v(xdut.vh)={vhold}
.tran 5n {2*tsettle}

.control
set num_threads=1
save i(vvint) xdut.vh
run
let t_up = 0.8*tsettle
let t_dn = 1.8*tsettle
let t_end = 2*tsettle
meas tran up avg i(vvint) from=$&t_up to=$&tsettle
meas tran down avg i(vvint) from=$&t_dn to=$&t_end
meas tran hold find v(xdut.vh) at=$&tsettle
echo "up = $&up"
echo "down = $&down"
echo "hold = $&hold"
.endc
.end
