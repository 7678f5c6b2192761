"""Histogram of the free-running periods of the vertex bench, at every position within a code."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from ribtriwave import measure  # noqa: E402

# start-up and the first periods are left out
SETTLE = 30e-6


def main():
    vdd = measure.spice_number(os.environ["SIGNOFF_VDD"])
    time, wave = measure.read_table(os.path.join(os.environ["SIGNOFF_DIR"], "vertex.dat"), ["out"])
    rising, errors, samples, codes, dnl, inl = measure.frozen_record(time, wave["out"], vdd, 10e-6,
                                                                     SETTLE)
    worst, each = measure.worst_position_inl(samples, vdd)
    print(f"period_us = {np.mean(np.diff(rising)) * 1e6:.4f}")
    print(f"inl_lsb = {abs(measure.worst(inl)):.4f}")
    print(f"inl_worst_position_lsb = {worst:.4f}")
    print(f"inl_worst_position_step = {int(np.argmax(each))}")
    for value in each:
        print(f"inl_position_lsb = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"vertex_post: {error}", file=sys.stderr)
        sys.exit(1)
