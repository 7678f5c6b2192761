"""Draws the datasheet's plots from a sign-off run of signoff/ribtriwave.toml.

usage: python3 doc/plots.py SIGNOFF_FOLDER [NAME=CROSSING_RUN_FOLDER ...]
SIGNOFF_FOLDER is build/signoff/ribtriwave after `signoff run`; each crossing
folder holds the post.log of one calib_fast run at that crossing. The plots
are written into doc/.
"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path[:0] = [".", "benches"]
from calib_post import COLUMNS  # noqa: E402
from ribtriwave import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def hold_and_period(folder, output):
    time, wave = measure.read_table(os.path.join(folder, "calib.dat"), COLUMNS)
    tref = float(np.median(wave["tref"]))
    release = measure.crossings(time, wave["rst_n"], 0.5 * np.max(wave["rst_n"]))[0]
    lock = measure.crossings(time, wave["lock"], 0.5 * np.max(wave["lock"]))[0]

    figure, (hold, triangle) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    periods = (time - release) / tref
    before = periods <= (lock - release) / tref + 1
    hold.plot(periods[before], wave["vh"][before], linewidth=0.8)
    hold.axvline((lock - release) / tref, color="k", linestyle=":", linewidth=0.8)
    hold.set_xlabel("reference periods after reset release (lock dotted)")
    hold.set_ylabel("hold vh (V)")
    hold.set_ylim(np.min(wave["vh"][periods > 1]) - 0.05, np.max(wave["vh"]) + 0.05)

    after = wave["out"][time > lock]
    middle = 0.5 * (np.max(after) + np.min(after))
    rising = measure.crossings(time, wave["out"], middle, rising=True)
    rising = rising[rising > lock]
    one = (time >= rising[0]) & (time <= rising[1])
    triangle.plot((time[one] - rising[0]) * 1e6, wave["out"][one], linewidth=0.8)
    triangle.set_xlabel("time in the first whole period after lock (us)")
    triangle.set_ylabel("out (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def read_values(folder):
    values = {}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for row in csv.DictReader(handle):
            values.setdefault((row["row"], row["where"].split()[0]), []).append(float(row["value"]))
    return values


def period_errors(folder, crossings, output):
    values = read_values(folder)
    series = [
        ("10 us, extracted core", "period_fast", "o"),
        ("100 us, extracted core", "period_slow", "s"),
        ("100 us, model", "period_slow_model", "^"),
    ]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    names = CORNERS + list(crossings)
    for offset, (label, row, marker) in zip((-0.2, 0.0, 0.2), series):
        xs, ys = [], []
        for index, corner in enumerate(CORNERS):
            for value in values.get((row, corner), []):
                xs.append(index + offset)
                ys.append(value)
        axis.plot(xs, ys, marker, label=label, markersize=4, fillstyle="none")
    for index, (name, path) in enumerate(crossings.items(), start=len(CORNERS)):
        with open(os.path.join(path, "post.log")) as handle:
            errors = [float(line.split("=")[1]) for line in handle
                      if line.startswith("period_error_pct")]
        axis.plot([index - 0.2] * len(errors), errors, "o", color="C0", markersize=4,
                  fillstyle="none")
    axis.axhline(2.0, color="k", linewidth=0.8)
    axis.set_xticks(range(len(names)))
    axis.set_xticklabels(names)
    axis.set_ylabel("period error, 13 periods (%)")
    axis.set_ylim(0, 2.2)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def histograms(folder, output):
    figure, axes = plt.subplots(2, len(CORNERS), figsize=(9.6, 4.4), sharex=True)
    for column, corner in enumerate(CORNERS):
        data = np.load(os.path.join(folder, "spec", "agreement", corner, "histograms.npz"))
        for row, kind in enumerate(("dnl", "inl")):
            axis = axes[row, column]
            axis.plot(data["circuit_codes"], data[f"circuit_{kind}"], linewidth=0.6,
                      label="extracted core")
            axis.plot(data["model_codes"], data[f"model_{kind}"], linewidth=0.6, label="model")
            axis.set_ylabel(f"{kind.upper()} (LSB)")
            if row == 0:
                axis.set_title(corner, fontsize=9)
            else:
                axis.set_xlabel("code")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(folder, pairs):
    crossings = dict(pair.split("=", 1) for pair in pairs)
    hold_and_period(os.path.join(folder, "spec", "calib_fast", "tt"), "doc/calib_fast_tt.png")
    period_errors(folder, crossings, "doc/period_error.png")
    histograms(folder, "doc/histogram.png")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
