ribtriwave datasheet
====================

ribtriwave generates a triangle wave between 15% and 60% of its supply for the histogram self-test of a 10-bit SAR ADC. Its period, 10 us or 100 us, is calibrated against a reference clock of 32 cycles for each period. After lock the hold is frozen and the triangle runs free. The macro works from 3.0 to 3.6 V and from -40 to 125 C on IHP SG13G2.

The core (tw_isrc, tw_integ and tw_bridge), the comparator tw_schmitt and the level shifters tw_lsup and tw_lsdn are drawn, and every whole-circuit run simulates their extracted netlists. The follower tw_follower is simulated from its schematic netlist (xschem), because its class-AB redesign is not drawn yet. The model takes its parameters from block runs of the same netlists at the same corner. Each table names the run that made it and whether its figures come from the model, the schematic or the extracted layout. Tables that name the CI run on commit ac4f76f describe the earlier circuit (class-A follower, 4.1 um fine Cs, 4.0 um C7, only tw_core drawn); the section Present circuit gives the figures of the circuit as it is now.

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

The hold locks between 1.2 and 2.4 V over the crossings of the supply, temperature, process, passive and bias ranges (1.257 V at the shortest untrimmed period, 2.349 V at the longest, calib_fast on the extracted core of the earlier circuit). Each fine share moves the period by at most 0.5% wherever the hold locks: with its 2.5 um plate and the 19.6 fF of wiring on its node, the fine Cs gives 0.373% at tt and 0.403% at ss_cold at the lock level (model bench, from the hold steps of the extracted core). Near lock the hold dithers by one fine step, and the frozen hold can sit anywhere within that step, so a calibrated period error carries up to one whole fine step.

Present circuit
---------------

The figures below are from single-bench runs (``signoff sim signoff/ribtriwave.toml BENCH --corner C``) on commit 352fee2 and later, with every cell but the follower extracted, and the crossing from ``sweeps/crossings.toml``. They were taken with other runs on the machine.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - ff_3v0_hot_wcs_0u9
   * - calibrated period error, 10 us range (calib_fast)
     - 0.325% to 0.327%
     - 0.339% to 0.356%
     - 0.104% to 0.106%
     - 0.522% to 0.524%
   * - reference periods to lock (calib_fast)
     - 16.5
     - 29.3
     - 17.8
     - 39.5
   * - hold at lock (calib_fast)
     - 1.740 V
     - 1.755 V
     - 1.756 V
     - 1.874 V
   * - histogram INL as recorded / at the worst of 16 positions (calib_fast)
     - 0.147 / 0.154 LSB
     - 0.124 / 0.204 LSB
     - 0.160 / 0.196 LSB
     - 0.208 / 0.223 LSB
   * - swing at the follower output (calib_fast)
     - 46.38%
     - 46.36%
     - 46.44%
     - 46.54%
   * - supply current after lock (calib_fast)
     - 45.3 uA
     - 37.3 uA
     - 56.1 uA
     - 44.5 uA
   * - follower lag behind the fast ramp (follower_loop, schematic)
     - 6.5 ns
     - 7.6 ns
     - 5.7 ns
     - 8.3 ns
   * - follower back within 0.2 mV after 2 pF connects, output near vL / near vH (follower_settle, schematic)
     - 142 / 140 ns
     - 113 / 115 ns
     - 142 / 133 ns
     - 187 / 166 ns
   * - follower phase margin at 2 pF, worst of five input levels (follower_loop, schematic)
     - 69.8 deg
     - 70.6 deg
     - 67.4 deg
     - 66.0 deg

The model at tt gives 0.356% to 0.442% in the 10 us range and 0.143% to 0.215% in the 100 us range, a histogram INL of 0.136 LSB (0.157 LSB at the worst position) and a fine step of 0.373%. calib_slow at tt gives 0.161% to 0.162%, and startup at ss_cold 27.5 us.

Follower
~~~~~~~~

