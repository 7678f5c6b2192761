Design review
=============

The plan was reviewed before design from the specification and the architecture alone. Each finding below names its failing case, its severity, the fix taken into the plan, and the test or run that covers it. A finding marked open has no run that shows the fix yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - With the comparator forced up during restart, the net current I flowed through the restart switch into the tap, so vint sat about 74 mV above vinit at release (+3% period at tt in the 10 us range).
     - serious
     - Both currents go to dumps during restart and are released together, so the tap settles only the 6 pF.
     - integ_ramp: vint at release minus vinit after an 8-cycle restart is 0.003, 0.005 and 0.001 mV at tt, ss_cold and ff_hot. calib_fast meets period_fast at every corner.
   * - 2
     - One restart tap cannot cancel the comparator delay in both ranges (0.87% residual at ss_cold in the 10 us range).
     - serious
     - One tap for each range, one 80 ns comparator delay of ramp below vL (0.72% and 0.07% of vdd), and the delay at vL held to 80 +- 40 ns.
     - schmitt_delay: delay at vL 81.5, 75.8 and 89.3 ns at tt, ss_cold and ff_hot, taps at 14.279% and 14.928% of vdd. calib_fast at every corner, calib_slow at tt.
   * - 3
     - The sequencer sampled cmp one shifter delay away from the capture of Cs, so near lock it counted a different decision from the one shared and never locked.
     - serious
     - A decision latch in the vdd domain is clocked by the same shifted precharge edge that captures Cs, and the sequencer reads dec through a synchroniser during the next restart.
     - The sequencer testbench presents dec with shifted capture timing. calib_fast locks at every corner and under mismatch.
   * - 4
     - One step size cannot meet both the lock time and the dither.
     - serious
     - Coarse Cs in parallel until dec first changes sign, then the fine Cs alone.
     - bridge_step: the coarse step is 5.4 times the fine one. lock_time and lock_time_mismatch rows. calib_fast at the untrimmed extremes trim_long and trim_short locks in 43.4 and 28.0 reference periods.
   * - 5
     - The hold step is a*vh down and a*(vdd - vh) up, so away from mid-supply the larger step sets the dither.
     - moderate
     - The fine Cs is sized for 0.5% of period at vh = 2.1 V with the largest trim gain (ss_cold), and vh locks within 1.2 to 2.1 V.
     - bridge_step and isrc_trim on the schematic: the largest fine step is 0.42%, 0.48% and 0.35% of period at tt, ss_cold and ff_hot (at vh = 2.1 V). The coarse step spans 1.3% to 2.7%, a little wider than the planned 1.5% to 2.5%. On the extracted core the model gives 0.57%, 0.63% and 0.51% at the lock level, because the fine Cs node carries 20 fF of wiring. The period rows hold with half of that step.
   * - 6
     - CI time had no margin for about 14 whole-circuit runs.
     - moderate
     - Coarse acquisition, an agreement run from a preset hold, faults on short benches, and the CPU time of each whole-circuit run reported.
     - One calib_fast run at tt takes about 4 minutes of CPU alone. The agreement bench runs from the hold reset, not from a preset: a preset put on vh by .ic fell from 1.73 to 1.46 V while the supply ramped up from 0 V and came back to only 1.51 V, and the whole circuit's operating point at full supply does not converge. Its model part runs beside the whole circuit, so it costs about one calib_fast run of wall time. The planted faults of the model aim at the model bench (about 1 to 2 minutes).
   * - 7
     - An untrimmed period under 0.67 Tref settles on Tref/2 and raises a false lock.
     - serious
     - The sequencer counts rising edges of cmp in each window and raises fail on two or more.
     - Sequencer testbench case with an untrimmed period of 0.6 Tref: fail raised, lock withheld.
   * - 8
     - A fixed 2 pF load never tests the follower's recovery when the sampling capacitor connects charged to the far end of the range.
     - moderate
     - A follower bench connects 2 pF charged to the far end and reports the settling time to 0.5 LSB.
     - follower_settle: 468, 510 and 430 ns to 0.5 LSB after a 2 pF capacitor at 0.42 V connects to an output near 1.5 V, at tt, ss_cold and ff_hot.
   * - 9
     - Hold droop in the 100 us range over 1.3 ms frozen at ff_hot.
     - moderate
     - Hold leakage at most 5 pA at ff_hot, and the model carries droop.
     - bridge_step: 0.25 mV over 1.3 ms at ff_hot (1.9 pA). The model carries the droop measured on the extracted core: 0.21 mV over the 13 frozen periods of the 100 us range at ff_hot.
   * - A
     - Restart forces the comparator up on the clock edge where precharge falls. With a fast restart shifter and a slow precharge shifter, Cs captures the forced state, so a period that is too slow reads as too fast every cycle.
     - serious
     - The sequencer keeps restart and share low for one clock cycle after precharge falls. Release to capture stays exactly 32 cycles.
     - The sequencer testbench checks the guard cycle and the 32-cycle window with unequal shifter delays, and a planted fault that drops the guard cycle must fail it.
   * - B
     - The period, lock and slope rows are required on extracted transistors, but no bench put the extracted tw_core into the calibration loop, so a layout error on vint would pass.
     - serious
     - calib_fast is to simulate the extracted tw_core netlist at every corner and fail when it is missing.
     - Closed. signoff/ribtriwave.toml lists tw_core with its layout, so calib_fast, calib_slow, startup and the mismatch rows simulate the extracted tw_core at every corner, and a missing layout or extraction fails the run.

