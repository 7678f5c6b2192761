ribtriwave datasheet
====================

ribtriwave generates a triangle wave between 15% and 60% of its supply for the histogram self-test of a 10-bit SAR ADC. Its period, 10 us or 100 us, is calibrated against a reference clock of 32 cycles for each period. After lock the hold is frozen and the triangle runs free. The macro works from 3.0 to 3.6 V and from -40 to 125 C on IHP SG13G2.

Every analog cell is drawn: the core (tw_isrc, tw_integ and tw_bridge), the comparator tw_schmitt, the follower tw_follower and the level shifters tw_lsup and tw_lsdn. Every whole-circuit run simulates their extracted netlists, and the kit's buffer sg13g2_buf_2 that stands for the sequencer's output drivers is extracted from the kit's layout. The model takes its parameters from block runs of the same netlists at the same corner. Each table names the run that made it and whether its figures come from the model, the schematic or the extracted layout. The block benches (section Blocks) and some earlier tables name the commits they ran on, and those describe the circuit of that commit.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - direction
     - domain
     - level
     - description
   * - vdd
     - tw_analog
     - supply
     - vdd
     - 3.0 to 3.6 V
     - analog supply
   * - vss
     - tw_analog
     - supply
     - ground
     - 0 V
     - ground of both domains
   * - vddd
     - tw_analog
     - supply
     - vddd
     - 1.08 to 1.32 V
     - the sequencer's supply, low side of the level shifters
   * - ibias
     - tw_analog
     - input
     - vdd
     - 1 uA into the pin, +-10%
     - master bias current
   * - out
     - tw_analog
     - output
     - vdd
     - 15% to 60% of vdd
     - triangle into the ADC's 2 pF sampling capacitor
   * - restart
     - tw_analog
     - input
     - vddd
     - CMOS
     - both currents to their dumps, vint held at the restart level, comparator forced to its rising state
   * - precharge
     - tw_analog
     - input
     - vddd
     - CMOS
     - Cs follows the inverted comparator state; the falling edge captures Cs and latches dec
   * - share
     - tw_analog
     - input
     - vddd
     - CMOS
     - Cs shared onto the hold
   * - coarse
     - tw_analog
     - input
     - vddd
     - CMOS
     - coarse Cs in parallel with the fine one
   * - hold_reset
     - tw_analog
     - input
     - vddd
     - CMOS
     - hold tied to its half-supply tap
   * - cal
     - tw_analog
     - input
     - vddd
     - CMOS
     - restart string on, during calibration only
   * - fast
     - tw_analog
     - input
     - vddd
     - CMOS
     - 1 selects the range legs and the restart tap of the 10 us range
   * - dec
     - tw_analog
     - output
     - vddd
     - CMOS
     - decision latched at the capture, 1 when the period had ended
   * - cmp
     - tw_analog
     - output
     - vddd
     - CMOS
     - live comparator state, 1 while rising
   * - clk
     - tw_seq
     - input
     - vddd
     - CMOS
     - 3.2 MHz for the 10 us range, 320 kHz for the 100 us range
   * - rst_n
     - tw_seq
     - input
     - vddd
     - CMOS, low active
     - asynchronous reset, held for a few clock cycles; calibration starts on release
   * - range
     - tw_seq
     - input
     - vddd
     - CMOS
     - 1 selects the 10 us range; a change starts calibration again
   * - lock
     - tw_seq
     - output
     - vddd
     - CMOS
     - calibrated, hold frozen
   * - fail
     - tw_seq
     - output
     - vddd
     - CMOS
     - no lock in 255 reference periods, or two comparator edges in one window

Calibration
-----------

A calibration cycle is a restart of 8 clock cycles, a window of exactly 32 cycles and one guard cycle. During the restart both currents go to their dumps, vint is held at the restart level and the comparator is forced to its rising state, while the small capacitor Cs is shared onto the 10 pF hold. The window opens when restart falls. In its last 4 cycles Cs follows the inverted comparator output, and the falling edge of precharge captures Cs and latches dec. The first calibration cycle holds the hold at half the supply for 32 cycles. The coarse Cs is used until dec first changes sign, and lock is raised after four further sign changes on the fine Cs. The first period after lock is already a free-running one.

Both lock and fail are raised by tw_seq on its clock, so without the reference clock neither is ever raised, and restart can be left high. The host must bound its wait on a time base of its own: lock comes within 128 reference periods of the release of rst_n, and fail after 255 periods at the latest. A host that has seen neither lock nor fail 256 reference periods after the release (2.56 ms in the 10 us range, 25.6 ms in the 100 us range) must treat the self-test as failed. tw_seq has no watchdog of its own yet.

The hold locks between 1.2 and 2.4 V over the crossings of the supply, temperature, process, passive and bias ranges (1.264 V at the shortest untrimmed period, 2.366 V at the longest, calib_fast of make crossings on 3c616a9). Each fine share moves the period by at most 0.5% wherever the hold locks. The fine Cs is a 2.0 um plate (7.5 fF), the least that the kit's Magic generator draws, beside 19.8 fF of wiring on its node. At the hold voltage whose free-running period is Tref it moves the period by 0.334%, 0.350% and 0.303% at tt, ss_cold and ff_hot (hold_step on the drawn core in the CI run on 12da326), and by at most 0.482% at the crossings (ss, 3.6 V, -40 C, wcs, 0.9 uA, hold_step of make crossings on 3c616a9). Near lock the hold dithers by one fine step, and the frozen hold can sit anywhere within that step, so a calibrated period error carries up to one whole fine step.

The calibrated period holds at the supply and temperature at which lock was raised. The thresholds follow vdd while the currents come from ibias and the frozen hold, so the free-running period moves almost in proportion to vdd, and it moves with temperature too. A record must be taken at the supply and temperature of its calibration, or the calibration repeated after vdd or the temperature has moved.

Follower
--------

tw_follower is a two-stage Miller amplifier with a PMOS input pair in unity gain. The pair drives a folded cascode, and a floating class-AB control sets the quiescent current of the push-pull output from two translinear loops. Its bias comes from nb through two Widlar stages, so its currents rise with temperature and hold the unity-gain frequency, and with it the lag behind the ramp, within 5.3 to 8.5 ns over the corners and crossings (extracted tw_follower, follower_loop in the CI run and make crossings on 3c616a9). It draws 24.8 to 29.5 uA at tt over the input range (18.3 to 22.3 uA at ss_cold, 34.1 to 39.1 uA at ff_hot). The vertex correction C7 (a 2.1 um plate, about 7 fF, from the steering control to vint) cancels most of that lag at each turn in the 10 us range.

The converter's sampling capacitor must be given at least 250 ns of acquisition time after it connects to the output. Within that time the output is back within 0.2 mV of its track from either end of the range at every corner and crossing run (203 ns at the worst, at ff, 3.0 V, 125 C, wcs, 0.9 uA, follower_settle of make crossings on 3c616a9). A converter with a shorter acquisition time books its previous sample as nonlinearity.

Characteristics
---------------

The rows of the specification at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs), with four mismatch samples at tt. The figures are from ``.ci/run`` on a clean clone of commit 12da326 (``signoff run signoff/ribtriwave.toml`` among the configurations), called the CI run below, with every analog cell and the kit's buffer sg13g2_buf_2 simulated from their extracted layouts. Every row of the specification and of the project's own was met in that run, which ended SIGNOFF PASS for ribtriwave (spec 26 of 26, faults 5 of 5) and for ribtriwave_slow_hot, tw_core, tw_follower, tw_lsdn, tw_lsup and tw_schmitt. The model rows and model_agreement come from the benches model and agreement in the same run. A period error is given over the 13 periods after lock. Rows marked as own are the project's, beside the specification's.

