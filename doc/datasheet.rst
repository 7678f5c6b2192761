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

The hold locks between 1.2 and 2.4 V over the crossings of the supply, temperature, process, passive and bias ranges (1.28 V at the shortest untrimmed period, 2.37 V at the longest, on the extracted core). The fine step stays under 0.5% of the period wherever the hold locks.

Characteristics
---------------

The rows of the specification, from one CI run of ``signoff run signoff/ribtriwave.toml`` (commit 3249d13) at tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C) and ff_hot (ff, 3.6 V, 125 C), with four mismatch samples at tt:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - calibrated period error, 10 us range, each of 13 periods
     - 0.057%
     - 0.198%
     - 0.164%
     - 2%
   * - calibrated period error, 10 us range, 4 mismatch samples
     - 0.14% to 0.44%
     -
     -
     - 2%
   * - calibrated period error, 100 us range
     - 0.327%
     -
     -
     - 2%
   * - reference periods from reset release to lock, 10 us range
     - 13.9
     - 25.5
     - 19.0
     - 128
   * - reference periods to lock, 4 mismatch samples
     - 11.4 to 17.8
     -
     -
     - 128
   * - slope deviation from its best-fit line, central 90%, share of the swing
     - 0.0141%
     - 0.0133%
     - 0.0165%
     - 0.05%
   * - swing at out, share of vdd
     - 45.88%
     - 45.84%
     - 45.95%
     - 43% to 49%
   * - supply current after lock (vdd, vddd, bias), 10 us range
     - 38.3 uA
     - 36.9 uA
     - 39.8 uA
     - 60 uA at tt
   * - hold voltage at lock
     - 1.690 V
     - 1.712 V
     - 1.686 V
     - 1.2 to 2.1 V
   * - follower phase margin, 2 pF / 0.2 pF
     - 77.8 / 106 deg
     - 82.7 / 116 deg
     - 71.8 / 96.9 deg
     - 60 deg
   * - start-up, supply at 90% to the fourth comparator transition
     - 22.6 us
     - 26.3 us
     - 20.7 us
     - 60 us
   * - untrimmed period, hold at half the supply
     - 1.026 Tref
     - 1.174 Tref
     - 0.932 Tref
     - 0.75 to 1.5 Tref

The block figures below are from ``make blocks``, which runs each block bench at the three corners. The bridge_step figures are from the run after the last change of the fine Cs. These runs were made before trtol = 1 was added to the simulator options.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - comparator delay at vL, 0.30 V/us (schmitt_delay)
     - 81.5 ns
     - 75.8 ns
     - 89.3 ns
   * - thresholds, share of vdd (schmitt_delay)
     - 14.99%, 60.00%
     - 14.99%, 60.00%
     - 15.00%, 59.99%
   * - restart taps, share of vdd (schmitt_delay)
     - 14.279%, 14.928%
     - 14.278%, 14.928%
     - 14.279%, 14.928%
   * - comparator charge into vint at the vL and vH trips (schmitt_delay)
     - -2.9, +4.0 fC
     - -2.8, +3.8 fC
     - -3.0, +4.1 fC
   * - vint at release minus vinit after an 8-cycle restart (integ_ramp)
     - 0.003 mV
     - 0.005 mV
     - 0.001 mV
   * - I in the 10 us range, hold at half the supply (isrc_trim)
     - 1.782 uA
     - 1.552 uA
     - 1.936 uA
   * - trim gain at vh 1.2, 1.65 and 2.1 V (isrc_trim)
     - 49, 71, 73 %/V
     - 47, 79, 85 %/V
     - 45, 58, 60 %/V
   * - fine hold step up at 1.2 V, down at 2.1 V (bridge_step)
     - 5.82, 5.76 mV
     - 4.95, 5.71 mV
     - 6.72, 5.80 mV
   * - coarse hold step up at 1.2 V, down at 2.1 V (bridge_step)
     - 31.4, 31.6 mV
     - 26.8, 31.3 mV
     - 36.2, 31.8 mV
   * - hold droop over 1.3 ms frozen (bridge_step)
     -
     -
     - 0.25 mV
   * - follower settling to 0.5 LSB after a 2 pF load at 0.42 V connects (follower_settle)
     - 468 ns
     - 510 ns
     - 430 ns
   * - level shifter delays up, rise and fall (shifter_delay)
     - 0.9, 2.1 ns
     - 1.2, 2.9 ns
     - 0.7, 1.9 ns

One calib_fast run at tt simulates 285.5 us (reset to lock and 14.5 periods after) in 74,591 time points and took 355 s on one core, about 210 time points a second.

Plots
-----

.. image:: calib_fast_tt.png

The hold voltage during calibration and the output after lock, from a calib_fast run at tt made with ``signoff sim`` on the same netlists as the CI run. The plot is generated by ``doc/plots.py`` from that run's record.
