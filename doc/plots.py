"""Draws the datasheet's plots from a whole-circuit calibration run.

usage: python3 doc/plots.py RUN_FOLDER OUTPUT.png
RUN_FOLDER holds calib.dat of a calib_fast run (signoff sim signoff/ribtriwave.toml calib_fast).
"""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path[:0] = [".", "benches"]
from calib_post import COLUMNS  # noqa: E402
from ribtriwave import measure  # noqa: E402


def main(folder, output):
    time, wave = measure.read_table(f"{folder}/calib.dat", COLUMNS)
    tref = float(np.median(wave["tref"]))
    release = measure.crossings(time, wave["rst_n"], 0.5 * np.max(wave["rst_n"]))[0]
    lock = measure.crossings(time, wave["lock"], 0.5 * np.max(wave["lock"]))[0]

    figure, (hold, triangle) = plt.subplots(2, 1, figsize=(6.4, 5.0))
    periods = (time - release) / tref
    hold.plot(periods, wave["vh"], linewidth=0.8)
    hold.axvline((lock - release) / tref, color="k", linestyle=":", linewidth=0.8)
    hold.set_xlabel("reference periods after reset release")
    hold.set_ylabel("hold vh (V)")
    hold.set_xlim(0, (time[-1] - release) / tref)
    hold.set_ylim(np.min(wave["vh"][periods > 1]) - 0.05, np.max(wave["vh"]) + 0.05)

    after = (time >= lock) & (time <= lock + 3 * tref)
    triangle.plot((time[after] - lock) * 1e6, wave["out"][after], linewidth=0.8)
    triangle.set_xlabel("time after lock (us)")
    triangle.set_ylabel("out (V)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