tw_follower is a two-stage Miller amplifier with a PMOS input pair in unity gain. The pair drives a folded cascode, and a floating class-AB control sets the quiescent current of the push-pull output from two translinear loops. Its bias comes from nb through two Widlar stages, so its currents rise with temperature and hold the unity-gain frequency, and with it the lag behind the ramp, within 5.7 to 8.3 ns over the corners and crossings run. It draws 24.9 to 29.6 uA at tt over the input range. The vertex correction C7 (a 2.1 um plate, about 7 fF, from the steering control to vint) cancels most of that lag at each turn in the 10 us range.

The converter's sampling capacitor must be given at least 250 ns of acquisition time after it connects to the output: within that time the output is back within 0.2 mV of its track from either end of the range at every corner run (187 ns at the worst). A converter with a shorter acquisition time books its previous sample as nonlinearity.

The block benches that hold no follower ran at every crossing of ``make crossings`` on the present circuit (tw_core and tw_schmitt extracted), each run exiting 0: delay at vL 81.2 to 107.1 ns (schmitt_delay), thresholds 14.98% to 14.99% and 60.00% to 60.01% of vdd, fast tap 14.28%, fine steps under 0.23% and coarse steps 0.96% to 2.63% of the period on the schematic of tw_bridge (bridge_step), a hold droop of at most 0.77 mV over 1.3 ms, and shifter delays of at most 4.2 ns. The runs of follower_settle, follower_loop, fixed_hold, vertex, model and calib_fast at the crossings are not made yet on the present circuit, apart from ff_3v0_hot_wcs_0u9 in the table above.

``make mismatch-blocks`` with 30 samples at tt on the present circuit gives a delay at vL of 91.2 ns mean with a sigma of 7.2 ns (79.0 to 105.7 ns, extracted tw_schmitt), restart taps within 14.248% to 14.315% of vdd, and slopes of 0.282 to 0.309 V/us on the schematic ramp. bridge_step did not converge in 4 of its 30 samples (samples 9, 20, 23 and 27, time step too small at cmpo or in the transient operating point), against 1 of 30 with the sparse solver before. ``make mismatch-calib`` is not run on the present circuit.

Characteristics
---------------

