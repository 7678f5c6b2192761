hold_step: fine hold step of the drawn core against the period at the lock level, 10 us range
.include $ROOT/spice/tw_core.spice
.include $ROOT/spice/tw_analog.spice

.param tref=10u tclk={tref/32}
* the search starts near the lock level of the corners
.param vhold=1.75
.param trel=2u
* the shares start here, beyond the searching runs' end until the last run
.param tshare=1
.param ibias=1u
.csparam tref={tref} trel={trel} vstart={vhold}

* every node gets 1e12 ohm to ground (under 2 pA into the hold, 4 uV over a run),
* without which the free-running macro has no operating point at tt (the follower)
* and at the trim extremes
.option rshunt=1e12

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
ibias vdd ibias {ibias}
rbias vdd ibias 1g

* free-running macro as after lock: one restart with the string on, then every
* control low but the range, and the hold frozen at vhold
vrestart restarts 0 pwl(0 {vddd} {trel} {vddd} {trel+2n} 0)
rrestart restarts restart 1k
rcal restarts cal 1k
vfast fasts 0 {vddd}
rfast fasts fast 1k
rprecharge 0 precharge 1k
rshare 0 share 1k
rcoarse 0 coarse 1k
rhold 0 hold_reset 1k
xrun vdd 0 vddd ibias out restart precharge share coarse hold_reset cal fast dec cmp tw_analog
xcload out 0 cap_cmim w=36u l=36u
.ic v(xrun.xcore.vh)={vhold}

* a second core takes one fine share down and one up from vhold, with the
* sequencer's timing: cmpo held for each capture, precharge, then share
vhigh high 0 {vdd}
vinit vinit 0 {0.15*vdd}
vvint vint 0 {0.375*vdd}
vcmpo cmposrc 0 pwl(0 0 {tshare+0.5*tclk} 0 {tshare+0.5*tclk+2n} {vdd} {tshare+14.5*tclk} {vdd} {tshare+14.5*tclk+2n} 0)
vpch pchsrc 0 pwl(0 {vdd} {tshare+0.3*tclk} {vdd} {tshare+0.3*tclk+2n} 0 {tshare+tclk} 0 {tshare+tclk+2n} {vdd} {tshare+5*tclk} {vdd}
+ {tshare+5*tclk+2n} 0 {tshare+16*tclk} 0 {tshare+16*tclk+2n} {vdd} {tshare+20*tclk} {vdd} {tshare+20*tclk+2n} 0)
vpchb pchbsrc 0 pwl(0 0 {tshare+0.3*tclk} 0 {tshare+0.3*tclk+2n} {vdd} {tshare+tclk} {vdd} {tshare+tclk+2n} 0 {tshare+5*tclk} 0
+ {tshare+5*tclk+2n} {vdd} {tshare+16*tclk} {vdd} {tshare+16*tclk+2n} 0 {tshare+20*tclk} 0 {tshare+20*tclk+2n} {vdd})
vshr shrsrc 0 pwl(0 0 {tshare+6*tclk} 0 {tshare+6*tclk+2n} {vdd} {tshare+14*tclk} {vdd} {tshare+14*tclk+2n} 0 {tshare+21*tclk} 0
+ {tshare+21*tclk+2n} {vdd} {tshare+29*tclk} {vdd} {tshare+29*tclk+2n} 0)
vshrb shrbsrc 0 pwl(0 {vdd} {tshare+6*tclk} {vdd} {tshare+6*tclk+2n} 0 {tshare+14*tclk} 0 {tshare+14*tclk+2n} {vdd} {tshare+21*tclk} {vdd}
+ {tshare+21*tclk+2n} 0 {tshare+29*tclk} 0 {tshare+29*tclk+2n} {vdd})
vcrs crssrc 0 pwl(0 {vdd} {tshare+0.3*tclk} {vdd} {tshare+0.3*tclk+2n} 0)
vcrsb crsbsrc 0 pwl(0 0 {tshare+0.3*tclk} 0 {tshare+0.3*tclk+2n} {vdd})
rcmpo cmposrc cmpo 1k
rpch pchsrc pch 1k
rpchb pchbsrc pchb 1k
rshr shrsrc shr 1k
rshrb shrbsrc shrb 1k
rcrs crssrc crs 1k
rcrsb crsbsrc crsb 1k
ibias2 vdd ibias2 {ibias}
rbias2 vdd ibias2 1g
cnb nb 0 50f
cdec dec2 0 10f
xstep vdd 0 ibias2 vint vinit cmpo nb dec2 0 high high 0 pch pchb shr shrb crs crsb 0 high tw_core
.ic v(xstep.vh)={vhold}