slope_slow_hot comes from ``signoff sim signoff/ribtriwave_slow_hot.toml calib_slow --corner tt_3v0_hot`` on commit 12da326, and the CI run's ribtriwave_slow_hot gives the same 0.0116%. Before the gate line vncf switched the idle sink legs' cascodes off in the 100 us range, the same simulation gave 0.074%, with 13 of 26 slopes over the limit. The largest 100 us slope error is 0.0100% at tt (calib_slow in the CI run). On the same commit it is 0.0104% at ss_cold and 0.0130% at ff_hot, and at ff, 3.0 V, 125 C 0.0127% (wcs, 0.9 uA), 0.0121% (wcs, 1.1 uA), 0.0130% (bcs, 0.9 uA) and 0.0134% (bcs, 1.1 uA) (``signoff sim`` of calib_slow, the crossings with the corners of ``sweeps/crossings.toml``).

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - limit
     - source
     - run
   * - function_typical, period_fast: calibrated period error, 10 us range
     - 0.185% to 0.187%
     - 0.345% to 0.361%
     - 0.158% to 0.160%
     - 2%
     - every cell extracted
     - calib_fast
   * - period_fast_mismatch: the same, 4 mismatch samples
     - 0.236% to 0.420%
     -
     -
     - 2%
     - every cell extracted
     - calib_fast
   * - period_slow: calibrated period error, 100 us range
     - 0.237% to 0.238%
     -
     -
     - 2%
     - every cell extracted
     - calib_slow
   * - period_slow_model: calibrated period error, 100 us range
     - 0.222% to 0.294%
     - 0.412% to 0.488%
     - 0.007% to 0.088%
     - 2%
     - model
     - model
   * - calibrated period error, 10 us range, of the model
     - 0.213% to 0.299%
     - 0.430% to 0.521%
     - 0.036% to 0.121%
     -
     - model
     - model
   * - lock_time: reference periods from reset release to lock, 10 us range
     - 17.8
     - 29.3
     - 15.2
     - 128
     - every cell extracted
     - calib_fast
   * - lock_time_mismatch: the same, 4 mismatch samples
     - 15.2 to 21.6
     -
     -
     - 128
     - every cell extracted
     - calib_fast
   * - lock_error: error of the first period after lock, 10 us range
     - 0.186%
     - 0.345%
     - 0.159%
     - 2%
     - every cell extracted
     - calib_fast
   * - slope: deviation from the best-fit line, central 90%, share of the swing
     - 0.0128%
     - 0.0129%
     - 0.0139%
     - 0.05%
     - every cell extracted
     - calib_fast
   * - slope_slow_hot: the same, 100 us range, at tt, 3.0 V, 125 C (own row)
     - 0.0116%
     -
     -
     - 0.05%
     - every cell extracted
     - calib_slow
   * - swing: swing at out, share of vdd
     - 46.38%
     - 46.36%
     - 46.45%
     - 43% to 49%
     - every cell extracted
     - calib_fast
   * - inl: histogram INL of the model with its noise estimate, worse range (10 us)
     - 0.183 LSB
     - 0.197 LSB
     - 0.221 LSB
     - 0.5 LSB
     - model
     - model
   * - inl_any_position_model: the same at the worst of 16 positions within a code
     - 0.224 LSB
     - 0.218 LSB
     - 0.261 LSB
     - 0.5 LSB (own row)
     - model
     - model
   * - fine_step_model: period change of one fine share at the lock level, 10 us / 100 us
     - 0.334% / 0.331%
     - 0.360% / 0.352%
     - 0.310% / 0.318%
     - 0.5% (own row)
     - model
     - model
   * - fine_step: the same on the drawn core at the hold voltage that gives Tref, 10 us range
     - 0.334%
     - 0.350%
     - 0.303%
     - 0.5% (own row)
     - every cell extracted
     - hold_step
   * - histogram INL of the model, 100 us range
     - 0.055 LSB
     - 0.049 LSB
     - 0.078 LSB
     -
     - model
     - model
   * - supply_current: vdd, vddd and bias after lock, 10 us range
     - 45.2 uA
     - 37.2 uA
     - 56.1 uA
     - 60 uA (at tt)
     - every cell extracted
     - calib_fast
   * - follower_stability: phase margin, 2 pF / 0.2 pF, least of five input levels
     - 67.9 / 87.7 deg
     - 68.7 / 83.2 deg
     - 66.2 / 100.0 deg
     - 60 deg
     - extracted tw_follower
     - follower_loop
   * - follower_settling: back within 0.2 mV after 2 pF at the far end connects, near vL / near vH
     - 159.8 / 156.5 ns
     - 140.1 / 136.5 ns
     - 160.7 / 152.7 ns
     - 250 ns (own row)
     - extracted tw_follower
     - follower_settle
   * - follower lag behind the fast ramp
     - 6.65 ns
     - 7.75 ns
     - 5.83 ns
     -
     - extracted tw_follower
     - follower_loop
   * - restart_offset: calibrated window against the free-running period from the fast tap and the delay at vL, share of Tref
     - 0.143%
     - 0.129%
     - 0.160%
     - 0.5% (own row)
     - extracted tw_schmitt
     - schmitt_delay
   * - startup: supply at 90% to the fourth comparator transition
     - 23.9 us
     - 27.5 us
     - 21.5 us
     - 60 us
     - every cell extracted
     - startup
   * - model_agreement: model against transistors, mean calibrated period, 10 us range
     - 0.088%
     - 0.141%
     - 0.098%
     - 1%
     - model and every cell extracted
     - agreement
   * - sequencer_bench, sequencer_reset: failed checks, unknown outputs
     - 0 / 0
     -
     -
     - 0
     - RTL
     - seq
   * - flow_violations: routing violations
     - 0
     -
     -
     - 0
     - routed tw_seq
     - flow
   * - flow_slack_slow, flow_slack_fast: worst slack, 5% derate
     - +0.318 / +0.102 ns
     -
     -
     - 0 ns
     - routed tw_seq
     - flow
   * - hold voltage at lock, 10 us range
     - 1.742 V
     - 1.755 V
     - 1.757 V
     -
     - every cell extracted
     - calib_fast
   * - histogram INL and DNL of the transistor record, 10 us range (hist_inl_lsb, hist_dnl_lsb)
     - 0.144 / 0.117 LSB
     - 0.151 / 0.073 LSB
     - 0.207 / 0.063 LSB
     -
     - every cell extracted
     - calib_fast
   * - inl_any_position: histogram INL of the transistor record at the worst of 16 positions
     - 0.185 LSB
     - 0.197 LSB
     - 0.245 LSB
     - 0.5 LSB (own row)
     - every cell extracted
     - calib_fast
   * - histogram INL of the transistor record, 100 us range
     - 0.046 LSB
     -
     -
     -
     - every cell extracted
     - calib_slow
   * - untrimmed period, hold at half the supply
     - 1.066 Tref
     - 1.216 Tref
     - 0.972 Tref
     - 0.75 to 1.5 Tref
     - every cell extracted
     - startup
   * - net_current: change of the net integrator current over vint 0.42 to 1.83 V (tw_core alone)
     - 0.042%
     - 0.035%
     - 0.071%
     - 0.3%
     - extracted tw_core
     - core_slope (``signoff/tw_core.toml``)

Model
-----

The model (``ribtriwave/model.py``) builds the triangle edge by edge. Each slope follows its own time curve t(v), measured on the ramp, plus the time that the charge drawn by the comparator's input takes from the net current, both scaled by the trim current at the hold voltage, until one comparator delay after its threshold. At each turn vint then takes the integrator's step and residual (the steering transition and the step that C7 couples in), and the comparator's kickback charge over the vint capacitance as it flows after the trip. The follower acts on the sampled vint through its dc transfer and its closed-loop response. The calibration loop runs window by window with the sequencer's rules: the hold starts at its reset level, each share moves it by the measured step of its size and direction, the coarse step is used until dec first changes sign, lock follows four changes on the fine step, and two comparator edges in one window are a false lock. After lock the hold droops at its measured rate, and each slope's duration carries a seeded random share of the current-source noise estimate. The 13 periods after lock are resampled into 65,536 samples and measured by the same histogram code (``ribtriwave.measure``) as the transistor record. The bench model prints both ranges at every corner, and the bench agreement runs the model's 10 us range beside the whole circuit.