The rows of the specification at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, passives wcs) and ff_hot (ff, 3.6 V, 125 C, passives bcs), with four mismatch samples at tt. The transistor rows are from the CI run of ``.ci/run`` on a clean clone of commit ac4f76f (``signoff run signoff/ribtriwave.toml``). Later commits change only the documents and the time-outs. It is called the CI run below. The model rows and model_agreement come from the benches model and agreement in the same run. A period error is given over the 13 periods after lock.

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
     - 0.330%
     - 0.306%
     - 0.512%
     - 2%
     - extracted tw_core
     - calib_fast
   * - period_fast_mismatch: the same, 4 mismatch samples
     - 0.125% to 0.382%
     - 
     - 
     - 2%
     - extracted tw_core
     - calib_fast
   * - period_slow: calibrated period error, 100 us range
     - 0.517%
     - 
     - 
     - 2%
     - extracted tw_core
     - calib_slow
   * - period_slow_model: calibrated period error, 100 us range
     - 0.523% to 0.596%
     - 0.622% to 0.699%
     - 0.357% to 0.437%
     - 2% (stretch 0.7%)
     - model
     - model
   * - calibrated period error, 10 us range, outside the rows
     - 0.038% to 0.125%
     - 0.466% to 0.557%
     - 0.340% to 0.424%
     - 
     - model
     - model
   * - lock_time: reference periods from reset release to lock, 10 us range
     - 15.2
     - 26.7
     - 13.9
     - 128
     - extracted tw_core
     - calib_fast
   * - lock_time_mismatch: the same, 4 mismatch samples
     - 12.6 to 16.5
     - 
     - 
     - 128
     - extracted tw_core
     - calib_fast
   * - lock_error: error of the first period after lock, 10 us range
     - 0.329%
     - 0.305%
     - 0.511%
     - 2%
     - extracted tw_core
     - calib_fast
   * - slope: deviation from the best-fit line, central 90%, share of the swing
     - 0.0145%
     - 0.0148%
     - 0.0157%
     - 0.05%
     - extracted tw_core
     - calib_fast
   * - swing: swing at out, share of vdd
     - 45.80%
     - 45.81%
     - 45.81%
     - 43% to 49%
     - extracted tw_core
     - calib_fast
   * - inl: histogram INL, worse range (10 us)
     - 0.229 LSB
     - 0.126 LSB
     - 0.198 LSB
     - 0.5 LSB (stretch 0.25)
     - model
     - model
   * - histogram INL, 100 us range
     - 0.044 LSB
     - 0.052 LSB
     - 0.061 LSB
     - 0.5 LSB
     - model
     - model
   * - supply_current: vdd, vddd and bias after lock, 10 us range
     - 38.5 uA
     - 37.1 uA
     - 40.0 uA
     - 60 uA at tt
     - extracted tw_core
     - calib_fast
   * - follower_stability: phase margin, 2 pF / 0.2 pF
     - 77.8 / 106 deg
     - 82.7 / 116 deg
     - 71.8 / 96.9 deg
     - 60 deg
     - schematic
     - follower_loop
   * - startup: supply at 90% to the fourth comparator transition
     - 23.4 us
     - 26.6 us
     - 21.3 us
     - 60 us
     - extracted tw_core
     - startup
   * - model_agreement: model against transistors, mean calibrated period, 10 us range
     - 0.229%
     - 0.225%
     - 0.147%
     - 1%
     - model and extracted tw_core
     - agreement
   * - sequencer_bench, sequencer_reset: failed checks, unknown outputs
     - 0, 0
     - 
     - 
     - 0, 0
     - RTL in Icarus
     - seq
   * - flow_violations: routing violations
     - 0
     - 
     - 
     - 0
     - routed tw_seq
     - flow
   * - flow_slack_slow, flow_slack_fast: worst slack, 5% derate
     - +0.318 ns (slow Liberty), +0.102 ns (fast Liberty)
     - 
     - 
     - 0 ns
     - routed tw_seq
     - flow
   * - hold voltage at lock, 10 us range
     - 1.729 V
     - 1.746 V
     - 1.749 V
     - 
     - extracted tw_core
     - calib_fast
   * - histogram INL and DNL of the transistor record, 10 us range (hist_inl_lsb, hist_dnl_lsb)
     - 0.224, 0.211 LSB
     - 0.129, 0.046 LSB
     - 0.160, 0.148 LSB
     - 
     - extracted tw_core
     - calib_fast
   * - histogram INL of the transistor record, 100 us range
     - 0.049 LSB
     - 
     - 
     - 
     - extracted tw_core
     - calib_slow
   * - untrimmed period, hold at half the supply
     - 1.058 Tref
     - 1.207 Tref
     - 0.964 Tref
     - 0.75 to 1.5 Tref
     - extracted tw_core
     - startup
   * - change of the net integrator current over vint 0.42 to 1.83 V (tw_core alone)
     - 0.042%
     - 0.035%
     - 0.071%
     - 0.3%
     - extracted tw_core
     - core_slope (``signoff/tw_core.toml``)

Model
-----

The model (``ribtriwave/model.py``) builds the triangle edge by edge. Each slope follows its own time curve t(v), measured on the ramp, plus the time that the charge drawn by the comparator's input takes from the net current, both scaled by the trim current at the hold voltage, until one comparator delay after its threshold. At each turn vint then takes the integrator's step and residual (the steering transition and the step that C7 couples in), and the comparator's kickback charge over the vint capacitance as it flows after the trip. The follower acts on the sampled vint through its dc transfer and its closed-loop response. The calibration loop runs window by window with the sequencer's rules: the hold starts at its reset level, each share moves it by the measured step of its size and direction, the coarse step is used until dec first changes sign, lock follows four changes on the fine step, and two comparator edges in one window are a false lock. After lock the hold droops at its measured rate, and each slope's duration carries a seeded random share of the current-source noise estimate. The 13 periods after lock are resampled into 65,536 samples and measured by the same histogram code (``ribtriwave.measure``) as the transistor record. The bench model prints both ranges at every corner, and the bench agreement runs the model's 10 us range beside the whole circuit.

