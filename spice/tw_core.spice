* tw_core: current sources, integrator and calibration bridge (the drawn block)

.subckt tw_core vdd vss ibias vint vinit cmpo nb dec rst rstb fast fastb pch pchb shr shrb crs crsb hrst hrstb
xisrc vdd vss ibias vh fast fastb rst rstb nb vint src tw_isrc
xinteg vdd vss src vint vinit cmpo rst rstb fastb tw_integ
xbridge vdd vss cmpo pch pchb shr shrb crs crsb hrst hrstb vh dec tw_bridge
.ends