Findings 1 to 9 come from the review of the plan. A and B come from a second review of the plan. The block figures are from ``make blocks`` on the schematic, and the row figures from ``signoff run signoff/ribtriwave.toml``.

Review of the first circuit
---------------------------

The first whole circuit was reviewed from its netlists, benches and records. Each finding names its failing case and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - A clean clone ended SIGNOFF FAIL on a slower machine of the same class: calib_fast at ss_cold had not finished after its 20-minute time-out. Two thirds of all time points lay within 10 ns after a clock edge, after lock too.
     - serious
     - The clock is an XSPICE square source, whose edges are temporary breakpoints, with no capacitor on its node, and the largest step is 50 ns. Every whole-circuit bench has a time-out of at least twice its slowest run with all eight cores busy.
     - calib_fast alone, schematic core, before and after: 318 s and 207 s of CPU at tt (74,591 and 31,908 accepted points), 561 s and 349 s at ss_cold (104,587 and 46,628 points), every figure unchanged within 0.002%. With the extracted core in CI on 8 cores (commit e496bb5), the slowest calib_fast run (ss_cold) took 690 s with every core busy, and the whole ``.ci/run`` took 12 min 43 s (12 min 24 s on commit 7168257 with nothing else running). With the model, agreement and flow benches added (commit ac4f76f), the slowest run (calib_fast at ss_cold) took 901 s with every core busy, against its time-out of 35 minutes, and the whole ``.ci/run`` took 23 min 42 s.
   * - C2
     - The comparator's input offset spread the delay at vL over 34.6 to 121.5 ns in 30 mismatch samples, outside 80 +- 40 ns.
     - moderate
     - Input pair 12u/1u (was 6u/1u) and load mirror 1.6u/6.4u (was 2.4u/1.2u).
     - ``make mismatch-blocks``, schmitt_delay with 30 samples at tt: delay at vL 81.3 ns mean, sigma 6.2 ns, 69.1 to 91.2 ns, so 62.6 to 100.1 ns at 3 sigma. The charge into vint at the trips is 3.1 and 5.3 fC (5.2 and 7.4 fC with the ramp's displacement current), on the schematic at every corner.
   * - C3
     - vh locked outside its planned range of 1.2 to 2.1 V at the crossings of the trim extremes.
     - low
     - The lock range is restated from the crossing runs as 1.2 to 2.4 V. The fine step stays under 0.5% of the period wherever vh locks.
     - ``make crossings``: trim_level and fixed_hold give 1.13 to 2.31 V on the schematic. calib_fast at trim_long and trim_short on the extracted core (commit e496bb5) locks at 2.349 and 1.257 V, in 43.4 and 28.0 reference periods, with period errors of 0.536% and 0.357%. bridge_step at 1.13 and 2.31 V: the largest fine step where vh locks is 0.26% up at 1.13 V (trim_short) and 0.37% down at 2.31 V (trim_long).
   * - C4
     - follower_settle drove the follower from 1 kohm and could not see the kick into vint when the ADC's 2 pF connects.
     - low
     - follower_settle drives the follower from a real 6 pF integrator node (tw_isrc and tw_integ) and prints the kick into vint.
     - follower_settle at tt, ss_cold and ff_hot: vint kick 2.79, 2.04 and 3.75 mV, settling to 0.5 LSB in 438, 410 and 434 ns.
   * - C5
     - The turnaround at each vertex is a stimulus error that the histogram sees, and an ideal model would not show it.
     - serious
     - The histogram measurement is product code, and calib_post prints hist_inl_lsb for the transistor record. The follower's closed-loop lag of about 26 ns rounded each vertex (0.87 LSB at tt on the extracted core), while vint stays sharp. A 25 fF capacitor from the steering control to vint puts a step on vint at each turn that cancels most of the rounding, and a NOR with fastb applies it in the 10 us range only.
     - calib_fast on the extracted core (CI, commit e496bb5): hist_inl_lsb 0.224, 0.129 and 0.160 LSB at tt, ss_cold and ff_hot, and 0.059 to 0.413 LSB over the 16 mismatch samples of ``make mismatch``. calib_slow at tt: 0.049 LSB. The model carries the turn as measured on the extracted core, and its histogram lies within 0.1 LSB of the transistor record's at every corner (agreement bench: 0.323 and 0.224 LSB at tt, 0.111 and 0.129 LSB at ss_cold, 0.192 and 0.160 LSB at ff_hot).
   * - C6
     - The leaf schematics have no wires.
     - moderate
     - Every leaf schematic is redrawn with wires, PMOS at the top and NMOS at the bottom, signal flow from left to right, labels only for supplies, bias lines and controls, and a symbol for each cell.
     - The seven netlists before and after, compared device by device (sorted device lines with nodes and parameters, and the subcircuit line), are identical.


Review of the finished specification
------------------------------------

With every row of the specification met, the design was reviewed again from its netlists, layout script, benches and CI records. The runs named below are the CI run of ``.ci/run`` on a clean clone of commit 7aadc2c, in which every analog cell is extracted, and ``make crossings`` and ``make mismatch`` on commit 4d617e9, whose netlists and layouts are those of 7aadc2c.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The stimulus's own histogram INL depended on where each vertex falls within a code: 0.630 LSB at ff_hot with the CI record moved by 10/16 LSB, and 0.62 to 1.26 LSB at 9 of 16 positions at ff, 3.0 V, 125 C, passives wcs, ibias 0.9 uA. C7 added a fixed step sized for the class-A follower's lag, whose unity-gain frequency fell from 6.5 to 3.7 MHz over temperature and bias.
     - serious
     - A class-AB follower whose lag behind the fast ramp is 5.7 to 8.3 ns over the corners and crossings (24 to 43 ns before), and C7 scaled down with it from a 4.0 um to a 2.1 um plate. The histogram is judged at 16 positions within one code.
     - Rows inl_any_position (calib_fast) and inl_any_position_model, at most 0.5 LSB at every corner: 0.189, 0.202 and 0.256 LSB on transistors and 0.224, 0.218 and 0.261 LSB on the model at tt, ss_cold and ff_hot (CI run on 7aadc2c). calib_fast at the ten crossings of make crossings: 0.135 to 0.262 LSB (1.135 LSB at ff_3v0_hot_wcs_0u9 before), and the model at most 0.481 LSB (100 us range, ff_3v0_hot_bcs_1u1). make mismatch-calib, 16 samples at tt: at most 0.266 LSB.
   * - D2
     - After the converter's sampling switch connected 2 pF charged to the far end of the range, the follower output took 448 to 628 ns to come back within 0.2 mV of its track, slew-bound by its 15 uA class-A pull-up.
     - serious
     - Class-AB output stage with a floating class-AB control, a folded-cascode PMOS input pair and a PTAT bias from nb, 29.5 uA at most at tt. The datasheet gives the least acquisition time of 250 ns.
     - Row follower_settling, at most 250 ns: 160, 140 and 161 ns at tt, ss_cold and ff_hot (CI run on 7aadc2c, extracted tw_follower), and at most 203 ns over the ten crossings. follower_stability at least 66.2 deg at 2 pF over five input levels at every corner (CI run) and at least 64.9 deg at every crossing.
   * - D3
     - The fine hold step on the drawn core was 0.566%, 0.626% and 0.511% of the period at tt, ss_cold and ff_hot, because 19.6 fF of wiring on cs sits beside the fine Cs, and a frozen hold can sit anywhere within one step.
     - moderate
     - Fine Cs plate 2.0 um, the least that the kit's Magic generator draws (4.1 um before, 2.5 um in between, which still gave 0.515% and 0.545% at two cold crossings). The datasheet states that a frozen hold sits anywhere within one fine step.
     - Rows fine_step (hold_step: the drawn core at the hold voltage whose free-running period is Tref) and fine_step_model, each at most 0.5% at every corner: 0.334%, 0.350% and 0.304%, and 0.334%, 0.360% and 0.318% at tt, ss_cold and ff_hot (CI run on 7aadc2c). hold_step at most 0.482% and the model at most 0.462% over every crossing of make crossings, trim extremes included, with lock after at most 52.4 reference periods (trim_long). Planted fault fine_cs_without_wiring puts the 4.1 um plate back in schematic and layout and fails fine_step at every corner (0.501% to 0.614%) in the CI run.
   * - D4
     - Without a reference clock neither lock nor fail is ever raised.
     - moderate
     - The datasheet states that fail needs the reference clock and gives the host's time-out of 256 reference periods. A watchdog in tw_seq is not built yet.
     - None yet: the watchdog and its testbench cases come with the next logic work.
   * - D5
     - The comparator, the follower and the level shifters were not drawn, so every analog row was met on the schematic.
     - moderate
     - tw_schmitt, tw_follower, tw_lsup and tw_lsdn are drawn, each with a configuration of kind analog and a row of its own, and listed with their layouts in the whole-circuit configuration. The kit buffer sg13g2_buf_2 of the benches is listed with the kit's layout.
     - signoff run of signoff/tw_schmitt.toml, tw_follower.toml, tw_lsup.toml and tw_lsdn.toml in the CI run: DRC 0, LVS match and the row of each cell on its extracted netlist. Every row of signoff/ribtriwave.toml met on extracted netlists in the CI run.
   * - D6
     - The model bench stopped at a corner whose bias is written with a SPICE unit.
     - low
     - Corner parameters are read with their SPICE units (measure.spice_number, with tests).
     - The model bench at every crossing of make crossings, with ibias given as "0.9u" and "1.1u".
   * - D7
     - The model's INL curve and the transistor record's differed in shape.
     - low
     - The comparator's input charge against vint in each state, the kick as it flows, the ramp run turning where the triangle turns, turn residuals against the slopes' own curves, and the comparator's delay against the slope at which vint approaches each threshold.
     - agreement prints inl_curve_diff_lsb at every corner: 0.079, 0.074 and 0.050 LSB at tt, ss_cold and ff_hot (CI run on 7aadc2c), and outside the three corners at ff, 3.0 V, 125 C, wcs, 0.9 uA (0.056 LSB) and ss, 3.6 V, -40 C, bcs, 0.9 uA (0.070 LSB), with period differences of 0.139% and 0.102% (signoff sim of agreement at those crossings on 4d617e9).


Review of the drawn cells
-------------------------

With every analog cell drawn, the design was reviewed from its netlists, layout scripts, benches and a clean-clone CI run, by rerunning the histogram measurement on its records and by whole-circuit and block runs at five corners outside CI. D1, D2, D3 and D5 were found fixed. The runs named below are the CI run of ``.ci/run`` on a clean clone of commit 7aadc2c and ``make crossings`` on commit 4d617e9, whose netlists and layouts are those of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - CI took 47 to 59 minutes and 333 to 355 CPU-minutes. Three planted faults reran the model bench at three corners each (about 1480 s apiece), and the spec check waited on the model bench (22 min at ss_cold with every core busy), so on a machine of two cores CI could not finish within its 120 minutes.
     - serious
     - The string faults fail restart_offset on schmitt_delay (the fast restart tap against vL on the extracted tw_schmitt), and the fine Cs fault fails fine_step on hold_step (the drawn core at the hold voltage whose free-running period is Tref). The model's block runs use KLU where it converges and a maximum step of tref/2000 in the comparator run, and run two at a time.
     - ``.ci/run`` on a clean clone of 7aadc2c: 22.0 min on 8 cores and 116.6 CPU-minutes (spec check 931 s, fault check 303 s), every fault caught (datasheet, Planted faults). The model bench's slowest run with every core busy took 2.2 min (ss_cold), with two block runs at a time.
   * - E2
     - The model bench stopped at hot corners with 1.1 uA on a comparator record that only repeats printed vint values.
     - moderate
     - Repeated levels are read once and only vint that turns back is refused (two tests). A comparator delay that an input offset makes negative (100 us range at vH, hot, 1.1 uA) is taken as an offset time in 1/slope plus a fixed time, and the input fit ends where cmpo leaves its rail.
     - The model bench at all ten crossings of make crossings, figures in the datasheet.
   * - E3
     - follower_settle connects the charged 2 pF at 20% and 50% of vdd, not within the last 2% of the swing before each vertex, where the step is largest.
     - low
     - Open.
     - None yet.
   * - E4
     - The frozen hold droops about 1.6 mV/ms at ss_cold, so the period drifts 0.137 %/ms after lock, and core_hold's static cmpo shows none of it.
     - serious
     - Open.
     - None yet.
   * - E5
     - The comparator's input pair is drawn side by side between dummies, not common-centroid.
     - low
     - Open.
     - None yet.
   * - E6
     - 100 us range at tt, 3.0 V, 125 C: the idle sink legs' cascodes traded charge with vint, bending slopes by 0.074%.
     - serious
     - Their cascodes switch off with the mirrors.
     - slope_slow_hot (calib_slow at that corner): 0.012%.
   * - E7
     - The datasheet did not say that the frozen period follows vdd and temperature.
     - low
     - The Calibration section says so.
     - A document change, no run.