Every parameter comes from a block run of the bench itself, at the bench's corner, through signoff's header and netlist (``benches/model/``, one ngspice thread each):

.. list-table::
   :header-rows: 1

   * - block run
     - netlist and drive
     - parameters
   * - comparator
     - tw_schmitt (schematic), vint ramped at the calibrated slope of each range through 1 kohm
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
     - tw_follower (schematic) with the 2 pF cmim load
     - dc transfer, closed-loop response from 1 kHz to 1 GHz
   * - core_noise
     - tw_core (extracted), .noise of the net current into vint in each slope state
     - relative sigma of each slope's duration (estimate)

The noise figures are estimates from .noise. The frozen hold has no operating point, so the noise run closes the hold reset, whose tap resistors then add noise that the frozen hold lacks, and the estimate is high. ngspice's devices are silent in transient, so the transistor records carry no noise at all.

The model's figures, from the bench model in the CI run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - calibrated period error, 100 us range, 13 periods
     - 0.523% to 0.596%
     - 0.622% to 0.699%
     - 0.357% to 0.437%
   * - calibrated period error, 10 us range, 13 periods
     - 0.038% to 0.125%
     - 0.466% to 0.557%
     - 0.340% to 0.424%
   * - histogram INL, 10 us range, with the noise estimate / without
     - 0.229 / 0.323 LSB
     - 0.126 / 0.111 LSB
     - 0.198 / 0.192 LSB
   * - histogram INL, 100 us range, with the noise estimate / without
     - 0.044 / 0.037 LSB
     - 0.052 / 0.035 LSB
     - 0.061 / 0.075 LSB
   * - worst INL over the record's position within a code, 10 us / 100 us
     - 0.229 / 0.074 LSB
     - 0.165 / 0.074 LSB
     - 0.417 / 0.106 LSB
   * - reference periods to lock, 10 us / 100 us
     - 16.4 / 11.3
     - 26.7 / 25.4
     - 13.8 / 15.1
   * - hold at lock, 10 us / 100 us
     - 1.733 / 1.705 V
     - 1.745 / 1.725 V
     - 1.750 / 1.721 V
   * - fine step at the lock level, share of the period, 10 us / 100 us
     - 0.566% / 0.567%
     - 0.626% / 0.620%
     - 0.511% / 0.521%
   * - period sigma from current-source noise, 10 us / 100 us (estimate)
     - 564 / 463 ppm
     - 593 / 488 ppm
     - 547 / 439 ppm
   * - hold droop over the 13 frozen periods, 10 us / 100 us
     - 0 / 0 mV
     - 0 / 0 mV
     - 0.021 / 0.210 mV
   * - CPU time of the block runs, every core busy
     - 153 s
     - 243 s
     - 146 s

The droop reads 0 at tt and ss_cold, below what the 60 us frozen run resolves. The period errors of both ranges sit within half a fine step of Tref, and where the hold lands in its dither decides the sign and size.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The bench agreement runs calib_fast's whole circuit (extracted core, from the hold reset through lock and 13 frozen periods) beside the model's 10 us range at the same corner, and prints the difference of their mean calibrated periods (period_diff_pct). The histograms compare the model without its noise estimate, because the transistor record has none. The figures are from the bench agreement in the CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - mean calibrated period error, model / extracted core
     - +0.100% / +0.328%
     - +0.530% / +0.305%
     - -0.364% / -0.511%
   * - period_diff_pct (limit 1%)
     - 0.229%
     - 0.225%
     - 0.147%
   * - reference periods to lock, model / extracted core
     - 16.4 / 15.2
     - 26.7 / 26.7
     - 13.8 / 13.9
   * - hold at lock, model / extracted core
     - 1.7328 / 1.7286 V
     - 1.7447 / 1.7455 V
     - 1.7499 / 1.7492 V
   * - histogram INL, model / extracted core (hist_inl_lsb of calib_fast)
     - 0.323 / 0.224 LSB
     - 0.111 / 0.129 LSB
     - 0.192 / 0.160 LSB
   * - histogram DNL, model / extracted core
     - 0.289 / 0.211 LSB
     - 0.040 / 0.046 LSB
     - 0.163 / 0.148 LSB
   * - worst INL over the record's position within a code, model / extracted core
     - 0.323 / 0.284 LSB
     - 0.144 / 0.213 LSB
     - 0.403 / 0.630 LSB

