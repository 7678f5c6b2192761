tw_lsdn delay from in to out, each edge
.include ../build/spice/tw_lsdn.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* vdd logic
vin source 0 pulse(0 {vdd} 20n 3n 3n 300n 600n)
rin source in 1k
xdut vdd vddd 0 in out tw_lsdn

* standard-cell input and wire
cout out 0 10f

.control
set num_threads=1
save vddd in out
tran 0.05n 1.2u

* in is taken at half of vddd, near the trip point of the vddd input inverter.
* At half of vdd a rising in has already switched the shifter, and the rise reads zero or less.
meas tran core find v(vddd) at=10n
let core_half = core/2
meas tran rise trig v(in) val=core_half rise=2 targ v(out) val=core_half rise=2
meas tran fall trig v(in) val=core_half fall=2 targ v(out) val=core_half fall=2
let rise_ns = rise*1e9
let fall_ns = fall*1e9
echo "delay_ns = $&rise_ns"
echo "delay_ns = $&fall_ns"
.endc
.end
