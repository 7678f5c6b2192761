"""Figures of a whole-circuit calibration run, read from calib.dat in the run folder."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from ribtriwave import measure  # noqa: E402

COLUMNS = ["out", "lock", "fail", "rst_n", "tref", "vh", "i_vdd", "i_vddd", "i_bias"]
PERIODS = measure.PERIODS


def figures(folder, vdd, vddd):
    """Lock, period errors, slopes, swing, supply current and histogram of one run."""
    time, wave = measure.read_table(os.path.join(folder, "calib.dat"), COLUMNS)
    tref = float(np.median(wave["tref"]))

    # reset release and lock
    release = measure.crossings(time, wave["rst_n"], 0.5 * vddd, rising=True)
    if release.size == 0:
        raise measure.MeasurementError("reset is never released")
    if np.any(wave["fail"] > 0.5 * vddd):
        raise measure.MeasurementError("the sequencer raised fail")
    lock = measure.crossings(time, wave["lock"], 0.5 * vddd, rising=True)
    if lock.size == 0:
        raise measure.MeasurementError("no lock by the end of the run")
    lock_time = lock[0]

    # the free-running periods after lock at the follower output, and their histogram
    out = wave["out"]
    middle = 0.375 * vdd
    rising, errors, samples, codes, dnl, inl = measure.frozen_record(time, out, vdd, tref,
                                                                       lock_time, PERIODS)
    first, last = rising[0], rising[-1]

    # whole slopes from the valley before the first period
    span = (time >= first - 0.6 * tref) & (time <= last + 0.6 * tref)
    slopes = measure.slope_errors_pct(time[span], out[span], middle)
    if slopes.size < 2 * PERIODS:
        raise measure.MeasurementError(f"{slopes.size} whole slopes, {2 * PERIODS} needed")
    slopes = slopes[:2 * PERIODS]

    around = (time >= first - 0.1 * tref) & (time <= last + 0.1 * tref)
    swing = 100.0 * measure.swings(time[around], out[around], middle)[:PERIODS] / vdd

    # supply current: the sources deliver negative current
    record = (time >= first) & (time <= last)
    supply = -(wave["i_vdd"] + wave["i_vddd"] + wave["i_bias"])
    idd = np.trapezoid(supply[record], time[record]) / (time[record][-1] - time[record][0])

    return {
        "lock_periods": (lock_time - release[0]) / tref, "errors": errors, "slopes": slopes,
        "swing": swing, "idd": idd, "vh": float(np.interp(lock_time, time, wave["vh"])),
        "codes": codes, "dnl": dnl, "inl": inl, "samples": samples,
    }


def main():
    vdd = measure.spice_number(os.environ["SIGNOFF_VDD"])
    result = figures(os.environ["SIGNOFF_DIR"], vdd, measure.spice_number(os.environ["SIGNOFF_VDDD"]))
    print(f"lock_periods = {result['lock_periods']:.3f}")
    print(f"lock_error_pct = {abs(result['errors'][0]):.4f}")
    for value in result["errors"]:
        print(f"period_error_pct = {abs(value):.4f}")
    for value in result["slopes"]:
        print(f"slope_error_pct = {value:.5f}")
    for value in result["swing"]:
        print(f"swing_pct = {value:.3f}")
    print(f"idd_ua = {result['idd'] * 1e6:.3f}")
    print(f"vh_lock_v = {result['vh']:.4f}")
    print(f"hist_inl_lsb = {abs(measure.worst(result['inl'])):.4f}")
    print(f"hist_dnl_lsb = {abs(measure.worst(result['dnl'])):.4f}")
    worst, each = measure.worst_position_inl(result["samples"], vdd)
    print(f"hist_inl_worst_position_lsb = {worst:.4f}")
    print(f"hist_inl_worst_position_step = {int(np.argmax(each))}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"calib_post: {error}", file=sys.stderr)
        sys.exit(1)