The model locks within 4.3 mV of the whole circuit's hold voltage at tt and within 1 mV at ss_cold and ff_hot. At tt, where the periods differ most, the two hold levels lie either side of one dither step.

The histogram INL of one record is set by the end codes beside the vertices, which are covered only partly and collect the dwell of the turn. At tt the model's peak of each period lies between 1.98850 and 1.98864 V, against 1.98855 V in the transistor record, on both sides of the start of code 617 at 1.98838 V. The model's valleys lie between 0.47680 and 0.47694 V, 0.3 to 0.4 mV below the transistor record's 0.47723 V and just below the start of code 148 at 0.47695 V. The model therefore counts code 148 as covered, and its dwell (DNL 0.29 LSB) sets the model's INL of 0.323 LSB, against 0.224 LSB on the transistors, which do not count that code. The single-record INL of model and transistors differ by at most 0.1 LSB at each corner (0.099 LSB at tt). Moved through one code in eighths of an LSB, the worst INL differs by more: 0.403 LSB on the model against 0.630 LSB on the transistors at ff_hot, where the transistors' top code then collects a DNL of 0.59 LSB from the dwell at the peak. The follower's response is not the missing term: its delay at 15%, 37.5% and 60% of vdd is 30.2, 29.9 and 29.9 ns at ff_hot. Which term the model lacks at the turn at ff_hot is not found yet. The rows hold the single-record INL of the model, as the specification sets it.

The bench agreement also compares the two INL curves code by code over the codes that both records keep (inl_curve_diff_lsb). With the comparator's measured input charge and its kick as it flows, the largest difference is 0.031 LSB at tt, 0.055 LSB at ss_cold and 0.036 LSB at ff_hot, and 0.085 LSB at ff_3v0_hot_wcs_0u9 (``signoff sim`` of the bench agreement on commit 0335e0d, outside the CI run; the model without those terms gave 0.071, 0.107, 0.067 and 0.111 LSB). The same runs give period_diff_pct of 0.043%, 0.079%, 0.117% and 0.006%, and the model locks within 2 mV of the whole circuit's hold voltage at each of them.

Blocks
------

The block figures below are from ``make blocks`` on commit e496bb5, which runs each block bench at the three corners on the schematic netlists of its cells. The hold steps are taken at 1.13 and 2.31 V, the ends of the lock range on the schematic, and the down step at 2.31 V exceeds 0.5% only at ss_cold, where the hold locks near 1.75 V. shifter_delay's rise delay of tw_lsdn (lsdn_rise_ns) reads between -0.2 and +0.5 ns, so that figure does not measure the shifter and is left out.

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

``make crossings`` runs every block bench once at the crossings of the ranges: slow transistors at 3.6 V and -40 C, fast ones at 3.0 V and 125 C, each with the passives (res, cap, hbt) at both of their corners and the bias current at 0.9 and 1.1 uA, and at the two crossings that set the trim extremes. The longest untrimmed period comes with slow transistors at 3.6 V, wcs passives and 0.9 uA at 125 C (trim_long), the shortest with fast transistors at 3.0 V, bcs passives and 1.1 uA at -40 C (trim_short), as isrc_trim and schmitt_delay at both temperatures show. The figures below are from the run on commit e496bb5, on the schematic netlists of the blocks. All 90 runs finished, and no block stops working or misses a budget of the architecture at any crossing: the comparator delay at vL stays within 40 to 120 ns, the untrimmed period within 0.75 to 1.5 Tref, the follower's phase margin above 60 deg, and the shifters' delay under 100 ns. The untrimmed period and the hold level for Tref come from fixed_hold, a free-running loop at a fixed hold voltage.

