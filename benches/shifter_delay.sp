tw_lsup and tw_lsdn delays
.include ../build/spice/tw_lsup.spice
.include ../build/spice/tw_lsdn.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* standard-cell buffer at vddd
vup upsrc 0 pulse(0 {vddd} 20n 2n 2n 300n 600n)
rup upsrc up 1k
xup vddd vdd 0 up pch pchb tw_lsup

* switch gates and wire on each output
cpch pch 0 30f
cpchb pchb 0 30f

* vdd logic into the down shifter
vdown downsrc 0 pulse(0 {vdd} 20n 3n 3n 300n 600n)
rdown downsrc down 1k
xdown vdd vddd 0 down dec tw_lsdn

* standard-cell input and wire
cdec dec 0 10f

.control
set num_threads=1
save vdd vddd up pch pchb down dec vdd#branch vddd#branch
tran 0.1n 1.2u
meas tran core find v(vddd) at=10n
meas tran supply find v(vdd) at=10n
let core_half = core/2
let supply_half = supply/2
meas tran up_rise trig v(up) val=core_half rise=2 targ v(pch) val=supply_half rise=2
meas tran up_fall trig v(up) val=core_half fall=1 targ v(pch) val=supply_half fall=1
meas tran upb_rise trig v(up) val=core_half fall=1 targ v(pchb) val=supply_half rise=1
meas tran upb_fall trig v(up) val=core_half rise=2 targ v(pchb) val=supply_half fall=2
meas tran down_rise trig v(down) val=supply_half rise=2 targ v(dec) val=core_half rise=2
meas tran down_fall trig v(down) val=supply_half fall=1 targ v(dec) val=core_half fall=1
let lsup_rise_ns = up_rise*1e9
let lsup_fall_ns = up_fall*1e9
let lsup_outb_rise_ns = upb_rise*1e9
let lsup_outb_fall_ns = upb_fall*1e9
let lsdn_rise_ns = down_rise*1e9
let lsdn_fall_ns = down_fall*1e9
echo "lsup_rise_ns = $&lsup_rise_ns"
echo "lsup_fall_ns = $&lsup_fall_ns"
echo "lsup_outb_rise_ns = $&lsup_outb_rise_ns"
echo "lsup_outb_fall_ns = $&lsup_outb_fall_ns"
echo "lsdn_rise_ns = $&lsdn_rise_ns"
echo "lsdn_fall_ns = $&lsdn_fall_ns"

* supply current with the inputs settled high and low
meas tran supply_high avg i(vdd) from=250n to=300n
meas tran core_high avg i(vddd) from=250n to=300n
meas tran supply_low avg i(vdd) from=550n to=600n
meas tran core_low avg i(vddd) from=550n to=600n
let static_na = 1e9*(abs(supply_high) + abs(core_high) + abs(supply_low) + abs(core_low))
echo "static_na = $&static_na"
.endc
.end