Every parameter comes from a block run of the bench itself, at the bench's corner, through signoff's header and netlist (``benches/model/``, one ngspice thread each, two at a time). The comparator, ramp and hold runs use KLU, which factors the drawn cells' resistor bodies many times faster than the sparse solver, and the trim, noise and follower runs keep the sparse solver:

.. list-table::
   :header-rows: 1

   * - block run
     - netlist and drive
     - parameters
   * - comparator
     - tw_schmitt (extracted), vint ramped at the calibrated slope of each range and 10% steeper, through 1 kohm
     - vL and vH, the delay at each, the charge that the input draws against vint with each threshold active, the kick of each trip against time (the charge beyond what the input draws in its new state), the output edges
   * - core_ramp
     - tw_core (extracted), cmpo driven with the comparator's recorded edges one delay after each threshold, the restart tap of a tw_schmitt, the follower and 2 pF on vint, no comparator input on vint, the hold at its reset level
     - time curve of each slope (cubic in vint), step and residual of each turn against the two slopes' curves and of the release, restart level, hold reset level
   * - core_trim
     - tw_core (extracted), vint held at 37.5% of vdd, the hold set at seven levels
     - net rising and falling current against the hold voltage
   * - core_hold
     - tw_core (extracted), four shares with the sequencer's timing at three hold levels, then 60 us frozen
     - fine and coarse steps up and down as lines in vh, droop
   * - follower
     - tw_follower (extracted) with the 2 pF cmim load
     - dc transfer, closed-loop response from 1 kHz to 1 GHz
   * - core_noise
     - tw_core (extracted), .noise of the net current into vint in each slope state
     - relative sigma of each slope's duration (estimate)

The noise figures are estimates from .noise. The frozen hold has no operating point, so the noise run closes the hold reset, whose tap resistors then add noise that the frozen hold lacks, and the estimate is high. ngspice's devices are silent in transient, so the transistor records carry no noise at all.

The model's figures, from the bench model in the CI run on 12da326:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - calibrated period error, 100 us range, 13 periods
     - 0.222% to 0.294%
     - 0.412% to 0.488%
     - 0.007% to 0.088%
   * - calibrated period error, 10 us range, 13 periods
     - 0.213% to 0.299%
     - 0.430% to 0.521%
     - 0.036% to 0.121%
   * - histogram INL, 10 us range, with the noise estimate / without
     - 0.183 / 0.157 LSB
     - 0.197 / 0.174 LSB
     - 0.221 / 0.218 LSB
   * - histogram INL, 100 us range, with the noise estimate / without
     - 0.055 / 0.049 LSB
     - 0.049 / 0.041 LSB
     - 0.078 / 0.076 LSB
   * - worst INL over 16 positions within a code, 10 us / 100 us
     - 0.224 / 0.084 LSB
     - 0.218 / 0.063 LSB
     - 0.261 / 0.149 LSB
   * - reference periods to lock, 10 us / 100 us
     - 17.7 / 12.6
     - 29.2 / 29.2
     - 15.1 / 16.4
   * - hold at lock, 10 us / 100 us
     - 1.740 / 1.705 V
     - 1.754 / 1.724 V
     - 1.757 / 1.710 V
   * - fine step at the lock level, share of the period, 10 us / 100 us
     - 0.334% / 0.331%
     - 0.360% / 0.352%
     - 0.310% / 0.318%
   * - period sigma from current-source noise, 10 us / 100 us (estimate)
     - 564 / 463 ppm
     - 593 / 488 ppm
     - 547 / 439 ppm
   * - hold droop over the 13 frozen periods, 10 us / 100 us
     - -0.002 / -0.016 mV
     - -0.001 / -0.012 mV
     - 0.021 / 0.220 mV
   * - CPU time of the block runs, every core busy
     - 305 s
     - 391 s
     - 281 s

The droop at tt and ss_cold reads a few microvolts over the 13 periods of the 10 us range (it read exactly 0 before the hold run moved from the sparse solver to KLU), below what the 60 us frozen run resolves. The period errors of both ranges stay within one and a half fine steps of Tref (0.521% in the 10 us range at ss_cold, where the fine step is 0.360%), and where the hold lands in its dither decides the sign and size.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench agreement runs calib_fast's whole circuit (every analog cell extracted, from the hold reset through lock and 13 frozen periods) beside the model's 10 us range at the same corner, and prints the difference of their mean calibrated periods (period_diff_pct). The histograms compare the model without its noise estimate, because the transistor record is noiseless. The figures are from the CI run on 12da326.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - mean calibrated period error, model / circuit
     - +0.274% / +0.186%
     - +0.494% / +0.353%
     - -0.062% / -0.159%
   * - period_diff_pct (limit 1%)
     - 0.088%
     - 0.141%
     - 0.098%
   * - reference periods to lock, model / circuit
     - 17.7 / 17.8
     - 29.2 / 29.3
     - 15.1 / 15.2
   * - hold at lock, model / circuit
     - 1.7404 / 1.7418 V
     - 1.7540 / 1.7548 V
     - 1.7571 / 1.7569 V
   * - histogram INL, model / circuit (hist_inl_lsb of calib_fast)
     - 0.157 / 0.144 LSB
     - 0.174 / 0.151 LSB
     - 0.218 / 0.207 LSB
   * - histogram DNL, model / circuit
     - 0.057 / 0.117 LSB
     - 0.051 / 0.073 LSB
     - 0.070 / 0.063 LSB
   * - worst INL over 16 positions within a code, model / circuit
     - 0.204 / 0.185 LSB
     - 0.218 / 0.197 LSB
     - 0.254 / 0.245 LSB
   * - largest code-by-code difference of the INL curves (inl_curve_diff_lsb), at code
     - 0.079 LSB, 145
     - 0.069 LSB, 521
     - 0.043 LSB, 145

At every corner the model locks after nearly the same number of reference periods and at nearly the same hold voltage as the whole circuit (table above), and its mean period lies within 0.141% of the circuit's (period_diff_pct at ss_cold), less than half a fine step.

The two INL curves differ by less than 0.1 LSB at every code that both records keep. The model takes the comparator's delay against the slope at which vint approaches each threshold, from two ramps of its block run, because the calibrated triangle runs about 3% steeper than the block run's ramp and the delay at vL falls with the slope. The delay follows a power law of the slope through the two ramps, or, where an input offset makes it negative (the 100 us range at vH, hot, with 1.1 uA of bias), an offset time in 1/slope plus a fixed time. Without that term the curves differed by 0.115 LSB at code 145 at tt (design notes, Comparator delay on the calibrated ramp). Outside the three corners the agreement bench ran at two crossings (signoff sim on 4d617e9): at ff, 3.0 V, 125 C, wcs, 0.9 uA the periods differ by 0.139% and the INL curves by 0.056 LSB at most (worst position 0.267 LSB model, 0.262 LSB circuit), and at ss, 3.6 V, -40 C, bcs, 0.9 uA by 0.102% and 0.070 LSB (0.172 and 0.166 LSB).

Blocks
------

