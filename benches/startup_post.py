"""Start-up time: supply at 90% to the fourth comparator transition."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from ribtriwave import measure  # noqa: E402

TRANSITIONS = 4
REFERENCE_PERIOD = 10e-6


def main():
    vdd = measure.spice_number(os.environ["SIGNOFF_VDD"])
    time, wave = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "startup.dat"),
                                    ["vdd", "cmpo"])
    supply_up = measure.crossings(time, wave["vdd"], 0.9 * vdd, rising=True)
    if supply_up.size == 0:
        raise measure.MeasurementError("the supply never reaches 90%")
    edges = np.sort(np.concatenate([
        measure.crossings(time, wave["cmpo"], 0.5 * vdd, rising=True),
        measure.crossings(time, wave["cmpo"], 0.5 * vdd, rising=False)]))
    edges = edges[edges > supply_up[0]]
    if edges.size < TRANSITIONS:
        raise measure.MeasurementError(
            f"{edges.size} comparator transitions after the supply is up, {TRANSITIONS} needed")
    print(f"start_us = {(edges[TRANSITIONS - 1] - supply_up[0]) * 1e6:.3f}")

    # the free-running period with the hold at its reset level
    rising = measure.crossings(time, wave["cmpo"], 0.5 * vdd, rising=True)
    rising = rising[rising > edges[TRANSITIONS - 1]]
    if rising.size < 2:
        raise measure.MeasurementError("too few periods after start-up")
    untrimmed = np.diff(rising)[-1] / REFERENCE_PERIOD
    print(f"untrimmed_period_tref = {untrimmed:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
