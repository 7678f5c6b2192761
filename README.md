# ribtriwave

ribtriwave is a self-calibrating triangle-wave stimulus generator for the histogram self-test of a 10-bit SAR ADC, on IHP SG13G2 (3.0 to 3.6 V, -40 to 125 C). A 6 pF capacitor is charged by a net current I and discharged by I between 15% and 60% of the supply, and a Schmitt trigger reverses the current at the two thresholds. The period (10 us or 100 us) is calibrated against a reference clock by charge sharing onto a hold capacitor whose voltage trims the master bias. After lock the hold is frozen and the triangle runs free, buffered by a unity-gain follower that drives the ADC's 2 pF sampling capacitor.

```
            ibias   vh
              |      |                                 restart
          +---v------v---+   I sink    +-----------+     |     +-------------+
 fast --->|   tw_isrc    |------------>| tw_integ  |<----+     | tw_follower |---> out
          |  master,trim |   2I source |   6 pF    |---vint--->|  unity gain |
          |  range legs  |------------>|  steering |     |     +-------------+
          +--------------+      ^      +-----------+     v
                 ^              | cmpo          +------------------+
                 | vh           +---------------|    tw_schmitt    |---> vinit
          +------+-------+                      | 15% / 60% of vdd |
          |  tw_bridge   |<--- not cmpo         +------------------+
          | Cs, hold 10p |---> dec --> tw_lsdn --+   cmp --> tw_lsdn --+
          +--------------+                       v                     v
                 ^                       +-----------------------------------+
                 +------- tw_lsup <------|  tw_seq (1.2 V): restart, precharge,|<-- clk, rst_n, range
                                         |  share, coarse, hold_reset, cal,   |--> lock, fail
                                         |  fast                              |
                                         +-----------------------------------+
```

## Results

Every analog cell is drawn, and every whole-circuit run simulates the extracted tw_core, tw_schmitt, tw_follower, tw_lsup and tw_lsdn, with the kit's buffer sg13g2_buf_2 from the kit's layout. The figures below come from `.ci/run` on a clean clone of commit 12da326 (`signoff run signoff/ribtriwave.toml` and the other configurations), in which every row of the specification and of the project's own was met. That run ended SIGNOFF PASS for ribtriwave (spec 26 of 26, faults 5 of 5) and for ribtriwave_slow_hot, tw_core, tw_follower, tw_lsdn, tw_lsup and tw_schmitt. The limits are the specification's, rows marked own are the project's, and each value is the worst over the three corners.

