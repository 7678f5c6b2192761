tw_lsup delay from in to out and outb, each edge
.include ../build/spice/tw_lsup.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* standard-cell buffer at vddd
vin source 0 pulse(0 {vddd} 20n 2n 2n 300n 600n)
rin source in 1k
xdut vddd vdd 0 in out outb tw_lsup

* switch gates and wire on each output
cout out 0 30f
coutb outb 0 30f

.control
set num_threads=1
save vddd vdd in out outb
tran 0.05n 1.2u

* second period, with the latch started from the first
meas tran core find v(vddd) at=10n
meas tran supply find v(vdd) at=10n
let in_half = core/2
let out_half = supply/2
meas tran out_rise trig v(in) val=in_half rise=2 targ v(out) val=out_half rise=2
meas tran out_fall trig v(in) val=in_half fall=2 targ v(out) val=out_half fall=2
meas tran outb_rise trig v(in) val=in_half fall=2 targ v(outb) val=out_half rise=2
meas tran outb_fall trig v(in) val=in_half rise=2 targ v(outb) val=out_half fall=2
let out_rise_ns = out_rise*1e9
let out_fall_ns = out_fall*1e9
let outb_rise_ns = outb_rise*1e9
let outb_fall_ns = outb_fall*1e9
let rise_skew_ns = (outb_rise - out_rise)*1e9
echo "delay_ns = $&out_rise_ns"
echo "delay_ns = $&out_fall_ns"
echo "delay_ns = $&outb_rise_ns"
echo "delay_ns = $&outb_fall_ns"
echo "rise_skew_ns = $&rise_skew_ns"
.endc
.end