.. list-table::
   :header-rows: 1

   * - crossing
     - delay at vL (ns)
     - I, 10 us range, hold at half the supply (uA)
     - untrimmed period (Tref)
     - hold for Tref (V)
     - follower phase margin at 2 pF (deg) / unity gain (MHz)
     - tw_lsup delay, rise / fall (ns)
     - follower settling after the 2 pF connects (ns)
   * - ss, 3.6 V, -40 C, wcs, 0.9 uA
     - 81.4
     - 1.865
     - 1.172
     - 1.983
     - 81.4 / 5.98
     - 0.87 / 1.97
     - 529
   * - ss, 3.6 V, -40 C, wcs, 1.1 uA
     - 75.2
     - 2.094
     - 1.044
     - 1.856
     - 84.2 / 7.32
     - 0.87 / 1.97
     - 451
   * - ss, 3.6 V, -40 C, bcs, 0.9 uA
     - 81.3
     - 1.865
     - 0.965
     - 1.759
     - 74.2 / 6.82
     - 0.87 / 1.97
     - 461
   * - ss, 3.6 V, -40 C, bcs, 1.1 uA
     - 75.1
     - 2.094
     - 0.860
     - 1.595
     - 76.7 / 8.13
     - 0.87 / 1.97
     - 397
   * - ff, 3.0 V, 125 C, wcs, 0.9 uA
     - 85.8
     - 1.501
     - 1.217
     - 1.821
     - 76.5 / 3.70
     - 0.90 / 2.41
     - 511
   * - ff, 3.0 V, 125 C, wcs, 1.1 uA
     - 78.9
     - 1.728
     - 1.058
     - 1.608
     - 79.0 / 4.43
     - 0.90 / 2.41
     - 444
   * - ff, 3.0 V, 125 C, bcs, 0.9 uA
     - 85.7
     - 1.501
     - 1.003
     - 1.504
     - 70.8 / 4.38
     - 0.90 / 2.41
     - 514
   * - ff, 3.0 V, 125 C, bcs, 1.1 uA
     - 78.9
     - 1.728
     - 0.871
     - 1.203
     - 72.6 / 5.17
     - 0.90 / 2.41
     - 379
   * - trim_long: ss, 3.6 V, 125 C, wcs, 0.9 uA
     - 92.5
     - 1.639
     - 1.335
     - 2.305
     - 75.7 / 3.59
     - 0.91 / 2.37
     - 578
   * - trim_short: ff, 3.0 V, -40 C, bcs, 1.1 uA
     - 70.3
     - 1.853
     - 0.811
     - 1.190
     - 77.4 / 8.50
     - 0.88 / 2.02
     - 341

calib_fast at the two trim extremes, on the extracted core (``signoff sim sweeps/crossings.toml calib_fast``, commit e496bb5):

.. list-table::
   :header-rows: 1

   * - crossing
     - periods to lock
     - period error
     - slope deviation
     - hold at lock
     - hist_inl_lsb
   * - trim_long
     - 43.4
     - 0.536%
     - 0.0189%
     - 2.349 V
     - 0.370
   * - trim_short
     - 28.0
     - 0.357%
     - 0.0145%
     - 1.257 V
     - 0.456

bridge_step gives the hold steps at 1.13 and 2.31 V, the ends of the lock range on the schematic. Where the hold locks, the largest fine step is 0.26% of the period up at 1.13 V (trim_short) and 0.37% down at 2.31 V (trim_long), inside 0.5%. At 2.31 V on the cold crossings and at trim_short the down step reaches 0.49% to 0.54%, at a level where the hold does not lock there. The coarse step runs from 1.08% to 2.94% of the period, wider than the planned 1.5% to 2.5%. The droop of a frozen hold over 1.3 ms is at most 0.16 mV. The release offset of integ_ramp (vint at the release against its fitted ramp) is +10.9 to +13.1 mV at the crossings and includes the step of C7.

