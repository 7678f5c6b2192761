#!/usr/bin/env python3
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2/tw_seq/base")
CORNERS = ("slow", "fast")

DRC_FIELDS = ("violation type:", "srcs:", "comment", "bbox =")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def one_value(text, name, source, convert=float):
    values = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"{source}: {len(values)} lines '{name} = ...', expected one")
    try:
        return convert(values[0])
    except ValueError:
        raise ReportError(f"{source}: '{name} = {values[0]}' is not a {convert.__name__}")


def route_drc_count(text, source="route DRC report"):
    count = 0
    boxes = 0
    for line in text.splitlines():
        field = line.strip()
        if not field:
            continue
        if not field.startswith(DRC_FIELDS):
            raise ReportError(f"{source}: unparsed line '{field}'")
        if field.startswith("violation type:"):
            count += 1
        elif field.startswith("bbox ="):
            boxes += 1
    if boxes != count:
        raise ReportError(f"{source}: {count} violations but {boxes} boxes")
    return count


def last_count(text, pattern, source):
    counts = re.findall(pattern, text)
    if not counts:
        raise ReportError(f"{source}: no line matching '{pattern}'")
    return int(counts[-1])


def route_log_counts(text, source="detailed route log"):
    """Final detailed-route count and antenna nets of the last check."""
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", source)
    antenna = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", source)
    return drc, antenna


def corner_slack(text, source="corner timing log"):
    """Worse of setup and hold slack."""
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise ReportError(f"{source}: the timing run reported an error")
    setup = one_value(text, "setup_slack_ns", source)
    hold = one_value(text, "hold_slack_ns", source)
    for slack in (setup, hold):
        if abs(slack) >= 1e29:
            raise ReportError(f"{source}: no constrained path")
    return min(setup, hold)


def testbench_count(text, name, source):
    # Icarus skips timing checks, and says so; any other SDF message means
    # that some delays were not annotated
    for line in text.splitlines():
        if line.startswith("SDF") and not line.endswith("TIMINGCHECK not supported."):
            raise ReportError(f"{source}: {line}")
    return one_value(text, name, source, int)


def collect(work):
    work = Path(work)
    drc_report = work / "reports" / STAGE / "5_route_drc.rpt"
    route_log = work / "logs" / STAGE / "5_2_route.log"

    drc = route_drc_count(read(drc_report), drc_report)
    final_drc, antenna = route_log_counts(read(route_log), route_log)
    if final_drc != drc:
        raise ReportError(f"{drc_report}: {drc} violations, the route log ends on {final_drc}")

    figures = {"violations": drc + antenna}
    for corner in CORNERS:
        log = work / f"timing_{corner}.log"
        figures[f"worst_slack_{corner}_ns"] = corner_slack(read(log), log)

    figures["routed_failures"] = 0
    for corner in CORNERS:
        log = work / f"routed_tb_{corner}.log"
        figures["routed_failures"] += testbench_count(read(log), "failures", log)
    log = work / "routed_reset_tb.log"
    figures["routed_unknown_outputs"] = testbench_count(read(log), "unknown_outputs", log)
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        figures = collect(argv[1])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if figures["routed_failures"] or figures["routed_unknown_outputs"]:
        print("flow_report: the routed netlist fails its testbenches", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