The block figures below are from ``make blocks`` on commit e496bb5, which runs each block bench at the three corners on the schematic netlists of its cells, and ``make blocks`` was not run again since. The fine Cs has since gone from 4.1 um to 2.0 um, so the hold steps below belong to the earlier plate: they are taken at 1.13 and 2.31 V, the ends of the lock range on the schematic, and the down step at 2.31 V exceeds 0.5% only at ss_cold, where the hold locks near 1.75 V. bridge_step on the present plate is in the crossing and mismatch runs, and the fine step that counts, on the drawn core at the lock level, is hold_step's. shifter_delay's rise delay of tw_lsdn (lsdn_rise_ns) reads between -0.2 and +0.5 ns, so that figure does not measure the shifter and is left out.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - comparator delay at vL, 0.30 V/us (schmitt_delay)
     - 80.0 ns
     - 78.1 ns
     - 82.5 ns
   * - thresholds, share of vdd (schmitt_delay)
     - 14.98%, 60.01%
     - 14.97%, 60.01%
     - 14.99%, 60.00%
   * - restart taps, share of vdd (schmitt_delay)
     - 14.279%, 14.928%
     - 14.278%, 14.928%
     - 14.279%, 14.928%
   * - charge into vint over 0.4 us at the vL and vH trips (schmitt_delay)
     - -5.2, +7.4 fC
     - -5.2, +7.1 fC
     - -5.3, +7.6 fC
   * - vint at release minus vinit after an 8-cycle restart (integ_ramp)
     - 0.003 mV
     - 0.006 mV
     - 0.002 mV
   * - ramp at the release against its fitted line, with the step of C7 (integ_ramp)
     - +11.9 mV
     - +11.3 mV
     - +12.6 mV
   * - rising against falling slope (integ_ramp)
     - 0.99986
     - 0.99999
     - 0.99984
   * - I in the 10 us range, hold at half the supply (isrc_trim)
     - 1.782 uA
     - 1.552 uA
     - 1.936 uA
   * - trim gain at vh 1.2, 1.65 and 2.1 V (isrc_trim)
     - 49, 71, 73 %/V
     - 47, 79, 85 %/V
     - 45, 58, 60 %/V
   * - change of the sink current over vint 0.42 to 1.83 V (isrc_trim)
     - 0.041%
     - 0.035%
     - 0.069%
   * - fine hold step, share of the period: up at 1.13 V, down at 2.31 V (bridge_step)
     - 0.26%, 0.45%
     - 0.21%, 0.51%
     - 0.29%, 0.38%
   * - coarse hold step, share of the period: up at 1.13 V, down at 2.31 V (bridge_step)
     - 1.42%, 2.45%
     - 1.12%, 2.80%
     - 1.54%, 2.07%
   * - kick into vint when the 2 pF at 0.42 V connects (follower_settle)
     - 2.8 mV
     - 2.1 mV
     - 3.8 mV
   * - follower settling to 0.5 LSB after the 2 pF connects (follower_settle)
     - 441 ns
     - 414 ns
     - 435 ns
   * - tw_lsup delay, rise and fall (shifter_delay)
     - 0.9, 2.1 ns
     - 1.2, 2.9 ns
     - 0.7, 1.9 ns
   * - tw_lsdn delay, fall (shifter_delay)
     - 2.0 ns
     - 2.7 ns
     - 1.7 ns

Crossings
---------

``make crossings`` runs every block bench, the vertex bench, the model and calib_fast once at the crossings of the ranges: slow transistors at 3.6 V and -40 C, fast ones at 3.0 V and 125 C, each with the passives (res, cap, hbt) at both of their corners and the bias current at 0.9 and 1.1 uA, and at the two crossings that set the trim extremes. The longest untrimmed period comes with slow transistors at 3.6 V, wcs passives and 0.9 uA at 125 C (trim_long), the shortest with fast transistors at 3.0 V, bcs passives and 1.1 uA at -40 C (trim_short). The runs are on nominal devices, with every analog cell and the kit's buffer extracted, on commit 3c616a9, whose netlists and layouts, the gate line vncf included, are those of 12da326. All 130 runs exited 0, and no block misses a budget of the architecture at any crossing: the comparator delay at vL stays within 40 to 120 ns, the untrimmed period within 0.75 to 1.5 Tref and the follower's phase margin above 60 deg. The untrimmed period and the hold level for Tref come from fixed_hold, a free-running loop at a fixed hold voltage, and the follower figures are the worst of five input levels (phase margin) and of both ends of the range (settling).

.. list-table::
   :header-rows: 1

   * - crossing
     - delay at vL (ns)
     - untrimmed period (Tref)
     - hold for Tref (V)
     - follower phase margin at 2 pF (deg)
     - follower lag (ns)
     - follower settling after the 2 pF connects (ns)
   * - ss, 3.6 V, -40 C, wcs, 0.9 uA
     - 94.6
     - 1.181
     - 1.992
     - 69.9
     - 7.5
     - 135
   * - ss, 3.6 V, -40 C, wcs, 1.1 uA
     - 87.5
     - 1.052
     - 1.865
     - 69.0
     - 7.4
     - 134
   * - ss, 3.6 V, -40 C, bcs, 0.9 uA
     - 94.5
     - 0.973
     - 1.768
     - 68.3
     - 5.4
     - 111
   * - ss, 3.6 V, -40 C, bcs, 1.1 uA
     - 87.4
     - 0.866
     - 1.605
     - 67.2
     - 5.3
     - 110
   * - ff, 3.0 V, 125 C, wcs, 0.9 uA
     - 98.7
     - 1.226
     - 1.834
     - 66.1
     - 8.5
     - 203
   * - ff, 3.0 V, 125 C, wcs, 1.1 uA
     - 90.7
     - 1.066
     - 1.622
     - 66.0
     - 8.3
     - 198
   * - ff, 3.0 V, 125 C, bcs, 0.9 uA
     - 98.6
     - 1.011
     - 1.519
     - 64.9
     - 6.1
     - 168
   * - ff, 3.0 V, 125 C, bcs, 1.1 uA
     - 90.7
     - 0.879
     - 1.221
     - 64.9
     - 6.0
     - 165
   * - trim_long: ss, 3.6 V, 125 C, wcs, 0.9 uA
     - 107.1
     - 1.346
     - 2.321
     - 67.0
     - 8.5
     - 200
   * - trim_short: ff, 3.0 V, -40 C, bcs, 1.1 uA
     - 81.2
     - 0.817
     - 1.202
     - 67.2
     - 5.3
     - 134

calib_fast at every crossing, from the hold reset through lock and 13 frozen periods. The worst-position INL moves the frozen record through 16 positions within one code. The vertex bench runs the same loop free at the hold reset level.

.. list-table::
   :header-rows: 1

   * - crossing
     - periods to lock
     - period error
     - hold at lock
     - hist_inl_lsb
     - worst of 16 positions (LSB)
     - vertex bench, worst of 16 positions (LSB)
   * - ss, 3.6 V, -40 C, wcs, 0.9 uA
     - 25.5
     - 0.448% to 0.469%
     - 2.021 V
     - 0.117
     - 0.142
     - 0.116
   * - ss, 3.6 V, -40 C, wcs, 1.1 uA
     - 19.0
     - 0.183% to 0.200%
     - 1.901 V
     - 0.108
     - 0.131
     - 0.119
   * - ss, 3.6 V, -40 C, bcs, 0.9 uA
     - 10.1
     - 0.214% to 0.236%
     - 1.807 V
     - 0.133
     - 0.167
     - 0.146
   * - ss, 3.6 V, -40 C, bcs, 1.1 uA
     - 17.8
     - 0.387% to 0.405%
     - 1.661 V
     - 0.140
     - 0.172
     - 0.140
   * - ff, 3.0 V, 125 C, wcs, 0.9 uA
     - 42.1
     - 0.388% to 0.389%
     - 1.876 V
     - 0.248
     - 0.262
     - 0.212
   * - ff, 3.0 V, 125 C, wcs, 1.1 uA
     - 21.6
     - 0.388% to 0.389%
     - 1.670 V
     - 0.202
     - 0.238
     - 0.216
   * - ff, 3.0 V, 125 C, bcs, 0.9 uA
     - 12.6
     - 0.393% to 0.394%
     - 1.572 V
     - 0.232
     - 0.255
     - 0.250
   * - ff, 3.0 V, 125 C, bcs, 1.1 uA
     - 28.0
     - 0.036% to 0.037%
     - 1.303 V
     - 0.220
     - 0.263
     - 0.269
   * - trim_long: ss, 3.6 V, 125 C, wcs, 0.9 uA
     - 52.4
     - 0.475% to 0.476%
     - 2.366 V
     - 0.133
     - 0.242
     - 0.188
   * - trim_short: ff, 3.0 V, -40 C, bcs, 1.1 uA
     - 33.1
     - 0.107% to 0.108%
     - 1.264 V
     - 0.171
     - 0.176
     - 0.173

