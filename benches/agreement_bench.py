"""Model against the whole circuit: calibrated period of the 10 us range at one corner.

The whole circuit runs as calib_fast does, with the extracted core from
signoff's netlist, beside the model's own block runs.
"""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import calib_post  # noqa: E402
import model_blocks  # noqa: E402
from ribtriwave import measure, model  # noqa: E402

ROOT = os.getcwd()
CORE = os.path.join(ROOT, "spice", "tw_core.spice")


def flatten(path):
    """A deck's lines with the project's includes inlined and $ROOT and $PDK_ROOT expanded.

    The core comes extracted in signoff's netlist, so the deck's own include
    of its schematic hierarchy is dropped, as signoff drops it.
    """
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            line = line.replace("$ROOT", ROOT).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            target = line[len(".include "):].strip() if line.startswith(".include ") else ""
            if target == CORE:
                continue
            if target.startswith(ROOT):
                lines += flatten(target)
            else:
                lines.append(line)
    return lines


def circuit_deck(corner):
    """calib_fast's deck with the cells that signoff gives, and the corner's parameters last."""
    lines = flatten(os.path.join(ROOT, "benches", "calib_fast.sp"))
    if lines[-1].strip() != ".end":
        raise model_blocks.BlockError("calib_fast.sp does not end with .end")
    params = [f".param vdd={corner.vdd}", f".param vddd={os.environ['SIGNOFF_VDDD']}"]
    if "SIGNOFF_IBIAS" in os.environ:
        params.append(f".param ibias={corner.ibias}")
    return "\n".join(["agreement: " + lines[0], ".include header.spice", ".include cells.spice"]
                      + lines[1:-1] + params + [".end", ""])


def start_circuit(corner):
    folder = model_blocks.run_folder(corner, "circuit")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(circuit_deck(corner))
    log = open(os.path.join(folder, "run.log"), "w")
    return folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                         stderr=subprocess.STDOUT)


def main():
    corner = model_blocks.Corner()
    model_blocks.SLOTS.acquire()
    folder, log, process = start_circuit(corner)
    try:
        generator = model_blocks.generator(corner, slow=False)
        predicted = model.figures(generator, generator.fast)
        # ngspice's devices are silent in transient, so the histograms compare
        # the model without its noise estimate
        quiet = model.figures(generator, generator.fast, noise=False)
    finally:
        process.wait()
        log.close()
        model_blocks.SLOTS.release()
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    if process.returncode != 0 or "simulation(s) aborted" in text or "Error" in text:
        raise model_blocks.BlockError(f"whole circuit: ngspice failed, see {folder}/run.log")
    measured = calib_post.figures(folder, corner.vdd, measure.spice_number(os.environ["SIGNOFF_VDDD"]))

    model_error = float(np.mean(predicted["errors"]))
    circuit_error = float(np.mean(measured["errors"]))
    print(f"period_diff_pct = {abs(model_error - circuit_error):.4f}")
    print(f"model_period_error_pct = {model_error:.4f}")
    print(f"circuit_period_error_pct = {circuit_error:.4f}")
    print(f"model_lock_periods = {predicted['lock_periods']:.3f}")
    print(f"circuit_lock_periods = {measured['lock_periods']:.3f}")
    print(f"model_vh_lock_v = {predicted['vh']:.4f}")
    print(f"circuit_vh_lock_v = {measured['vh']:.4f}")
    print(f"model_hist_inl_lsb = {abs(measure.worst(quiet['inl'])):.4f}")
    print(f"model_hist_inl_noise_estimate_lsb = {abs(measure.worst(predicted['inl'])):.4f}")
    print(f"circuit_hist_inl_lsb = {abs(measure.worst(measured['inl'])):.4f}")
    print(f"model_hist_inl_worst_position_lsb = {quiet['worst_position_inl']:.4f}")
    print(f"circuit_hist_inl_worst_position_lsb = "
          f"{measure.worst_position_inl(measured['samples'], corner.vdd)[0]:.4f}")
    difference, code = measure.inl_curve_difference(quiet["samples"], measured["samples"], corner.vdd)
    print(f"inl_curve_diff_lsb = {difference:.4f}")
    print(f"inl_curve_diff_code = {code}")
    print(f"model_hist_dnl_lsb = {abs(measure.worst(quiet['dnl'])):.4f}")
    print(f"circuit_hist_dnl_lsb = {abs(measure.worst(measured['dnl'])):.4f}")
    np.savez(os.path.join(corner.folder, "histograms.npz"),
             model_codes=quiet["codes"], model_dnl=quiet["dnl"], model_inl=quiet["inl"],
             circuit_codes=measured["codes"], circuit_dnl=measured["dnl"],
             circuit_inl=measured["inl"], model_errors=predicted["errors"],
             circuit_errors=measured["errors"])


if __name__ == "__main__":
    model_blocks.run_bench(main, "agreement")
