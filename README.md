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

Every row of the specification is met. The figures below come from one run of `.ci/run` on a clean clone of commit ac4f76f (`signoff run signoff/ribtriwave.toml`, ending SIGNOFF PASS). Later commits change only the documents and the time-outs. In every whole-circuit run (calib_fast, calib_slow, startup, agreement) the drawn core tw_core is simulated from its extracted netlist (Magic, capacitance), and the comparator, the follower and the level shifters from their schematic netlists. signoff calls these rows "met on the schematic", because those three blocks are not drawn. The model takes its parameters from block runs of the same netlists at the same corner, in the same bench. The limits are the specification's, and each value is the worst over the corners and runs named.

| row | figure | limit | value | corner | source | run |
|---|---|---|---|---|---|---|
| function_typical | calibrated period error, 10 us range | at most 2% | 0.330% | tt | extracted tw_core | calib_fast |
| period_fast | calibrated period error, 10 us range | at most 2% | 0.512% | ff_hot (tt 0.330%, ss_cold 0.306%) | extracted tw_core | calib_fast |
| period_slow | calibrated period error, 100 us range | at most 2% | 0.517% | tt | extracted tw_core | calib_slow |
| period_slow_model | calibrated period error, 100 us range | at most 2% | 0.699% | ss_cold (tt 0.596%, ff_hot 0.437%) | model | model |
| lock_time | reference periods from reset to lock | at most 128 | 26.7 | ss_cold (tt 15.2, ff_hot 13.9) | extracted tw_core | calib_fast |
| lock_error | error of the first period after lock | at most 2% | 0.511% | ff_hot (tt 0.329%, ss_cold 0.305%) | extracted tw_core | calib_fast |
| slope | slope deviation from its line, central 90% | at most 0.05% of swing | 0.0157% | ff_hot | extracted tw_core | calib_fast |
| swing | swing at the follower output | 43% to 49% of vdd | 45.80% to 45.81% | all three | extracted tw_core | calib_fast |
| inl | histogram INL, 13 periods, 65,536 samples, worse range | at most 0.5 LSB | 0.229 LSB | tt, 10 us range (ss_cold 0.126, ff_hot 0.198; 100 us range at most 0.061) | model | model |
| supply_current | vdd, vddd and bias current after lock | at most 60 uA | 38.5 uA | tt | extracted tw_core | calib_fast |
| follower_stability | follower phase margin, 0.2 pF and 2 pF | at least 60 deg | 71.8 deg | ff_hot, 2 pF | schematic | follower_loop |
| startup | supply at 90% to the fourth comparator transition | at most 60 us | 26.6 us | ss_cold | extracted tw_core | startup |
| period_fast_mismatch | calibrated period error under mismatch | at most 2% | 0.382% | tt, 4 samples | extracted tw_core | calib_fast |
| lock_time_mismatch | reference periods to lock under mismatch | at most 128 | 16.5 | tt, 4 samples | extracted tw_core | calib_fast |
| model_agreement | model against transistors, calibrated period, 10 us range | at most 1% | 0.229% | tt (ss_cold 0.225%, ff_hot 0.147%) | model and extracted tw_core | agreement |
| sequencer_bench | failed checks of the sequencer testbench | 0 | 0 | logic | RTL | seq |
| sequencer_reset | outputs unknown after reset | 0 | 0 | logic | RTL | seq |
| flow_violations | routing violations after the stock OpenROAD flow | 0 | 0 | slow and fast Liberty | routed tw_seq | flow |
| flow_slack_slow | worst setup or hold slack, slow Liberty, 5% derate | at least 0 ns | +0.318 ns (hold) | 1.08 V, 125 C | routed tw_seq | flow |
| flow_slack_fast | worst setup or hold slack, fast Liberty, 5% derate | at least 0 ns | +0.102 ns (hold) | 1.32 V, -40 C | routed tw_seq | flow |

The stretch rows are met too, in the same run: period error 0.512% in the 10 us range (limit 0.7%, extracted tw_core, calib_fast at ff_hot), 0.699% in the 100 us range (0.7%, model, at ss_cold), and INL 0.229 LSB (0.25 LSB, model, at tt). The drawn core has a configuration of its own, `signoff/tw_core.toml`, which ends SIGNOFF PASS in the same run: zero DRC errors in the kit's deck, an LVS match, the extraction, and its own row, the change of the net integrator current over the vint range (at most 0.3%, worst 0.071% at ff_hot, extracted tw_core alone, core_slope). Five planted faults (three in circuits, one in the layout, one in the logic) must each fail the check that guards them, and do. Both faults of the model are caught by the model's 100 us period row at every corner in the same run, long_string_unit at ff_hot by 0.04% only.

The datasheet (`doc/datasheet.rst`) gives every row at each corner, the model and its agreement with the transistors, the sequencer's flow, the block figures, the crossing and mismatch runs, and the layout.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make calibration` | builds the netlists, the sequencer and the layout of tw_core, then runs the whole circuit with the extracted core from reset through lock in the 10 us range at the typical corner and prints its figures |
| `make test` | builds everything and passes the tests of the measurement code, the model and the flow's report |

`make signoff` runs the whole sign-off on every configuration (ribtriwave, tw_core, tw_lsup and tw_lsdn), as CI does (`.ci/run`). `make flow` runs the stock OpenROAD flow on tw_seq alone, and `make seq-routed-test` runs the sequencer testbench and the reset test on its routed netlist in Icarus. Three longer targets run outside CI, and their results are recorded in the datasheet: `make blocks` (the block benches at the three corners), `make crossings` (the block benches at the crossings of the ranges, and the two trim extremes) and `make mismatch` (block benches with 30 mismatch samples and calib_fast with 16).

## Tools

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Icarus Verilog, Magic, Netgen, KLayout, the stock OpenROAD flow under `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys, Python 3 with numpy, scipy, pytest and matplotlib (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/ribtriwave.toml` whose last line is SIGNOFF PASS is signed off. Any other last line (SIGNOFF OPEN while rows stand in `signoff/pending`) is not.