The worst-position INL stays within 0.27 LSB at every crossing (0.5 LSB allowed), and lock comes within 52.4 reference periods (trim_long). The acquisition time of 250 ns covers the slowest settling (203 ns at ff, 3.0 V, 125 C, wcs, 0.9 uA). The shifters' delays are at most 4.15 ns (tw_lsup falling) at every crossing.

The model at every crossing, both ranges, and hold_step's fine step on the drawn core at the hold voltage whose free-running period is Tref, with the trim gain there (make crossings on 3c616a9). The model's worst-position INL is the worse of the two ranges.

.. list-table::
   :header-rows: 1

   * - crossing
     - model period error, 10 us
     - model period error, 100 us
     - model INL, 10 us / 100 us (LSB)
     - model worst of 16 positions (LSB)
     - model fine step, 10 us / 100 us
     - hold_step fine step
     - trim gain (%/V)
   * - ss, 3.6 V, -40 C, wcs, 0.9 uA
     - 0.349% to 0.427%
     - 0.117% to 0.184%
     - 0.139 / 0.064
     - 0.176
     - 0.436% / 0.431%
     - 0.482%
     - 95.2
   * - ss, 3.6 V, -40 C, wcs, 1.1 uA
     - 0.214% to 0.290%
     - 0.192% to 0.257%
     - 0.122 / 0.049
     - 0.170
     - 0.374% / 0.374%
     - 0.386%
     - 81.6
   * - ss, 3.6 V, -40 C, bcs, 0.9 uA
     - 0.271% to 0.350%
     - 0.075% to 0.143%
     - 0.178 / 0.075
     - 0.178
     - 0.462% / 0.458%
     - 0.456%
     - 87.5
   * - ss, 3.6 V, -40 C, bcs, 1.1 uA
     - 0.261% to 0.336%
     - 0.247% to 0.313%
     - 0.144 / 0.062
     - 0.174
     - 0.393% / 0.386%
     - 0.399%
     - 72.1
   * - ff, 3.0 V, 125 C, wcs, 0.9 uA
     - 0.294% to 0.393%
     - 0.380% to 0.466%
     - 0.243 / 0.096
     - 0.282
     - 0.298% / 0.296%
     - 0.298%
     - 63.1
   * - ff, 3.0 V, 125 C, wcs, 1.1 uA
     - 0.308% to 0.402%
     - 0.301% to 0.383%
     - 0.202 / 0.081
     - 0.271
     - 0.226% / 0.219%
     - 0.227%
     - 54.0
   * - ff, 3.0 V, 125 C, bcs, 0.9 uA
     - 0.228% to 0.327%
     - 0.263% to 0.352%
     - 0.258 / 0.079
     - 0.297
     - 0.277% / 0.270%
     - 0.273%
     - 59.3
   * - ff, 3.0 V, 125 C, bcs, 1.1 uA
     - 0.001% to 0.094%
     - 0.032% to 0.116%
     - 0.253 / 0.051
     - 0.296
     - 0.218% / 0.223%
     - 0.223%
     - 45.7
   * - trim_long: ss, 3.6 V, 125 C, wcs, 0.9 uA
     - 0.295% to 0.389%
     - 0.368% to 0.450%
     - 0.187 / 0.044
     - 0.262
     - 0.333% / 0.333%
     - 0.337%
     - 56.5
   * - trim_short: ff, 3.0 V, -40 C, bcs, 1.1 uA
     - 0.167% to 0.249%
     - 0.002% to 0.067%
     - 0.200 / 0.063
     - 0.207
     - 0.313% / 0.313%
     - 0.315%
     - 63.5

The fine step is largest cold, where the trim gain is highest: 0.482% on hold_step and 0.462% on the model, both under the 0.5% of the project's rows. The model's largest worst-position INL is 0.297 LSB, in the 10 us range at ff, 3.0 V, 125 C, bcs, 0.9 uA. In the 100 us range it reaches 0.156 LSB at ff, 3.0 V, 125 C, bcs, 1.1 uA, where the comparator's delay at vH is below zero (design notes, Comparator delay below zero).

``make crossings`` runs the 100 us range on the model only. calib_slow, the 100 us range of the whole circuit with every analog cell extracted, runs at tt in CI and at tt, 3.0 V, 125 C in the configuration ribtriwave_slow_hot. ``signoff sim`` also ran it on commit 12da326 at ss_cold, ff_hot and the four ff, 3.0 V, 125 C crossings of ``sweeps/crossings.toml``, and its slopes there are given under Characteristics.

bridge_step gives the hold steps of the schematic tw_bridge, without the wiring of the drawn core, at 1.13 and 2.31 V, the ends of the lock range. The fine steps are 0.03% to 0.15% of the period and the coarse steps 0.94% to 2.56%. The drawn core's wiring on cs makes the fine step three to four times larger, so the fine steps that count are hold_step's and the model's, both from the drawn core at the lock level. The droop of a frozen hold over 1.3 ms is at most 0.97 mV (fast, hot crossings).

Mismatch
--------

``make mismatch`` runs schmitt_delay, integ_ramp and bridge_step with 30 mismatch samples at tt and calib_fast with 16, each sample with its own fixed seed. The figures are from the runs on commit 4d617e9. schmitt_delay simulates the extracted tw_schmitt, integ_ramp and bridge_step the schematics of tw_integ and tw_bridge, and calib_fast the whole circuit with every analog cell extracted. bridge_step stops in 1 of its 30 samples (sample 2) with a time step too small in the operating point of its transient. This is a listed miss, and the bridge_step rows come from the 29 samples that ran.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - schmitt_delay: delay at vL, 30 samples
     - 91.2 ns
     - 7.2 ns
     - 79.0 ns
     - 105.7 ns
   * - schmitt_delay: thresholds, share of vdd
     - 14.984%, 60.002%
     - 0.008%, 0.020%
     - 14.969%, 59.960%
     - 14.996%, 60.040%
   * - schmitt_delay: fast restart tap, share of vdd
     - 14.279%
     - 0.018%
     - 14.248%
     - 14.315%
   * - schmitt_delay: restart offset, share of Tref (row restart_offset)
     - 0.129%
     - 0.071%
     - 0.004%
     - 0.258%
   * - schmitt_delay: charge into vint at the vL and vH trips
     - -4.23, +5.70 fC
     - 0.03, 0.03 fC
     - -4.27, +5.66 fC
     - -4.17, +5.76 fC
   * - integ_ramp: rising slope
     - 0.297 V/us
     - 0.008 V/us
     - 0.283 V/us
     - 0.309 V/us
   * - integ_ramp: rising against falling slope
     - 1.004
     - 0.029
     - 0.934
     - 1.064
   * - integ_ramp: ramp at the release against its fitted line, with the step of C7
     - 2.24 mV
     - 0.06 mV
     - 2.12 mV
     - 2.35 mV
   * - bridge_step: fine step up at 1.13 V, 29 of 30 samples
     - 0.075%
     - 0.002%
     - 0.068%
     - 0.080%
   * - bridge_step: fine step down at 2.31 V
     - 0.126%
     - 0.002%
     - 0.121%
     - 0.130%
   * - bridge_step: coarse step up at 1.13 V, down at 2.31 V
     - 1.23%, 2.13%
     - 0.04%, 0.03%
     - 1.14%, 2.05%
     - 1.33%, 2.20%
   * - bridge_step: trim gain at 1.13 and 2.31 V
     - 43.5, 70.5 %/V
     - 1.3, 1.1 %/V
     - 40.4, 67.8 %/V
     - 46.7, 72.7 %/V
   * - calib_fast: calibrated period error, 16 samples
     - 0.228%
     - 0.086%
     - 0.098%
     - 0.415%
   * - calib_fast: reference periods to lock
     - 17.4
     - 3.2
     - 10.1
     - 21.6
   * - calib_fast: slope deviation, share of the swing
     - 0.0074%
     - 0.0048%
     - 0.0022%
     - 0.0133%
   * - calib_fast: hold at lock
     - 1.747 V
     - 0.032 V
     - 1.682 V
     - 1.797 V
   * - calib_fast: supply current
     - 45.3 uA
     - 1.8 uA
     - 40.5 uA
     - 48.5 uA
   * - calib_fast: hist_inl_lsb
     - 0.180
     - 0.023
     - 0.142
     - 0.238
   * - calib_fast: worst of 16 positions
     - 0.194 LSB
     - 0.026 LSB
     - 0.156 LSB
     - 0.266 LSB

