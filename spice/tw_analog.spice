* tw_analog: the whole analog macro

.subckt tw_analog vdd vss vddd ibias out restart precharge share coarse hold_reset cal fast dec cmp

* controls from the sequencer
xlsrestart vddd vdd vss restart rst rstb tw_lsup
xlsprecharge vddd vdd vss precharge pch pchb tw_lsup
xlsshare vddd vdd vss share shr shrb tw_lsup
xlscoarse vddd vdd vss coarse crs crsb tw_lsup
xlshold vddd vdd vss hold_reset hrst hrstb tw_lsup
xlscal vddd vdd vss cal calh calb tw_lsup
xlsfast vddd vdd vss fast fasth fastb tw_lsup

xcore vdd vss ibias vint vinit cmpo nb dech rst rstb fasth fastb pch pchb shr shrb crs crsb hrst hrstb tw_core
xschmitt vdd vss nb vint rst rstb calh calb fasth fastb cmpo cmpob vinit tw_schmitt
xfollower vdd vss nb vint out out tw_follower

* decisions to the sequencer
xlsdec vdd vddd vss dech dec tw_lsdn
xlscmp vdd vddd vss cmpo cmp tw_lsdn

* estimated wire loads between the blocks
cwvint vint vss 20f
cwcmpo cmpo vss 20f
cwvinit vinit vss 10f
cwnb nb vss 10f
cwrst rst vss 10f
cwrstb rstb vss 10f
cwpch pch vss 10f
cwpchb pchb vss 10f
cwshr shr vss 5f
cwshrb shrb vss 5f
cwfast fasth vss 10f
cwfastb fastb vss 10f
.ends
