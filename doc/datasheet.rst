ribtriwave datasheet
====================

ribtriwave generates a triangle wave between 15% and 60% of its supply for the histogram self-test of a 10-bit SAR ADC. Its period, 10 us or 100 us, is calibrated against a reference clock of 32 cycles for each period. After lock the hold is frozen and the triangle runs free. The macro works from 3.0 to 3.6 V and from -40 to 125 C on IHP SG13G2.

The core (tw_isrc, tw_integ and tw_bridge) is drawn, and every whole-circuit figure here (calib_fast, calib_slow, startup) comes from its extracted netlist, with the comparator, the follower and the level shifters from their schematic netlists (xschem). The block benches simulate the schematic netlists of their cells. Each table names the run that made it. No figure comes from the model yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - block
     - direction
     - description
   * - vdd, vss
     - tw_analog
     - supply
     - 3.0 to 3.6 V
   * - vddd
     - tw_analog
     - supply
     - 1.08 to 1.32 V, the sequencer's supply, used by the level shifters
   * - ibias
     - tw_analog
     - input
     - 1 uA into the pin
   * - out
     - tw_analog
     - output
     - triangle into the ADC's 2 pF sampling capacitor
   * - restart, precharge, share, coarse, hold_reset, cal, fast
     - tw_analog
     - input
     - vddd levels from tw_seq
   * - dec
     - tw_analog
     - output
     - decision latched at the capture, 1 when the period had ended, vddd level
   * - cmp
     - tw_analog
     - output
     - live comparator state, 1 while rising, vddd level
   * - clk
     - tw_seq
     - input
     - 3.2 MHz for the 10 us range, 320 kHz for the 100 us range
   * - rst_n
     - tw_seq
     - input
     - asynchronous reset, to be held for a few clock cycles; calibration starts on release
   * - range
     - tw_seq
     - input
     - 1 selects the 10 us range
   * - lock, fail
     - tw_seq
     - output
     - calibrated and frozen; no lock in 255 reference periods, or two comparator edges in one window

Calibration
-----------

A calibration cycle is a restart of 8 clock cycles, a window of exactly 32 cycles and one guard cycle. During the restart both currents go to their dumps, vint is held at the restart level and the comparator is forced to its rising state, while the small capacitor Cs is shared onto the 10 pF hold. The window opens when restart falls. In its last 4 cycles Cs follows the inverted comparator output, and the falling edge of precharge captures Cs and latches dec. The first calibration cycle holds the hold at half the supply for 32 cycles. The coarse Cs is used until dec first changes sign, and lock is raised after four further sign changes on the fine Cs. The first period after lock is already a free-running one.

The hold locks between 1.2 and 2.4 V over the crossings of the supply, temperature, process, passive and bias ranges (1.257 V at the shortest untrimmed period, 2.349 V at the longest, calib_fast on the extracted core). The fine step stays under 0.5% of the period wherever the hold locks.

Characteristics
---------------