Over the 16 calib_fast samples the worst-position INL stays within 0.27 LSB and the calibrated period error within 0.42%.

Sequencer
---------

tw_seq is synthesised, placed and routed by the kit's stock OpenROAD flow (``make flow``, driven by ``flow/config.mk``, with its output in build/flow). The flow repairs the slow and the fast Liberty corner of the kit's standard cells together (CORNERS = slow fast, with a hold margin of 0.1 ns). ``flow/corner_timing.tcl`` then times the routed database with its extracted parasitics at one corner at a time, with the 5% derate of ``flow/constraint.sdc``, and writes the delays that the routed testbench uses. The clock is constrained at 3.2 MHz, the faster of the two ranges. The inputs dec, cmp and range enter two-flop synchronisers and rst_n drives the asynchronous resets, so each is held to a 5 ns wire to its first flop, and hold is not timed on them. The routing violations, the hold slacks and the two tests of the routed netlist are from the bench flow in the CI run. The setup slacks, the cells and the die are from the CI run on 7aadc2c, whose RTL and flow configuration of tw_seq are those of 12da326.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - routing violations after detailed routing, with antenna violations
     - 0
   * - worst setup slack, slow (1.08 V, 125 C) / fast (1.32 V, -40 C) Liberty
     - +3.317 / +4.279 ns
   * - worst hold slack, slow / fast Liberty
     - +0.318 / +0.102 ns
   * - cells (flip-flops), standard-cell area, utilisation
     - 315 (51), 5011 um2, 38.4%
   * - die
     - 150.7 x 150.7 um
   * - sequencer testbench on the routed netlist, with the delays of the slow and of the fast corner
     - 0 failed checks
   * - reset test on the routed netlist, zero delay
     - 0 unknown outputs

The routed netlist runs in Icarus with the kit's cell models. The sequencer testbench needs the routed delays, because at zero delay its shifter models miss the value that the netlist sets at time 0. The reset test samples 1 ns after reset, before the slow corner's reset reaches every flop (1.36 ns), so it runs at zero delay, where an unknown output is still caught. The stock flow's own KLayout DRC finds 15 density errors on the routed GDS, because the flow adds no metal fill. They are not routing violations and are not counted.

Schematics
----------

Every leaf cell is an xschem schematic with wires for every local connection, signal flow from left to right, PMOS at the top and NMOS at the bottom, ports at the edges and labels only for supplies, bias lines and controls that cross the sheet. Each cell has a symbol (xschem/CELL.sym) with its ports in the order of its subcircuit. The netlists of the redrawn sheets were compared with those of the earlier sheets device by device (the sorted device lines, with nodes and every parameter, and the subcircuit line), and all seven are identical: tw_isrc (75 devices), tw_integ (42), tw_bridge (37), tw_schmitt (116), tw_follower (13), tw_lsup (10) and tw_lsdn (4). The files differ only in their path comment and in a noconn comment on the unused hrstb port of tw_bridge.

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, after which the named row must fail. The circuit faults are planted in the schematic and in the layout alike, because every whole-circuit bench simulates the extracted cells. The string faults and the fine Cs fault are aimed at short benches on the part that they break, so that each reruns seconds to minutes of simulation at each corner rather than the model. The results are from the CI run, in which all five were caught, and floating_unit_well from the CI run of ``signoff/tw_core.toml``.

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - row
     - result
   * - no_guard_cycle
     - the sequencer drops the guard cycle after the capture
     - sequencer_bench
     - caught: 1434 failed checks
   * - miller_tenth
     - tw_follower's Miller capacitors C1 and C3 drawn with the 3 um plate of the zero capacitors, a tenth and a seventh of their area
     - follower_stability
     - caught: 29 of 30 levels and loads under 60 deg, down to 0 deg at tt, 0.2 pF
   * - long_string_unit
     - the bottom unit of tw_schmitt's restart string at 60 um in place of 30 um
     - restart_offset (schmitt_delay)
     - caught at every corner: 2.52% to 2.55%
   * - string_unit_divider_length
     - the same unit at the threshold divider's 150 um
     - restart_offset (schmitt_delay)
     - caught at every corner: 9.01% to 9.05%
   * - fine_cs_without_wiring
     - the fine Cs sized for 0.5% from its own plate alone (4.1 um), without the wiring on cs
     - fine_step (hold_step)
     - caught at every corner: 0.501% to 0.614%, narrowly at ff_hot
   * - floating_unit_well (``signoff/tw_core.toml``)
     - the PMOS unit row's tie strap left off vdd
     - lvs
     - caught

Layout
------

tw_core is drawn by ``layout/tw_core.tcl`` in Magic with the kit's device generators and measures 253 x 271 um (68,364 um2 by the LVS extraction). The I and 2I unit devices form two common-centroid rows with a dummy at each end: the NMOS sink units (reference pair and output units centred on the same slot) and the PMOS source units (output units and the reference with its range leg centred on the same slot, the reference's own three units alone 0.17 slot off, which three units cannot avoid). Each cascode sits over its own unit. The integrator (6 pF), the hold (10 pF) and the fine and coarse Cs are MIM plates of at most 28.2 um, because the kit's generator and its DRC deck stop at 30 um and 5625 um2. vint and vh run on the lowest track of their channels with a grounded track beside them, and meet the logic lines only at their switches. The extraction gives 2885 fF of wiring in all, 95 fF on vint, 206 fF on vh, 20 fF on cs and 12 fF on csc.

.. image:: tw_core_layout.png

The layout of tw_core, generated by ``doc/layout_plot.py`` from the GDS that ``make layout`` writes.

tw_lsup is drawn by ``layout/tw_lsup.tcl`` and measures 23.9 x 18.0 um (430 um2 by the LVS extraction). Its five NMOS form one row with a tie strap to vss, and its five PMOS form a second row over a shared routing channel, each PMOS above its NMOS. MP1, the PMOS of the input inverter, sits in an n-well of its own tied to vddd, 2.0 um from the vdd well of the other four. The pull-down pair MN2 and MN3 and the cross-coupled loads MP2 and MP3 are each drawn as two equal devices side by side in the same orientation, and each pull-down's drain runs in line with the drain of its load. The extraction gives 42 fF of wiring in all. Every tw_lsup in the macro is an instance of this one cell, so the shifters of restart and precharge are drawn alike.

