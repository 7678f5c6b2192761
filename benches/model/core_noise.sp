model block: tw_core noise of the net current into vint, both slope states (estimate)
.include header.spice
.include params.spice
.include cells.spice

* params.spice: ibias, fast, up (1 while rising)
vdd vdd 0 {vdd}
ibias vdd ibias dc {ibias} ac 1
rbias vdd ibias 1g
vhigh high 0 {vdd}
vfast fast 0 {fast*vdd}
vfastb fastb 0 {(1-fast)*vdd}
vcmpo cmpo 0 {up*vdd}
vinit vinit 0 {0.15*vdd}
cnb nb 0 50f
cdec dec 0 10f

* the hold reset sets vh, because .noise needs an operating point and the
* frozen hold has none; its tap resistors then add noise that the frozen hold lacks
vvint vint 0 {0.375*vdd}

* KLU, which the configuration sets for the rppd bodies of the drawn cells, breaks .noise.
* The closed precharge leaves the decision latch bistable, so every node gets 1e14 ohm to
* ground for the operating point (16 fA into the hold, no noise worth counting)
.option sparse rshunt=1e14
hsense sense 0 vvint 1
xdut vdd 0 ibias vint vinit cmpo nb dec 0 high fast fastb high 0 0 high high 0 high 0 tw_core

.control
set num_threads=1
noise v(sense) ibias dec 20 10 100meg
setplot noise1
wrdata core_noise.dat onoise_spectrum
.endc
.end
