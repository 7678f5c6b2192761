tw_follower recovery from a real integrator node after the sampling switch connects a charged 2 pF, near each end of the range
.include ../build/spice/tw_isrc.spice
.include ../build/spice/tw_integ.spice
.include ../build/spice/tw_follower.spice

.param ibias=1u
.param trelease=2.5u

* rising=0: falling slope towards vL, the capacitor charged to vH.
* rising=1: rising slope towards vH, the capacitor charged to vL.
.param rising=0
.param vfar='rising > 0.5 ? 0.15*vdd : 0.6*vdd'
.param tramp='rising > 0.5 ? 2.7u : 1.3u'
.param tprecharge='trelease+tramp-0.1u' tconnect='trelease+tramp' tend='tconnect+1.5u'
.param side='sqrt(2p/1.5e-3)'
.csparam tconnect={tconnect} tend={tend}

vsupply vdd 0 {vdd}
vhold hold 0 {vdd/2}
rhold hold vh 1k

* restart, then one slope of I into each 6 pF
vrst rst_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+3n} 0)
vrstb rstb_s 0 pwl(0 0 {trelease} 0 {trelease+3n} {vdd})
vup up_s 0 {rising*vdd}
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
let bound = 0.2e-3

* near vL first, then near vH
let pass = 0
while pass < 2
  if pass > 0
    alterparam rising=1
    reset
  end
  run
  let supply = v(vdd)[0]
  meas tran vint_connect find v(vint) at=$&tconnect
  let track = v(out) - v(ref)
  meas tran offset find track at=$&tconnect

  * the offset between the two chains before the switch is taken out
  let error = abs(track - offset)
  let kick = abs(v(vint) - v(vintref))
  meas tran dip max error from=$&tconnect to=$&tend
  meas tran vint_kick max kick from=$&tconnect to=$&tend
  meas tran last when error=$&bound cross=last
  let late = tend - 100n
  meas tran residue max error from=$&late to=$&tend

  * still outside the bound at the end: the whole window is reported
  let settle_ns = (last - tconnect)*1e9
  if residue > bound
    let settle_ns = (tend - tconnect)*1e9
  end
  let dip_mv = dip*1e3
  let vint_kick_mv = vint_kick*1e3
  let vint_connect_pct = 100*vint_connect/supply
  echo "vint_connect_pct = $&vint_connect_pct"
  echo "vint_kick_mv = $&vint_kick_mv"
  echo "dip_mv = $&dip_mv"
  echo "settle_ns = $&settle_ns"
  let pass = pass + 1
end
.endc
.end
