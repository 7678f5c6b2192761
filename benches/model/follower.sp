model block: tw_follower dc transfer and closed-loop response with the ADC's capacitor
.include header.spice
.include params.spice
.include cells.spice

vsupply vdd 0 {vdd}
ibias 0 nb {ibias}
xdiode nb nb 0 0 sg13_hv_nmos w=2u l=4u
vin inp 0 dc {0.375*vdd} ac 1
xdut vdd 0 nb inp out out tw_follower
xload out 0 cap_cmim w=36u l=36u

.control
set num_threads=1
save out
dc vin 0.05 2.6 0.01
wrdata follower_dc.dat v(out)
ac dec 40 1k 1g
wrdata follower_ac.dat real(v(out)) imag(v(out))
.endc
.end