tw_lsdn is drawn by ``layout/tw_lsdn.tcl`` and measures 7.7 x 14.3 um (110 um2). Both inverters run on vddd, so its two PMOS share one n-well tied to vddd. vdd reaches no device in the cell and its port is a metal3 track across the channel. The extraction gives 15 fF of wiring.

Both cells have zero DRC errors in the kit's deck and match their schematics in LVS, and ``signoff run signoff/tw_lsup.toml`` and ``signoff run signoff/tw_lsdn.toml`` end SIGNOFF PASS. The delays below are from those runs, on the extracted layout of each cell alone. tw_lsup is driven from a vddd source through 1 kohm with 2 ns edges, with 30 fF on each output, and its delays are taken from in at half of vddd to the output at half of vdd. tw_lsdn is driven from a vdd source through 1 kohm with 3 ns edges, with 10 fF on its output. Its delays are taken from in at half of vddd, near the trip point of its vddd input inverter, to out at half of vddd, because a rising input at half of vdd has already switched the shifter. The limit of each row is 100 ns.

.. list-table::
   :header-rows: 1

   * - delay (extracted)
     - tt
     - ss_cold
     - ff_hot
   * - tw_lsup, in rising to out rising
     - 1.10 ns
     - 1.47 ns
     - 0.87 ns
   * - tw_lsup, in falling to out falling
     - 3.55 ns
     - 5.14 ns
     - 3.22 ns
   * - tw_lsup, in falling to outb rising
     - 1.95 ns
     - 3.49 ns
     - 1.43 ns
   * - tw_lsup, in rising to outb falling
     - 2.66 ns
     - 3.07 ns
     - 2.62 ns
   * - tw_lsdn, rising
     - 1.40 ns
     - 2.17 ns
     - 1.11 ns
   * - tw_lsdn, falling
     - 1.85 ns
     - 3.69 ns
     - 1.27 ns

The block bench shifter_delay of ``signoff/ribtriwave.toml`` takes both shifters together, with the input of tw_lsdn at half of vdd. At tt it gives the figures below on the extracted cells and on the schematics (``signoff sim signoff/ribtriwave.toml shifter_delay --corner tt``, with and without ``--schematic``). The wiring adds 0.2 to 1.4 ns to each edge.

.. list-table::
   :header-rows: 1

   * - figure (shifter_delay, tt)
     - extracted
     - schematic
   * - lsup_rise_ns
     - 1.10 ns
     - 0.89 ns
   * - lsup_fall_ns
     - 3.55 ns
     - 2.13 ns
   * - lsup_outb_rise_ns
     - 1.95 ns
     - 1.36 ns
   * - lsup_outb_fall_ns
     - 2.66 ns
     - 1.65 ns
   * - lsdn_rise_ns
     - 0.44 ns
     - -0.01 ns
   * - lsdn_fall_ns
     - 2.79 ns
     - 1.99 ns

.. image:: tw_lsup_layout.png

.. image:: tw_lsdn_layout.png

The layouts of tw_lsup and tw_lsdn, generated by ``doc/layout_plot.py`` from the GDS that ``make layout`` writes.

tw_schmitt is drawn by ``layout/tw_schmitt.tcl`` and measures 184 x 174 um (31,982 um2 by the LVS extraction). The divider is one row of its 41 rppd units (0.5 x 150 um) with a dummy at each end, on a 1.62 um pitch with shared guard rings. R1, R2 and R3 (24, 9 and 8 units) follow the sequence AABAC four times, the centre unit of R2 and then the mirror image, so every group is symmetric about the centre of the row and a linear gradient of sheet resistance leaves both thresholds unchanged to first order. The restart string is a second row of its 49 units (1 x 30 um) with a dummy at each end. The 32 series units alternate two to one with the units of the half, quarter and bottom groups, and each group is again symmetric about the centre unit of the five units to vss, so both tap ratios hold to first order. The input pair XM5 and XM6 stands side by side in the same orientation between two dummies of its own size, with one tail device on either side, and the load mirror XM7 and XM8 stands the same way under it. Every dummy has all its terminals on its rail, and LVS drops it as shorted. vint reaches only the gate of XM6, on the top track of its channel over a vss shield, and crosses no output or restart line. The restart switch, the tap select and the string connect in a channel of their own above the comparator.

``signoff run signoff/tw_schmitt.toml`` ends SIGNOFF PASS: no error in the kit's DRC deck, an LVS match of 116 devices and 13 ports, the extraction, and the row below at the three corners on the extracted netlist. The extraction gives 1670 fF of wiring in all, 3.3 fF on vint (1.8 fF to vdd, 0.7 fF each to tail and stage1, none to cmpo, cmpob, drive or the restart lines) and 12.4 fF on vp (0.16 fF of it to cmpo, cmpob and drive). stage1, the first stage's output, carries 10.4 fF, and each femtofarad there adds about 1.5 ns at vL, so the delay at vL is 12 ns longer than on the schematic.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - delay_vl: comparator delay at vL, vint falling at 0.3 V/us onto 6 pF (schmitt_vl_delay), extracted tw_schmitt
     - 92.7 ns
     - 90.8 ns
     - 94.9 ns
     - 40 to 120 ns
   * - the same on the schematic
     - 80.0 ns
     - 78.1 ns
     - 82.5 ns
     -

The block figures of schmitt_delay with the extracted tw_schmitt (``signoff sim signoff/ribtriwave.toml schmitt_delay --corner CORNER``), and on the schematic at tt for comparison:

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt
     - ss_cold
     - ff_hot
   * - comparator delay at vL, 0.30 V/us
     - 80.0 ns
     - 92.6 ns
     - 90.7 ns
     - 94.9 ns
   * - thresholds, share of vdd
     - 14.980%, 60.009%
     - 14.985%, 60.004%
     - 14.980%, 60.008%
     - 14.989%, 60.000%
   * - restart taps, share of vdd
     - 14.279%, 14.928%
     - 14.279%, 14.928%
     - 14.278%, 14.928%
     - 14.279%, 14.928%
   * - charge into vint over 0.4 us at the vL and vH trips
     - -5.2, +7.4 fC
     - -4.2, +5.7 fC
     - -4.2, +5.6 fC
     - -4.3, +5.8 fC

The thresholds move by 0.006% of vdd or less between the schematic and the extracted cell, and the taps not at all, because the divider and the string are drawn from the same units and the extraction adds no wire resistance. The kick is smaller on the extracted cell because its devices are simulated in the kit's layout mode (pre_layout=0), which drops part of the gate overlap. The same extracted netlist with pre_layout=1 gives -6.4 and +9.1 fC at tt, so the wiring adds about 1.2 and 1.7 fC.

.. image:: tw_schmitt_layout.png

The layout of tw_schmitt, generated by ``doc/layout_plot.py`` from the GDS that ``make layout`` writes.

tw_follower is drawn by ``layout/tw_follower.tcl`` and measures 267 x 86 um (22,826 um2 by the LVS extraction). The transistors form four rows over routing channels, NMOS below and PMOS above, with the bias at the left, the input stage in the middle and the class-AB control and the output at the right. The input pair XM17 and XM18 (two fingers each) stands side by side in the same orientation between two dummies of its own size in the tail well, with the tail source XM16 above it. The folding sinks XM19 and XM20 (three fingers each) stand the same way between dummies under the pair, each with its NMOS cascode over it. The PMOS loads XM23 and XM24 stand between dummies, and each of their cascodes XM25 and XM26 sits under its load in an n-well of its own tied to its source, with a dummy in a well of its own at each end. XM2 and XM3 of the PTAT bias stand side by side, XM3 in its own well on its source. Every fingered device has its sources on the outer strips, as the kit's model assumes, and every dummy has all its terminals on its well or rail, so LVS drops it as shorted. The rppd resistors are series units of 0.5 um width on shared guard rings tied to vss: R1 four units of 60 um, R2 two of 57.5 um, R3 and R4 seven of 55 um each in a column at the left, and R5 and R6 (four units of 32.5 um and six of 30 um) beside the Miller capacitors.

