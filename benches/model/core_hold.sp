model block: tw_core hold steps, fine and coarse in both directions, and the frozen hold's droop
.include header.spice
.include params.spice
.include cells.spice

* params.spice: ibias, tclk, vhold; drive.spice: cmpo, pch, shr and crs with
* the sequencer's timing, four shares (fine down, fine up, coarse down, coarse up)
.include drive.spice

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
rbias vdd ibias 1g
vhigh high 0 {vdd}
vinit vinit 0 {0.15*vdd}
vvint vint 0 {0.375*vdd}
cnb nb 0 50f
cdec dec 0 10f

* trim gate and the controls through the level shifters' output resistance
rpch pchsrc pch 1k
rpchb pchbsrc pchb 1k
rshr shrsrc shr 1k
rshrb shrbsrc shrb 1k
rcrs crssrc crs 1k
rcrsb crsbsrc crsb 1k
rcmpo cmposrc cmpo 1k
xdut vdd 0 ibias vint vinit cmpo nb dec 0 high high 0 pch pchb shr shrb crs crsb 0 high tw_core

.ic v(xdut.vh)={vhold}
.tran {tclk/50} {tstop} 0 {tclk/4}

.control
set num_threads=1
save xdut.vh
run
let index = 0
while index < 5
  let at = (15*index + 0.5)*tclk
  meas tran level find v(xdut.vh) at=$&at
  echo "level = $&level"
  let index = index + 1
end
let early = tdroop + 0.1*(tstop - tdroop)
let late = tstop - tclk
meas tran first find v(xdut.vh) at=$&early
meas tran last find v(xdut.vh) at=$&late
let droop = (last - first)/(late - early)
echo "droop = $&droop"
.endc
.end
