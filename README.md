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

No figure of the specification is met yet. The open rows and the parts not yet built are listed in `signoff/pending`, which CI prints.

## Use

Two commands set up and run everything on a fresh machine with the tools below:

| command | what it does |
|---|---|
| `make calibration` | builds the netlists and the sequencer, then runs the whole circuit from reset through lock in the 10 us range at the typical corner and prints its figures |
| `make test` | builds everything and passes the tests of the measurement code |

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Tools

The project needs the kit ihp-sg13g2 under `$PDK_ROOT`, ngspice 45 with XSPICE, xschem, Icarus Verilog, Python 3 with numpy, pytest and matplotlib (`requirements.txt`), and `signoff`, the project's sign-off command. Only a run of `signoff run signoff/ribtriwave.toml` whose last line is SIGNOFF PASS is signed off. Any other last line (SIGNOFF OPEN while rows stand in `signoff/pending`) is not.
