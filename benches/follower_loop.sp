tw_follower loop gain in unity feedback over the triangle's range, and its lag behind the fast ramp
.include ../build/spice/tw_follower.spice

.param cload=2p
.param ibias=1u
.param side='sqrt(cload/1.5e-3)'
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

* a second follower, closed, on the fast slope (0.9 vdd in 10 us) through mid-range and back
.param slope='0.09*vdd/1u' tedge='0.25*vdd/slope'
.csparam tstop={2u+2*tedge}
vsupplyramp vddramp 0 {vdd}
ibiasramp 0 nbramp {ibias}
xdioderamp nbramp nbramp 0 0 sg13_hv_nmos w=2u l=4u
vramp ramp_s 0 pwl(0 {0.25*vdd} 1u {0.25*vdd} {1u+tedge} {0.5*vdd} {2u+tedge} {0.5*vdd} {2u+2*tedge} {0.25*vdd})
rramp ramp_s ramp_in 1k
xramp vddramp 0 nbramp ramp_in ramp_out ramp_out tw_follower
xloadramp ramp_out 0 cap_cmim w={side} l={side} m=1

* KLU, which the configuration sets for the rppd bodies of the drawn cells, loses the
* loop gain through the 1e9 H break (its ac solution finds no unity-gain crossing), and on
* the extracted follower its gmin stepping fails and its transient fallback leaves the
* break open with the output at vdd, so this deck keeps the sparse solver
.option reltol=1e-4 method=gear sparse

.control
set num_threads=1
save out inn vsupply#branch ramp_in ramp_out

* 15% to 60% of the supply, the triangle's range
foreach fraction 0.15 0.2625 0.375 0.4875 0.6
  let level = $fraction*supply
  alter vinp dc = $&level
  op
  let idd_ua = -1e6*i(vsupply)
  echo "idd_ua = $&idd_ua"
  ac dec 40 10 1g
  let loop = -v(out)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)

  * a measure that fails leaves these, which fail the row
  let ugf = 0
  let phase_ugf = -180
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase at=$&ugf
  let dc_gain_db = mag[0]
  let ugf_mhz = ugf/1e6
  let phase_margin_deg = 180 + phase_ugf
  echo "dc_gain_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&phase_margin_deg"
end

* rising and falling delays averaged, so the offset drops out
tran 1n $&tstop
let middle = 0.375*supply
meas tran in_rise when v(ramp_in)=$&middle rise=1
meas tran out_rise when v(ramp_out)=$&middle rise=1
meas tran in_fall when v(ramp_in)=$&middle fall=1
meas tran out_fall when v(ramp_out)=$&middle fall=1
let lag_ns = 1e9*(out_rise - in_rise + out_fall - in_fall)/2
echo "lag_ns = $&lag_ns"
.endc
.end
