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

The figures below come from one run of `signoff run signoff/ribtriwave.toml` in CI on a clean clone (commit 3249d13), with every block simulated from its schematic netlist. The limits are the specification's. Each figure is the worst over the corners and runs named, and none comes from an extracted layout or from the model yet.

| row | figure | limit | value | corner | run |
|---|---|---|---|---|---|
| function_typical | calibrated period error, 10 us range | at most 2% | 0.057% | tt | calib_fast |
| period_fast | calibrated period error, 10 us range | at most 2% | 0.198% | ss_cold (tt, ss_cold, ff_hot) | calib_fast |
| period_slow | calibrated period error, 100 us range | at most 2% | 0.327% | tt | calib_slow |
| lock_time | reference periods from reset to lock | at most 128 | 25.5 | ss_cold (tt, ss_cold, ff_hot) | calib_fast |
| lock_error | error of the first period after lock | at most 2% | 0.196% | ss_cold (tt, ss_cold, ff_hot) | calib_fast |
| slope | slope deviation from its line, central 90% | at most 0.05% of swing | 0.0165% | ff_hot (tt, ss_cold, ff_hot) | calib_fast |
| swing | swing at the follower output | 43% to 49% of vdd | 45.84% to 45.95% | all three | calib_fast |
| supply_current | vdd, vddd and bias current after lock | at most 60 uA | 38.3 uA | tt | calib_fast |
| follower_stability | follower phase margin, 0.2 pF and 2 pF | at least 60 deg | 71.8 deg | ff_hot, 2 pF | follower_loop |
| startup | supply at 90% to the fourth comparator transition | at most 60 us | 26.3 us | ss_cold (tt, ss_cold, ff_hot) | startup |
| period_fast_mismatch | calibrated period error under mismatch | at most 2% | 0.441% | tt, 4 samples | calib_fast |
| lock_time_mismatch | reference periods to lock under mismatch | at most 128 | 17.8 | tt, 4 samples | calib_fast |
| sequencer_bench | failed checks of the sequencer testbench | 0 | 0 | logic | seq |
| sequencer_reset | outputs unknown after reset | 0 | 0 | logic | seq |

The rows on the model (period_slow_model, inl, model_agreement) and on the sequencer's layout flow (flow_violations, flow_slack_slow, flow_slack_fast) are not measured yet, because the model and the flow script are not built. The specification asks for the period, lock and slope rows on extracted transistors, and tw_core is not drawn yet, so those rows are met on the schematic only. Every open item is listed in `signoff/pending`, which CI prints. The datasheet (`doc/datasheet.rst`) gives the block figures.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make calibration` | builds the netlists and the sequencer, then runs the whole circuit from reset through lock in the 10 us range at the typical corner and prints its figures |
| `make test` | builds everything and passes the tests of the measurement code |

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Tools

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Icarus Verilog, Python 3 with numpy, pytest and matplotlib (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/ribtriwave.toml` whose last line is SIGNOFF PASS is signed off. Any other last line (SIGNOFF OPEN while rows stand in `signoff/pending`) is not.