Mismatch
--------

``make mismatch`` runs schmitt_delay, integ_ramp and bridge_step with 30 mismatch samples at tt and calib_fast with 16, each sample with its own fixed seed. The figures are from the run on commit e496bb5, except bridge_step, which was run again on commit 25d6856 after its operating points were mended. The block benches simulate the schematic netlists, and calib_fast the extracted tw_core. One bridge_step sample of 30 (seed 1) still stops in its operating point with "timestep too small" at cmpo, and is listed as a miss. The rising slope of integ_ramp depends on how well 2I matches twice I, so the duty cycle spreads by about 3% (sigma), while the period is calibrated and each slope stays straight.

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - schmitt_delay: delay at vL, 30 samples
     - 81.3 ns
     - 6.2 ns
     - 69.1 ns
     - 91.2 ns
   * - schmitt_delay: thresholds, share of vdd
     - 14.983%, 60.003%
     - 0.010%, 0.027%
     - 14.964%, 59.941%
     - 15.000%, 60.066%
   * - schmitt_delay: fast restart tap, share of vdd
     - 14.281%
     - 0.019%
     - 14.245%
     - 14.333%
   * - schmitt_delay: charge into vint at the vL and vH trips
     - -5.23, +7.36 fC
     - 0.06, 0.04 fC
     - -5.36, +7.28 fC
     - -5.13, +7.45 fC
   * - integ_ramp: rising slope
     - 0.296 V/us
     - 0.008 V/us
     - 0.282 V/us
     - 0.309 V/us
   * - integ_ramp: rising against falling slope
     - 1.004
     - 0.029
     - 0.934
     - 1.064
   * - integ_ramp: ramp at the release against its fitted line
     - 11.92 mV
     - 0.06 mV
     - 11.80 mV
     - 12.04 mV
   * - bridge_step: fine step up at 1.13 V, 29 of 30 samples
     - 0.262%
     - 0.008%
     - 0.241%
     - 0.281%
   * - bridge_step: fine step down at 2.31 V
     - 0.447%
     - 0.007%
     - 0.430%
     - 0.461%
   * - bridge_step: coarse step up at 1.13 V, down at 2.31 V
     - 1.41%, 2.44%
     - 0.04%, 0.04%
     - 1.31%, 2.35%
     - 1.52%, 2.52%
   * - bridge_step: trim gain at 1.13 and 2.31 V
     - 43.5, 70.5 %/V
     - 1.3, 1.1 %/V
     - 40.4, 67.8 %/V
     - 46.7, 72.7 %/V
   * - calib_fast: calibrated period error, 16 samples
     - 0.289%
     - 0.119%
     - 0.042%
     - 0.487%
   * - calib_fast: reference periods to lock
     - 14.6
     - 1.5
     - 12.6
     - 17.8
   * - calib_fast: slope deviation, share of the swing
     - 0.0088%
     - 0.0050%
     - 0.0030%
     - 0.0154%
   * - calib_fast: hold at lock
     - 1.737 V
     - 0.027 V
     - 1.700 V
     - 1.778 V
   * - calib_fast: supply current
     - 38.4 uA
     - 1.0 uA
     - 36.0 uA
     - 40.8 uA
   * - calib_fast: hist_inl_lsb
     - 0.191
     - 0.105
     - 0.059
     - 0.413

Sequencer
---------

tw_seq is synthesised, placed and routed by the kit's stock OpenROAD flow (``make flow``, driven by ``flow/config.mk``, with its output in build/flow). The flow repairs the slow and the fast Liberty corner of the kit's standard cells together (CORNERS = slow fast, with a hold margin of 0.1 ns). ``flow/corner_timing.tcl`` then times the routed database with its extracted parasitics at one corner at a time, with the 5% derate of ``flow/constraint.sdc``, and writes the delays that the routed testbench uses. The clock is constrained at 3.2 MHz, the faster of the two ranges. The inputs dec, cmp and range enter two-flop synchronisers and rst_n drives the asynchronous resets, so each is held to a 5 ns wire to its first flop, and hold is not timed on them. The figures are from the bench flow in the CI run.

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

