fixed_hold: free-running triangle at a fixed hold voltage, 10 us range, and the hold voltage that gives Tref
.include ../build/spice/tw_isrc.spice
.include ../build/spice/tw_integ.spice
.include ../build/spice/tw_schmitt.spice
.include ../build/spice/tw_follower.spice
.include ../build/spice/tw_lsdn.spice

.param ibias=1u
.option reltol=1e-4 method=gear

* supplies ramp from 0 V and the bias follows, as in the whole-circuit benches
.param tramp=0.5u
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 pwl(0 0 {tramp} {vddd})
vvss vss 0 0
ibias vdd ibias pwl(0 0 {tramp} 0 {2*tramp} {ibias})
rbias vdd ibias 1g

* hold capacitor of tw_bridge, kept at its level by a source through 10 kohm
vhold vhs 0 {vdd/2}
rhold vhs vh 10k
xchold vh vss cap_cmim w=81.6u l=81.6u

* controls after lock: no restart, restart string off, fast range
vhigh high 0 pwl(0 0 {tramp} {vdd})
xisrc vdd vss ibias vh high vss vss high nb vint src tw_isrc
xinteg vdd vss src vint vinit cmpo vss high vss tw_integ
xschmitt vdd vss nb vint vss high vss high high vss cmpo cmpob vinit tw_schmitt
xfollower vdd vss nb vint out out tw_follower
xlscmp vdd vddd vss cmpo cmp tw_lsdn

* wires of tw_analog and the ADC's sampling capacitor
cwvint vint vss 20f
cwcmpo cmpo vss 20f
cwvinit vinit vss 10f
cwnb nb vss 10f
ccmp cmp vss 10f
xcload out vss cap_cmim w=36u l=36u

.control
set num_threads=1
save v(vdd) v(cmpo)

* secant search on the hold voltage over a fixed number of runs. Values are
* carried between runs in shell variables, because each run opens a new plot.
set tref = 10e-6
set first = 1
repeat 5
  tran 5n 70u 0 20n
  let supply = v(vdd)[length(v(vdd)) - 1]
  let half = supply/2
  meas tran edge_first when v(cmpo)=$&half rise=2
  meas tran edge_last when v(cmpo)=$&half rise=5
  let period = (edge_last - edge_first)/3
  if $first eq 1
    let hold = half
    let untrimmed_period_tref = period/$tref
    set untrimmed = "$&untrimmed_period_tref"
    let next = hold + 0.2
    if period lt $tref
      let next = hold - 0.2
    end
    set first = 0
  else
    let hold = $hold_now
    if abs(hold - $hold_before) gt 5m
      let slope = (period - $period_before)/(hold - $hold_before)
    else
      let slope = $slope_now
    end
    let next = hold + ($tref - period)/slope
    if next gt hold + 0.5
      let next = hold + 0.5
    end
    if next lt hold - 0.5
      let next = hold - 0.5
    end
    set slope_now = "$&slope"
  end
  echo "hold $&hold V, period $&period s"
  set hold_before = "$&hold"
  set period_before = "$&period"
  set hold_now = "$&next"
  alter vhold dc = $&next
end

let vh_lock_v = $hold_before + ($tref - $period_before)/$slope_now
let lock_gain_pct_per_v = -100*$slope_now/$tref
let search_error_pct = 100*abs($period_before - $tref)/$tref
echo "untrimmed_period_tref = $untrimmed"
echo "vh_lock_v = $&vh_lock_v"
echo "lock_gain_pct_per_v = $&lock_gain_pct_per_v"
echo "search_error_pct = $&search_error_pct"
.endc
.end