inp reaches only the gate of XM18, through a stub on the lowest track of the channel above the pair, where the other tracks carry bias nets. C3 and C4 sit between the class-AB control and the output devices, because every femtofarad on gb costs about a quarter of a degree of phase margin at 2 pF. The output devices stand one over the other with their drain strips in line, and out joins them through one metal2 line for each strip. Their source straps are 0.6 um wide and run, with two vias at each level, into 1 um wide metal4 spines of vdd and vss beside them. When the 2 pF connects, the output sources up to about 0.29 mA and sinks up to about 0.39 mA at tt, estimated from the slopes of out and of the sampling node on their 2 pF each in a rerun of follower_settle on the extracted cell.

``signoff run signoff/tw_follower.toml`` ends SIGNOFF PASS: no error in the kit's DRC deck, an LVS match of 40 devices and 6 ports, the extraction, and the row below at the three corners on the extracted netlist. The extraction gives 704 fF of wiring in all.

.. list-table::
   :header-rows: 1

   * - net (extracted tw_follower)
     - wiring
     - largest parts
   * - inp
     - 3.5 fF
     - 2.8 fF to tail, 0.5 fF to foldr, none to out, ga, gb, za or zb
   * - out
     - 24.5 fF
     - 12.1 fF to vss, 5.1 fF to ga, 2.8 fF to vdd, 1.5 fF to gb
   * - ga
     - 33.5 fF
     - 7.2 fF to vdd, 7.0 fF to vss, 6.0 fF to gb, 5.1 fF to out
   * - gb
     - 21.4 fF
     - 10.7 fF to vss, 6.0 fF to ga, 1.5 fF to out, 1.3 fF to vfn

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - phase_margin: follower loop at 2 pF, least of five levels from 15% to 60% of vdd (follower_pm), extracted tw_follower
     - 67.9 deg
     - 68.7 deg
     - 66.2 deg
     - 60 deg
   * - the same on the schematic
     - 69.8 deg
     - 70.6 deg
     - 67.4 deg
     -

The block figures of follower_loop and follower_settle with the extracted tw_follower (``signoff sim signoff/ribtriwave.toml BENCH --corner CORNER``), and on the schematic at tt for comparison. Phase margins are the least of the five levels. Both loop benches keep the sparse solver, because with KLU the operating point of the broken loop ends at the rail (design notes, Layout of tw_follower).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, schematic
     - tt
     - ss_cold
     - ff_hot
   * - phase margin at 2 pF
     - 69.8 deg
     - 67.9 deg
     - 68.7 deg
     - 66.2 deg
   * - phase margin at 0.2 pF
     - 98.1 deg
     - 87.7 deg
     - 83.2 deg
     - 100.0 deg
   * - gain margin at 0.2 pF, least of five levels
     - 10.4 dB
     - 9.2 dB
     - 9.1 dB
     - 9.3 dB
   * - lag behind the fast ramp
     - 6.51 ns
     - 6.65 ns
     - 7.75 ns
     - 5.83 ns
   * - settling to 0.2 mV after the 2 pF connects, near vL and near vH
     - 142, 140 ns
     - 160, 156 ns
     - 140, 137 ns
     - 161, 153 ns
   * - kick into vint, near vL and near vH
     - 0.63, 1.41 mV
     - 0.38, 1.23 mV
     - 0.30, 0.93 mV
     - 0.54, 1.64 mV
   * - idd from 15% to 60% of vdd
     - 24.9 to 29.6 uA
     - 24.8 to 29.5 uA
     - 18.3 to 22.3 uA
     - 34.1 to 39.1 uA

The extracted cell has 1.2 to 1.9 deg less phase margin at 2 pF than the schematic, and at tt 10 deg less phase margin and 1.2 dB less gain margin at 0.2 pF, 0.14 ns more lag and 16 to 18 ns more settling. The gain margins were read from the same decks, rerun in ngspice in their run folders with one more measure, the loop gain where its phase crosses -180 deg. The smaller kick into vint on the extracted cell comes from the kit's layout mode (pre_layout=0), which drops part of the gate overlap, as for tw_schmitt.

.. image:: tw_follower_layout.png

The layout of tw_follower, generated by ``doc/layout_plot.py`` from the GDS that ``make layout`` writes.

CPU time
--------

One calib_fast run at tt on the extracted core simulates about 285 us (reset to lock and 14.5 periods after) in 34,354 accepted time points and 140,178 Newton iterations. Alone on this machine it took 220 s of CPU at tt, and 620 s at ss_cold (50,281 points, 209,296 iterations). Each Newton iteration costs about twice as long at ss_cold as at tt (2.9 against 1.6 ms). The whole-circuit runs are the bulk of CI: calib_fast at three corners and four mismatch samples, calib_slow at tt and the agreement bench at three corners.

A clean-clone run of ``.ci/run`` on commit 0a55c48, whose circuit, benches and time-outs are those of the CI run on 12da326, took 56.9 min on 8 cores with nothing else running and 249.1 CPU-minutes (``/usr/bin/time`` around ``.ci/run``), which is over the project's budget of 150 CPU-minutes. A second such run, on commit bb130a0 with the time-outs below, took 71.0 min and 305.9 CPU-minutes with the same figures, so the machine's speed varied by a fifth between the two. The spec check of ribtriwave took 1843 s, its fault check 613 s and the spec check of ribtriwave_slow_hot 808 s, and the slowest runs were calib_fast at ss_cold (19.6 min), the agreement bench at ss_cold (16.9 min) and calib_slow at tt (14.2 min). The same benches took about half that CPU time in the CI run on 7aadc2c (116.6 CPU-minutes, the model's block runs 154 s at tt against 319 s now), on a machine that was faster. The gate line vncf is not the cause: calib_fast at tt took 37,244 accepted time points and 1085 s on commit 1728b73, before it, and 37,243 points and 1101 s on the current commit, side by side on the same machine (``signoff sim``). Each bench's time-out is at least twice its slowest run on 8 cores, taken from the CI runs on 12da326, which ran beside up to seven other whole-circuit runs, and on bb130a0, and that run stands beside the time-out in the configuration. The model bench runs two block runs at a time, so a machine of two cores is not oversubscribed. The fault check reruns only short benches: schmitt_delay for the two string faults (seconds a corner), hold_step for the fine Cs fault (about 2 min a corner, the corners one after another), follower_loop for miller_tenth and the sequencer testbench for no_guard_cycle.

Plots
-----

.. image:: calib_fast_tt.png

The hold voltage from reset release to lock, and the output over the first whole period after lock, from calib_fast at tt in the CI run on 12da326, with every analog cell extracted.

.. image:: period_error.png

The calibrated period error of each of the 13 periods after lock: calib_fast at each corner (CI run on 12da326) and at the two trim extremes (make crossings on 3c616a9, whose netlists and layouts are those of 12da326), calib_slow at tt in the CI run, both with every analog cell extracted, and the model's 100 us range at each corner in the CI run.

.. image:: histogram.png

DNL and INL of the output record in the 10 us range at each corner, the extracted core (calib_fast's circuit in the agreement bench) beside the model without its noise estimate, from the agreement bench in the CI run on 12da326.

The plots are generated by ``doc/plots.py`` from the CI run's folder and the two crossing runs, and were drawn again from the CI run on 12da326 and the crossing runs of make crossings on 3c616a9.
