"""Spread of every figure over the mismatch samples that signoff sim leaves under an --out folder.

spec/values.csv holds only the figures of named rows, and a block bench has none, so the figures
are read from each sample's run.log and post.log in the form `name = number`.
"""

import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?$")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)|^(\w+) *= +failed *$", re.I)
ERROR = re.compile(r"^\s*(?:Error\b|ERROR\b|Fatal\b)|simulation\(s\) aborted|Timestep too small")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
LOGS = ("run.log", "post.log")


class StatsError(Exception):
    pass


def read_figures(folder):
    """{name: [values]} printed in one run folder; a failed measure raises."""
    figures = {}
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise StatsError(f"{folder} has no run.log")
    for log in logs:
        text = log.read_text(errors="replace")
        if error := next((line.strip() for line in text.splitlines() if ERROR.search(line)), None):
            raise StatsError(f"{log}: {error}")
        for line in text.splitlines():
            if failed := FAILED.match(line):
                name = next(part for part in failed.groups() if part)
                raise StatsError(f"{log}: the measure {name} failed")
            if found := VALUE.match(line):
                figures.setdefault(found[1].lower(), []).append(float(found[2]))
    figures.pop("temp", None)
    if not figures:
        raise StatsError(f"{folder} printed no figure")
    return figures


def collect(out):
    """({bench: {sample folder: figures}}, [failed runs]) for the mismatch samples under one --out folder."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise StatsError(f"{out} holds no signoff sim run (no spec folder)")
    benches, failures = {}, []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        samples = sorted((path for path in bench.iterdir() if path.is_dir() and SAMPLE.match(path.name)),
                         key=lambda path: int(SAMPLE.match(path.name)[2]))
        runs = {}
        for path in samples:
            try:
                runs[path.name] = read_figures(path)
            except StatsError as error:
                failures.append(f"{bench.name} {path.name}: {error}")
        if samples:
            benches[bench.name] = runs
    if not benches:
        raise StatsError(f"{out} holds no mismatch sample")
    return benches, failures


def summarise(runs):
    """One row for each figure over every value printed, with the value farthest from the mean."""
    names = list(dict.fromkeys(name for figures in runs.values() for name in figures))
    rows = []
    for name in names:
        missing = [sample for sample, figures in runs.items() if name not in figures]
        if missing:
            raise StatsError(f"{name} is missing in {', '.join(missing)}")
        pairs = [(value, sample) for sample, figures in runs.items() for value in figures[name]]
        values = [value for value, _ in pairs]
        if any(math.isnan(value) for value in values):
            raise StatsError(f"{name} is not a number in some sample")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        farthest, sample = max(pairs, key=lambda pair: abs(pair[0] - mean))
        rows.append((name, len(runs), len(values), mean, sigma, min(values), max(values), farthest, sample))
    return rows


def table(bench, rows):
    lines = [bench, "| figure | samples | values | mean | sigma | least | greatest | farthest from mean | its sample |", "|---" * 9 + "|"]
    for name, samples, count, mean, sigma, least, greatest, farthest, sample in rows:
        lines.append(f"| {name} | {samples} | {count} | {mean:.5g} | {sigma:.4g} | {least:.5g} | {greatest:.5g} | {farthest:.5g} | {sample} |")
    return "\n".join(lines)


def main(folders):
    if not folders:
        print("usage: sample_stats.py OUT_FOLDER ...", file=sys.stderr)
        return 2
    failures = []
    for out in folders:
        try:
            benches, failed = collect(out)
            failures += failed
            for bench, runs in benches.items():
                if not runs:
                    raise StatsError(f"no sample of {bench} ran")
                print(table(bench, summarise(runs)))
                print()
        except StatsError as error:
            failures.append(str(error))

    # the tables above leave these runs out, so the exit status says so
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