Each fault is a patch that signoff applies to a copy of the project, after which the named row must fail. The results are from the CI run.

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
     - tw_follower's Miller capacitor at a tenth of its area
     - follower_stability
     - caught at every corner: 7.3 to 27.1 deg
   * - long_string_unit
     - the bottom unit of tw_schmitt's restart string at 60 um in place of 30 um
     - period_slow_model
     - caught at every corner: 2.82% to 2.89% at tt, 2.76% to 2.84% at ss_cold, 1.96% to 2.04% at ff_hot (12 of 13 periods outside)
   * - string_unit_divider_length
     - the same unit at the threshold divider's 150 um
     - period_slow_model
     - caught at every corner: 9.45% to 9.53% at tt, 9.81% to 9.90% at ss_cold, 9.25% to 9.34% at ff_hot
   * - floating_unit_well (``signoff/tw_core.toml``)
     - the PMOS unit row's tie strap left off vdd
     - lvs
     - caught

The slip of long_string_unit raises both restart taps by about 2.2% of the supply. At ff_hot it passes the limit by 0.04% only, and in the CI run of an earlier commit, whose model took the comparator's kickback with the ramp's displacement current, it stayed inside the limit there (1.88% to 1.97%). string_unit_divider_length is the same kind of slip, six times larger, and is caught with a wide margin.

Layout
------

tw_core is drawn by ``layout/tw_core.tcl`` in Magic with the kit's device generators and measures 252 x 269 um (67,619 um2 by the LVS extraction). The I and 2I unit devices form two common-centroid rows with a dummy at each end: the NMOS sink units (reference pair and output units centred on the same slot) and the PMOS source units (output units and the reference with its range leg centred on the same slot, the reference's own three units alone 0.17 slot off, which three units cannot avoid). Each cascode sits over its own unit. The integrator (6 pF), the hold (10 pF) and the fine and coarse Cs are MIM plates of at most 28.2 um, because the kit's generator and its DRC deck stop at 30 um and 5625 um2. vint and vh run on the lowest track of their channels with a grounded track beside them, and meet the logic lines only at their switches. The extraction gives 2800 fF of wiring in all, 87 fF on vint, 203 fF on vh, 20 fF on cs and 11 fF on csc.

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

One calib_fast run at tt on the extracted core simulates about 285 us (reset to lock and 14.5 periods after) in 34,354 accepted time points and 140,178 Newton iterations. Alone on this machine it took 220 s of CPU at tt, and 620 s at ss_cold (50,281 points, 209,296 iterations). Each Newton iteration costs about twice as long at ss_cold as at tt (2.9 against 1.6 ms). In the CI run on 8 cores, with every core busy, the slowest runs were calib_fast at ss_cold (901 s, 50,281 points), the whole circuit of agreement at ss_cold (873 s), calib_slow at tt (332 s), the model at ss_cold (153 s wall, 243 s of CPU in its block runs, four at a time) and the stock flow (124 s wall). The time-outs are at least twice these: 35 minutes for calib_fast, 45 for agreement, 30 for calib_slow, 20 for model and 30 for flow. The whole ``.ci/run`` took 23 min 42 s (116.8 CPU-minutes).

Plots
-----

.. image:: calib_fast_tt.png

The hold voltage from reset release to lock, and the output over the first whole period after lock, from calib_fast at tt on the extracted core in the CI run.

.. image:: period_error.png

The calibrated period error of each of the 13 periods after lock: calib_fast at each corner and at the two trim extremes (``signoff sim sweeps/crossings.toml calib_fast``, on netlists identical to the CI run's), calib_slow at tt, both on the extracted core, and the model's 100 us range at each corner.

.. image:: histogram.png

DNL and INL of the output record in the 10 us range at each corner, the extracted core (calib_fast's circuit in the agreement bench) beside the model without its noise estimate, from the agreement bench.

The plots are generated by ``doc/plots.py`` from the CI run's folder and the two crossing runs.
