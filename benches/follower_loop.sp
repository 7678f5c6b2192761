tw_follower loop gain in unity feedback
.include ../build/spice/tw_follower.spice

.param cload=2p
.param vin=1.2
.param ibias=1u
.param side='sqrt(cload/1.5e-3)'

vsupply vdd 0 {vdd}
ibias 0 nb {ibias}
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u

vinp inp_s 0 {vin}
rinp inp_s inp 1k

* loop broken at inn, dc feedback kept by the inductor
lbreak out inn 1e9
cbreak inn probe 1
vprobe probe 0 dc 0 ac 1

xdut vdd 0 nb inp inn out tw_follower
xload out 0 cap_cmim w={side} l={side} m=1

.option reltol=1e-4 method=gear

.control
set num_threads=1
save out inn vsupply#branch
op
let idd_ua = -1e6*i(vsupply)
echo "idd_ua = $&idd_ua"
ac dec 40 10 1g
let loop = -v(out)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase at=$&ugf
let dc_gain_db = mag[0]
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180 + phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
