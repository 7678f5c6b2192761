tw_follower loop phase margin at the 2 pF sampling capacitor over the triangle's range
.include ../build/spice/tw_follower.spice

.param ibias=1u
.param side='sqrt(2p/1.5e-3)'
.csparam supply={vdd}

vsupply vdd 0 {vdd}
ibias 0 nb {ibias}
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u

vinp inp_s 0 {0.375*vdd}
rinp inp_s inp 1k

* loop broken at inn, dc feedback kept by the inductor
lbreak out inn 1e9
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1

xdut vdd 0 nb inp inn out tw_follower
xload out 0 cap_cmim w={side} l={side} m=1

* KLU's gmin stepping fails on this operating point, and its fallback, a transient one, leaves
* the loop-break inductor open with the output at vdd, so this deck keeps the sparse solver
.option reltol=1e-4 method=gear
.option sparse

.control
set num_threads=1
save out

* 15% to 60% of the supply, the triangle's range
foreach fraction 0.15 0.2625 0.375 0.4875 0.6
  let level = $fraction*supply
  alter vinp dc = $&level
  op
  ac dec 40 10 1g
  let loop = -v(out)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)

  * a measure that fails leaves these, which fail the row
  let ugf = 0
  let phase_ugf = -180
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase at=$&ugf
  let phase_margin_deg = 180 + phase_ugf
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
