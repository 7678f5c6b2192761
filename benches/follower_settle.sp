tw_follower recovery after the sampling switch connects a charged 2 pF
.include ../build/spice/tw_follower.spice

.param vfar=0.42
.param slope=0.30e6
.param tstart=0.5u tend=2.6u
.param tprecharge=1.4u tconnect=1.5u
.param side='sqrt(2p/1.5e-3)'

vsupply vdd 0 {vdd}
ibias 0 nb 1u
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u

vramp ramp 0 pwl(0 1.2 {tstart} 1.2 {tend} {1.2+slope*(tend-tstart)})
rramp ramp inp 1k

* disturbed follower and its undisturbed twin
xdut vdd 0 nb inp out out tw_follower
xref vdd 0 nb inp ref ref tw_follower
xload out 0 cap_cmim w={side} l={side} m=1
xloadref ref 0 cap_cmim w={side} l={side} m=1

* sampling capacitor precharged to the far end, then connected
vfar far_s 0 {vfar}
rfar far_s far 1k
vpre pre_s 0 pwl(0 {vdd} {tprecharge} {vdd} {tprecharge+5n} 0)
vpreb preb_s 0 pwl(0 0 {tprecharge} 0 {tprecharge+5n} {vdd})
vcon con_s 0 pwl(0 0 {tconnect} 0 {tconnect+5n} {vdd})
vconb conb_s 0 pwl(0 {vdd} {tconnect} {vdd} {tconnect+5n} 0)
rpre pre_s pre 1k
rpreb preb_s preb 1k
rcon con_s con 1k
rconb conb_s conb 1k
xpren far pre sample 0 sg13_hv_nmos w=4u l=0.45u
xprep far preb sample vdd sg13_hv_pmos w=8u l=0.45u
xconn out con sample 0 sg13_hv_nmos w=4u l=0.45u
xconp out conb sample vdd sg13_hv_pmos w=8u l=0.45u
xsample sample 0 cap_cmim w={side} l={side} m=1

* the twin sees the same switch, closed throughout
xrefn ref vdd refsample 0 sg13_hv_nmos w=4u l=0.45u
xrefp ref 0 refsample vdd sg13_hv_pmos w=8u l=0.45u
xrefsample refsample 0 cap_cmim w={side} l={side} m=1

.option reltol=1e-4 method=gear
.tran 1n 3u

.control
set num_threads=1
save vdd out ref sample
run

let supply = v(vdd)[0]
let bound = 0.5*supply/1024
let error = abs(v(out) - v(ref))
meas tran dip max error from=1.5u to=3u
meas tran last when error=$&bound fall=last
let settle_ns = (last - 1.5u)*1e9
let dip_mv = dip*1e3
echo "dip_mv = $&dip_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
