Design review
=============

The plan was reviewed before design from the specification and the architecture alone. Each finding below names its failing case, its severity, the fix taken into the plan, and the test or run that covers it. A finding marked open has no run that shows the fix yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - With the comparator forced up during restart, the net current I flowed through the restart switch into the tap, so vint sat about 74 mV above vinit at release (+3% period at tt in the 10 us range).
     - serious
     - Both currents go to dumps during restart and are released together, so the tap settles only the 6 pF.
     - open
   * - 2
     - One restart tap cannot cancel the comparator delay in both ranges (0.87% residual at ss_cold in the 10 us range).
     - serious
     - One tap for each range, one 80 ns comparator delay of ramp below vL (0.72% and 0.07% of vdd), and the delay at vL held to 80 +- 40 ns.
     - open
   * - 3
     - The sequencer sampled cmp one shifter delay away from the capture of Cs, so near lock it counted a different decision from the one shared and never locked.
     - serious
     - A decision latch in the vdd domain is clocked by the same shifted precharge edge that captures Cs, and the sequencer reads dec through a synchroniser during the next restart.
     - open
   * - 4
     - One step size cannot meet both the lock time and the dither.
     - serious
     - Coarse Cs in parallel until dec first changes sign, then the fine Cs alone.
     - open
   * - 5
     - The hold step is a*vh down and a*(vdd - vh) up, so away from mid-supply the larger step sets the dither.
     - moderate
     - The larger step sets the trim gain, and vh locks within 1.2 to 2.1 V.
     - open
   * - 6
     - CI time had no margin for about 14 whole-circuit runs.
     - moderate
     - Coarse acquisition, an agreement run from a preset hold, faults on short benches, and the CPU time of each whole-circuit run reported.
     - open
   * - 7
     - An untrimmed period under 0.67 Tref settles on Tref/2 and raises a false lock.
     - serious
     - The sequencer counts rising edges of cmp in each window and raises fail on two or more.
     - open
   * - 8
     - A fixed 2 pF load never tests the follower's recovery when the sampling capacitor connects charged to the far end of the range.
     - moderate
     - A follower bench connects 2 pF charged to the far end and reports the settling time to 0.5 LSB.
     - open
   * - 9
     - Hold droop in the 100 us range over 1.3 ms frozen at ff_hot.
     - moderate
     - Hold leakage at most 5 pA at ff_hot, and the model carries droop.
     - open
   * - A
     - Restart forces the comparator up on the clock edge where precharge falls. With a fast restart shifter and a slow precharge shifter, Cs captures the forced state, so a period that is too slow reads as too fast every cycle.
     - serious
     - The sequencer keeps restart and share low for one clock cycle after precharge falls. Release to capture stays exactly 32 cycles.
     - open
   * - B
     - The period, lock and slope rows are required on extracted transistors, but no bench put the extracted tw_core into the calibration loop, so a layout error on vint would pass.
     - serious
     - calib_fast is to simulate the extracted tw_core netlist at every corner and fail when it is missing.
     - open: tw_core is not drawn yet