* the decision latches of both cores start in a known state, without which the
* operating point fails at some corners and crossings
.nodeset v(xrun.xcore.xbridge_master)={vdd} v(xrun.xcore.xbridge_slave)=0
+ v(xstep.xbridge_master)={vdd} v(xstep.xbridge_slave)=0

.control
set num_threads=1
save vdd xrun.cmpo xstep.vh
let tclk = tref/32

* the first run at vhold, the second at least 60 mV away towards tref on a trim
* gain of 80 %/V, then secant steps until the hold voltage that gives tref lies
* within 10 mV of the span of the last two runs, and a last run at that voltage
* for the shares. Values pass between runs in shell variables, because each run
* opens a new plot. Each searching run ends after the second falling edge of
* cmpo, 1.5 periods after the release. A run whose operating point lost the hold
* preset (ngspice's transient fallback drops it) stops the bench.
set asked = "$&vstart"
set level_2 = 0
set period_2 = 16e-6
set runs = 0
set found = 0
while $runs < 6
  if $runs > 0
    alterparam vhold = $asked
    reset
  end
  let stop = trel + 1.7*$period_2
  if $period_2 < tref
    let stop = trel + 1.7*tref
  end
  tran 2n $&stop 0 20n
  let half = v(vdd)[0]/2
  meas tran first when v(xrun.cmpo)=$&half fall=1
  meas tran second when v(xrun.cmpo)=$&half fall=2
  meas tran held find v(xstep.vh) at=1u
  if abs(held - $asked) > 2m
    echo "hold_step: the operating point lost the hold preset of $asked V"
    quit 1
  end
  let period = second - first
  let runs = $runs + 1
  set runs = "$&runs"
  set level_1 = "$level_2"
  set period_1 = "$period_2"
  set level_2 = "$&held"
  set period_2 = "$&period"

  if $runs = 1
    let move = min(max((period/tref - 1)/0.8, -0.4), 0.4)
    if abs(move) < 0.06
      let move = 0.06
      if period < tref
        let move = -0.06
      end
    end
    let next = held + move
  else
    let lock = $level_2 + (tref - $period_2)*($level_2 - $level_1)/($period_2 - $period_1)
    if lock > min($level_1, $level_2) - 0.01 and lock < max($level_1, $level_2) + 0.01
      set found = 1
      set lock = "$&lock"
      break
    end
    let next = min(max(lock, 0.2*v(vdd)[0]), 0.8*v(vdd)[0])
  end
  set asked = "$&next"
end
if $found = 0
  echo "hold_step: the hold voltage that gives tref is not found in $runs runs"
  quit 1
end

* one fine share down and one up at the lock level, and the period's slope
* against the hold from the last two searching runs
alterparam vhold = $lock
alterparam tshare = $&trel
reset
let stop = trel + 32*tclk
tran 2n $&stop 0 20n
let before = trel + 0.5*tclk
let after_down = trel + 15.5*tclk
let after_up = trel + 30.5*tclk
meas tran start find v(xstep.vh) at=$&before
meas tran down find v(xstep.vh) at=$&after_down
meas tran up find v(xstep.vh) at=$&after_up
if abs(start - $lock) > 2m
  echo "hold_step: the operating point lost the hold preset of $lock V"
  quit 1
end
let step_down_mv = 1000*(start - down)
let step_up_mv = 1000*(up - down)
let gain_pct_per_v = 100*abs(($period_2 - $period_1)/($level_2 - $level_1))/tref
let larger = step_up_mv
if step_down_mv > step_up_mv
  let larger = step_down_mv
end
let fine_step_pct = larger*gain_pct_per_v/1000
echo "vh_lock_v = $lock"
echo "search_runs = $runs"
echo "trim_gain_pct_per_v = $&gain_pct_per_v"
echo "step_down_mv = $&step_down_mv"
echo "step_up_mv = $&step_up_mv"
echo "fine_step_pct = $&fine_step_pct"
.endc
.end
