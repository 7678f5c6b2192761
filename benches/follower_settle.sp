tw_follower recovery from a real integrator node after the sampling switch connects a charged 2 pF
.include ../build/spice/tw_isrc.spice
.include ../build/spice/tw_integ.spice
.include ../build/spice/tw_follower.spice

.param ibias=1u
.param vfar=0.42
.param trelease=2.5u
.param tprecharge='trelease+1.4u' tconnect='trelease+1.5u' tend='tconnect+1.5u'
.param side='sqrt(2p/1.5e-3)'
.csparam tconnect={tconnect} tend={tend}

vsupply vdd 0 {vdd}
vhold hold 0 {vdd/2}
rhold hold vh 1k

* restart, then a rising slope of I into each 6 pF
vrst rst_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+3n} 0)
vrstb rstb_s 0 pwl(0 0 {trelease} 0 {trelease+3n} {vdd})
vup up_s 0 {vdd}
rrst rst_s rst 1k
rrstb rstb_s rstb 1k
rup up_s up 1k

* restart tap, 40 kohm at 0.3 vdd
rtop vdd vinit 133k
rbot vinit 0 57.1k

* disturbed chain on vint
iref vdd ib {ibias}
xisrc vdd 0 ib vh vdd 0 rst rstb nb vint src tw_isrc
xinteg vdd 0 src vint vinit up rst rstb 0 tw_integ
xdut vdd 0 nb vint out out tw_follower
cwvint vint 0 20f
cwnb nb 0 10f
xload out 0 cap_cmim w={side} l={side} m=1

* undisturbed twin
irefref vdd ibref {ibias}
xisrcref vdd 0 ibref vh vdd 0 rst rstb nbref vintref srcref tw_isrc
xintegref vdd 0 srcref vintref vinit up rst rstb 0 tw_integ
xref vdd 0 nbref vintref ref ref tw_follower
cwvintref vintref 0 20f
cwnbref nbref 0 10f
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

* both integrators start at the restart level, as after a full window
.ic v(vint)={0.3*vdd} v(vintref)={0.3*vdd}
.option reltol=1e-4 method=gear
.tran 1n {tend}

.control
set num_threads=1
save vdd vint vintref out ref
run

let supply = v(vdd)[0]
let bound = 0.5*supply/1024
let error = abs(v(out) - v(ref))
let kick = abs(v(vint) - v(vintref))
meas tran vint_connect find v(vint) at=$&tconnect
meas tran dip max error from=$&tconnect to=$&tend
meas tran vint_kick max kick from=$&tconnect to=$&tend
meas tran last when error=$&bound fall=last
let settle_ns = (last - tconnect)*1e9
let dip_mv = dip*1e3
let vint_kick_mv = vint_kick*1e3
let vint_connect_pct = 100*vint_connect/supply
echo "vint_connect_pct = $&vint_connect_pct"
echo "vint_kick_mv = $&vint_kick_mv"
echo "dip_mv = $&dip_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