The rows of the specification, from the CI run of ``.ci/run`` on commit e496bb5 at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C) and ff_hot (ff, 3.6 V, 125 C), with four mismatch samples at tt. The whole-circuit figures simulate the extracted tw_core with the other blocks from their schematics. The follower's phase margin comes from its schematic, and the last row from the extracted tw_core alone (``signoff/tw_core.toml``). The histogram figures are printed beside the rows and gate nothing, since the specification holds INL on the model, which is not built yet.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - calibrated period error, 10 us range, each of 13 periods
     - 0.330%
     - 0.306%
     - 0.512%
     - 2%
   * - calibrated period error, 10 us range, 4 mismatch samples
     - 0.125% to 0.382%
     - 
     - 
     - 2%
   * - calibrated period error, 100 us range
     - 0.517%
     - 
     - 
     - 2%
   * - reference periods from reset release to lock, 10 us range
     - 15.2
     - 26.7
     - 13.9
     - 128
   * - reference periods to lock, 4 mismatch samples
     - 12.6 to 16.5
     - 
     - 
     - 128
   * - error of the first period after lock, 10 us range
     - 0.329%
     - 0.305%
     - 0.511%
     - 2%
   * - slope deviation from its best-fit line, central 90%, share of the swing
     - 0.0145%
     - 0.0148%
     - 0.0157%
     - 0.05%
   * - swing at out, share of vdd
     - 45.80%
     - 45.81%
     - 45.81%
     - 43% to 49%
   * - supply current after lock (vdd, vddd, bias), 10 us range
     - 38.5 uA
     - 37.1 uA
     - 40.0 uA
     - 60 uA at tt
   * - hold voltage at lock, 10 us range
     - 1.729 V
     - 1.746 V
     - 1.749 V
     - 
   * - histogram INL of the output record, 10 us range (hist_inl_lsb)
     - 0.224 LSB
     - 0.129 LSB
     - 0.160 LSB
     - 
   * - histogram DNL of the output record, 10 us range (hist_dnl_lsb)
     - 0.211 LSB
     - 0.046 LSB
     - 0.148 LSB
     - 
   * - histogram INL of the output record, 100 us range
     - 0.049 LSB
     - 
     - 
     - 
   * - follower phase margin, 2 pF / 0.2 pF (schematic)
     - 77.8 / 106 deg
     - 82.7 / 116 deg
     - 71.8 / 96.9 deg
     - 60 deg
   * - start-up, supply at 90% to the fourth comparator transition
     - 23.4 us
     - 26.6 us
     - 21.3 us
     - 60 us
   * - untrimmed period, hold at half the supply (startup)
     - 1.058 Tref
     - 1.207 Tref
     - 0.964 Tref
     - 0.75 to 1.5 Tref
   * - change of the net integrator current over vint 0.42 to 1.83 V (core_slope, tw_core alone)
     - 0.042%
     - 0.035%
     - 0.071%
     - 0.3%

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

Layout
------

tw_core is drawn by ``layout/tw_core.tcl`` in Magic with the kit's device generators and measures 252 x 269 um (67,619 um2 by the LVS extraction). The I and 2I unit devices form two common-centroid rows with a dummy at each end: the NMOS sink units (reference pair and output units centred on the same slot) and the PMOS source units (output units and the reference with its range leg centred on the same slot, the reference's own three units alone 0.17 slot off, which three units cannot avoid). Each cascode sits over its own unit. The integrator (6 pF), the hold (10 pF) and the fine and coarse Cs are MIM plates of at most 28.2 um, because the kit's generator and its DRC deck stop at 30 um and 5625 um2. vint and vh run on the lowest track of their channels with a grounded track beside them, and meet the logic lines only at their switches. The extraction gives 2800 fF of wiring in all, 87 fF on vint, 203 fF on vh, 20 fF on cs and 11 fF on csc.

.. image:: tw_core_layout.png

The layout of tw_core, generated by ``doc/layout_plot.py`` from the GDS that ``make layout`` writes.

CPU time
--------

One calib_fast run at tt on the extracted core simulates about 285 us (reset to lock and 14.5 periods after) in 34,354 accepted time points and 140,178 Newton iterations. Alone on this machine it took 220 s of CPU at tt, and 620 s at ss_cold (50,281 points, 209,296 iterations). Each Newton iteration costs about twice as long at ss_cold as at tt (2.9 against 1.6 ms). In the CI run on 8 cores, with every core busy, the slowest run (calib_fast at ss_cold, 50,281 points) took 690 s, and the whole ``.ci/run`` took 12 min 43 s. On commit 7168257, with nothing else running, the whole ``.ci/run`` took 12 min 24 s (40.5 CPU-minutes). Before the clock source was changed, the same run at tt on the schematic core took 74,591 points and 318 s alone, and 104,587 points and 561 s at ss_cold.

Plots
-----

.. image:: calib_fast_tt.png

The hold voltage during calibration and the output after lock, from a calib_fast run at tt on the extracted core, made with ``signoff sim`` on commit e496bb5 (the netlists of the CI run). The plot is generated by ``doc/plots.py`` from that run's record.
