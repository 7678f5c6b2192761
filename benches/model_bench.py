"""Model figures at one corner: the block runs, then calibration, 13 frozen periods and the histogram."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_blocks  # noqa: E402
from ribtriwave import measure, model  # noqa: E402


def fine_step_pct(generator, part, vh):
    """Period change of one fine share either way at the lock level, largest of the two."""
    window = model.window_time(generator, part, vh)
    changes = [model.window_time(generator, part, generator.hold.share(vh, finished, False))
               for finished in (True, False)]
    return max(abs(change - window) for change in changes) / part.tref * 100.0


def main():
    corner = model_blocks.Corner()
    generator = model_blocks.generator(corner)
    for label, part in (("fast", generator.fast), ("slow", generator.slow)):
        result = model.figures(generator, part)
        for value in result["errors"]:
            print(f"period_{label}_error_pct = {abs(value):.4f}")
        print(f"inl_lsb = {abs(measure.worst(result['inl'])):.4f}")
        print(f"inl_{label}_lsb = {abs(measure.worst(result['inl'])):.4f}")
        print(f"dnl_{label}_lsb = {abs(measure.worst(result['dnl'])):.4f}")
        quiet = model.figures(generator, part, noise=False)
        print(f"inl_{label}_noiseless_lsb = {abs(measure.worst(quiet['inl'])):.4f}")
        print(f"inl_worst_position_lsb = {result['worst_position_inl']:.4f}")
        print(f"inl_{label}_worst_position_lsb = {result['worst_position_inl']:.4f}")
        print(f"inl_{label}_noiseless_worst_position_lsb = {quiet['worst_position_inl']:.4f}")
        print(f"dnl_{label}_noiseless_lsb = {abs(measure.worst(quiet['dnl'])):.4f}")
        print(f"lock_periods_{label} = {result['lock_periods']:.3f}")
        print(f"vh_lock_{label}_v = {result['vh']:.4f}")
        step = fine_step_pct(generator, part, result["vh"])
        print(f"fine_step_pct = {step:.4f}")
        print(f"fine_step_{label}_pct = {step:.4f}")
        print(f"period_noise_{label}_ppm_estimate = {1e6 * np.sqrt(2) * part.noise:.3f}")
        droop = np.polyval(generator.hold.droop, result["vh"]) * model.PERIODS * part.tref
        print(f"hold_droop_{label}_mv = {1e3 * droop:.4f}")
        keep = slice(None, None, 4)
        np.savez(os.path.join(corner.folder, f"model_{label}.npz"), time=result["time"][keep],
                 out=result["out"][keep], codes=result["codes"], dnl=result["dnl"],
                 inl=result["inl"], history=result["history"], errors=result["errors"],
                 quiet_codes=quiet["codes"], quiet_dnl=quiet["dnl"], quiet_inl=quiet["inl"],
                 quiet_time=quiet["time"][keep], quiet_out=quiet["out"][keep])
    print(f"block_cpu_s = {sum(model_blocks.CPU_SECONDS.values()):.1f}")
    slowest = max(model_blocks.CPU_SECONDS, key=model_blocks.CPU_SECONDS.get)
    print(f"slowest_block_cpu_s = {model_blocks.CPU_SECONDS[slowest]:.1f}")


if __name__ == "__main__":
    model_blocks.run_bench(main, "model")
