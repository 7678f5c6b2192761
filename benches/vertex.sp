vertex: free-running triangle with the hold on its reset tap, 10 us range, whole analog macro
.include $ROOT/spice/tw_core.spice
.include $ROOT/spice/tw_analog.spice

.param ibias=1u
.param tramp=0.5u
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vddd})
vbias bsup 0 pwl(0 0 {tramp} {vdd})
vvss vss 0 0
ibias bsup ibias pwl(0 0 {tramp} 0 {2*tramp} {ibias})
rbias bsup ibias 1g

* controls after lock, but with the hold reset closed so that no sequencer is needed
vlow lows 0 0
vhigh highs 0 pwl(0 0 {tramp} {vddd})
rrestart lows restart 1k
rprecharge lows precharge 1k
rshare lows share 1k
rcoarse lows coarse 1k
rhold highs hold_reset 1k
rcal lows cal 1k
rfast highs fast 1k

xdut vdd vss vddd ibias out restart precharge share coarse hold_reset cal fast dec cmp tw_analog
xcload out vss cap_cmim w=36u l=36u
ccmp cmp vss 10f
cdec dec vss 10f

.control
set num_threads=1
save v(out)
* the untrimmed period reaches 1.5 Tref at the crossings
tran 5n 250u 0 20n
wrdata vertex.dat v(out)
.endc
.end
