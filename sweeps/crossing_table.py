"""Tables of the crossing runs, one for each bench, from the figures that each deck prints."""

import pathlib
import re
import sys

FIGURES = {
    "schmitt_delay": ["delay_vl_ns", "vl_pct", "vh_pct", "vinit_fast_pct", "vinit_settle_ns",
                      "kick_vl_fc", "kick_vh_fc"],
    "integ_ramp": ["release_offset_mv", "vint_release_mv", "rise_slope_v_per_us", "slope_ratio",
                   "vint_min", "vint_max"],
    "isrc_trim": ["i_fast_ua", "trim_gain_pct_per_v_12", "trim_gain_pct_per_v_165",
                  "trim_gain_pct_per_v_21", "trim_low_pct", "trim_high_pct", "sink_change_pct",
                  "src_change_pct"],
    "trim_level": ["cint_pf", "i_target_ua", "untrimmed_period_tref", "vh_nominal_v",
                   "gain_nominal_pct_per_v"],
    "fixed_hold": ["untrimmed_period_tref", "vh_lock_v", "lock_gain_pct_per_v", "search_error_pct"],
    "bridge_step": ["step_fine_up_pct_1v13", "step_fine_dn_pct_1v13", "step_fine_up_pct_2v31",
                    "step_fine_dn_pct_2v31", "step_coarse_up_pct_1v13", "step_coarse_dn_pct_2v31",
                    "droop_mv"],
    "hold_step": ["vh_lock_v", "trim_gain_pct_per_v", "step_down_mv", "step_up_mv",
                  "fine_step_pct"],
    "shifter_delay": ["lsup_rise_ns", "lsup_fall_ns", "lsdn_rise_ns", "lsdn_fall_ns"],
    "follower_settle": ["dip_mv", "settle_ns"],
    "follower_loop": ["phase_margin_deg", "ugf_mhz", "dc_gain_db"],
    "vertex": ["period_us", "inl_lsb", "inl_worst_position_lsb"],
    "calib_fast": ["lock_periods", "lock_error_pct", "period_error_pct", "slope_error_pct",
                   "swing_pct", "vh_lock_v", "hist_inl_lsb", "hist_inl_worst_position_lsb"],
    "model": ["period_fast_error_pct", "period_slow_error_pct", "inl_fast_lsb", "inl_slow_lsb",
              "inl_worst_position_lsb", "fine_step_fast_pct", "fine_step_slow_pct",
              "lock_periods_fast", "vh_lock_fast_v"],
}
# what each run prints: the deck's log, a post script's and a command bench's
LOGS = ("run.log", "post.log", "command.log")
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)")


def figures(folder):
    """Each figure of one run, as its range where it is printed more than once."""
    found = {}
    for name in LOGS:
        log = folder / name
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name, texts in found.items():
        try:
            numbers = [float(text) for text in texts]
        except ValueError:
            values[name] = texts[-1]
            continue
        low, high = min(numbers), max(numbers)
        values[name] = f"{low:.4g}" if low == high else f"{low:.4g}..{high:.4g}"
    return values


def main(root):
    root = pathlib.Path(root)
    for bench, names in FIGURES.items():
        folder = root / bench
        if not folder.is_dir():
            continue
        print(f"\n## {bench}\n")
        print("| run | exit | " + " | ".join(names) + " |")
        print("|---" * (len(names) + 2) + "|")
        for status_log in sorted(folder.glob("*.log")):
            corner = status_log.stem
            lines = status_log.read_text(errors="replace").splitlines()
            status = lines[-1].split()[-1] if lines and lines[-1].startswith("exit ") else "none"
            runs = sorted(path for path in (folder / corner / "spec" / bench).glob("*")
                          if path.is_dir())
            if not runs:
                print(f"| {corner} | {status} | " + " | ".join("no run" for _ in names) + " |")
            for run in runs:
                values = figures(run)
                cells = [values.get(name, "missing") for name in names]
                print(f"| {run.name} | {status} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