| row | figure | limit | value | corner | source | run |
|---|---|---|---|---|---|---|
| function_typical | calibrated period error, 10 us range | at most 2% | 0.187% | tt | every cell extracted | calib_fast |
| period_fast | calibrated period error, 10 us range | at most 2% | 0.361% | ss_cold (tt 0.187%, ff_hot 0.160%) | every cell extracted | calib_fast |
| period_slow | calibrated period error, 100 us range | at most 2% | 0.238% | tt | every cell extracted | calib_slow |
| period_slow_model | calibrated period error, 100 us range | at most 2% | 0.488% | ss_cold | model | model |
| lock_time | reference periods from reset release to lock | at most 128 | 29.3 | ss_cold (tt 17.8, ff_hot 15.2) | every cell extracted | calib_fast |
| lock_error | error of the first period after lock | at most 2% | 0.345% | ss_cold | every cell extracted | calib_fast |
| slope | slope deviation from its line, central 90% | at most 0.05% of swing | 0.0139% | ff_hot | every cell extracted | calib_fast |
| swing | swing at the follower output | 43% to 49% of vdd | 46.36% to 46.45% | all three | every cell extracted | calib_fast |
| inl | histogram INL of the model with its noise estimate, worse range (10 us) | at most 0.5 LSB | 0.221 LSB | ff_hot | model | model |
| supply_current | vdd, vddd and bias current after lock | at most 60 uA | 45.2 uA | tt | every cell extracted | calib_fast |
| follower_stability | follower phase margin, 0.2 pF and 2 pF, five input levels | at least 60 deg | 66.2 deg | ff_hot, 2 pF | extracted tw_follower | follower_loop |
| startup | supply at 90% to the fourth comparator transition | at most 60 us | 27.5 us | ss_cold | every cell extracted | startup |
| model_agreement | mean calibrated period, model against transistors | at most 1% | 0.141% | ss_cold | model and circuit | agreement |
| period_fast_mismatch | calibrated period error under mismatch | at most 2% | 0.420% | tt, 4 samples | every cell extracted | calib_fast |
| lock_time_mismatch | reference periods to lock under mismatch | at most 128 | 21.6 | tt, 4 samples | every cell extracted | calib_fast |
| sequencer_bench / sequencer_reset | failed checks, unknown outputs | 0 | 0 / 0 | logic | RTL | seq |
| flow_violations / flow_slack_slow / flow_slack_fast | routed tw_seq | 0 / at least 0 ns | 0 / +0.318 ns / +0.102 ns | slow and fast Liberty | routed tw_seq | flow |
| inl_any_position (own) | histogram INL at the worst of 16 positions within a code | at most 0.5 LSB | 0.245 LSB | ff_hot (tt 0.185, ss_cold 0.197) | every cell extracted | calib_fast |
| inl_any_position_model (own) | the same, on the model | at most 0.5 LSB | 0.261 LSB | ff_hot | model | model |
| fine_step_model (own) | period change of one fine share at the lock level | at most 0.5% | 0.360% | ss_cold | model | model |
| fine_step (own) | the same on the drawn core, at the hold voltage whose period is Tref | at most 0.5% | 0.350% | ss_cold | every cell extracted | hold_step |
| restart_offset (own) | calibrated window against the free-running period, fast restart tap and delay at vL | at most 0.5% of Tref | 0.160% | ff_hot | extracted tw_schmitt | schmitt_delay |
| follower_settling (own) | back within 0.2 mV after 2 pF charged to the far end connects | at most 250 ns | 161 ns | ff_hot | extracted tw_follower | follower_settle |
| slope_slow_hot (own) | slope deviation from its line, central 90%, 100 us range | at most 0.05% of swing | 0.0116% | tt, 3.0 V, 125 C | every cell extracted | calib_slow (`signoff/ribtriwave_slow_hot.toml`) |

The drawn cells each have a configuration of their own (`signoff/tw_core.toml`, `tw_schmitt.toml`, `tw_follower.toml`, `tw_lsup.toml`, `tw_lsdn.toml`) with DRC, LVS, the extraction and one row on the cell alone. `signoff/ribtriwave_slow_hot.toml` runs calib_slow at tt, 3.0 V and 125 C, where vL is lowest, and holds its slopes to the specification's slope limit. Items still open, such as runs outside CI that missed or stopped, stand in `signoff/pending`, which CI prints.

The datasheet (`doc/datasheet.rst`) gives every row at each corner, the model and its agreement with the transistors, the sequencer's flow, the block figures, the crossing and mismatch runs, and the layout.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make calibration` | builds the netlists, the sequencer and the layout of tw_core, then runs the whole circuit with the extracted core from reset through lock in the 10 us range at the typical corner and prints its figures |
| `make test` | builds everything and passes the tests of the measurement code, the model and the flow's report |

`make signoff` runs the whole sign-off on every configuration (ribtriwave, tw_core, tw_lsup, tw_lsdn, tw_schmitt, tw_follower and ribtriwave_slow_hot), as CI does (`.ci/run`). `make flow` runs the stock OpenROAD flow on tw_seq alone, and `make seq-routed-test` runs the sequencer testbench and the reset test on its routed netlist in Icarus. The model and agreement benches run up to two ngspice block runs at once, each on one thread, so that a machine of two cores is not oversubscribed, and `RIBTRIWAVE_JOBS` sets another number (the agreement bench's whole-circuit run counts as one of them). Three longer targets run outside CI, and their results are recorded in the datasheet: `make blocks` (the block benches at the three corners), `make crossings` (the block benches at the crossings of the ranges, and the two trim extremes) and `make mismatch` (block benches with 30 mismatch samples and calib_fast with 16).

## Tools

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Icarus Verilog, Magic, Netgen, KLayout, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys, Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/ribtriwave.toml` whose last line is SIGNOFF PASS is signed off. Any other last line (SIGNOFF OPEN while rows stand in `signoff/pending`) is not.
