"""Block runs that give the model its parameters, at the corner that signoff sets."""

import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ribtriwave import measure, model

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model")
TREF = {1: 10e-6, 0: 100e-6}
LINE = re.compile(r"^(\w+) = (.+)$")
CPU_SECONDS = {}

# either side of a comparator edge's crossing of half supply; the slow range's
# edges leave the rail about 60 ns before it at ff_hot
EDGE_WINDOW = 250e-9

# the comparator's second ramp, against the first; the calibrated triangle
# runs a few percent steeper than 0.9 vdd per period
STEEP = 1.1

# ngspice runs at once, each on one thread, sized for a machine of two cores; the
# agreement bench's whole circuit takes one
SLOTS = threading.BoundedSemaphore(int(os.environ.get("RIBTRIWAVE_JOBS", "2")))

# the kit's device models are Verilog-A, loaded before the deck is read
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


# KLU factors the drawn cells' rppd bodies many times faster than the sparse solver
# (core_ramp at a cold crossing: 26 s against 380 s). It breaks .noise and finds no
# operating point for core_trim at ss_cold. core_ramp's zero-supply operating point
# needs a shunt on C7's floating lead node (16 fA at most, nothing against the ramp
# currents), while core_hold measures droop and gets none
SOLVER = {"comparator.sp": "klu", "core_ramp.sp": "klu rshunt=1e14", "core_trim.sp": "sparse",
          "core_hold.sp": "klu", "core_noise.sp": "sparse", "follower.sp": "sparse"}


class BlockError(RuntimeError):
    """A block run failed or printed something that cannot be read."""


class Corner:
    """The corner's supplies, bias and the run folder, from signoff's environment."""

    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = measure.spice_number(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as error:
            raise BlockError(f"signoff variable {error} is not set") from error
        # corner parameters come as the corner writes them, with SPICE units
        self.ibias = measure.spice_number(os.environ.get("SIGNOFF_IBIAS", "1e-6"))
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)


def run_folder(corner, step):
    """A folder of its own for one ngspice run, with signoff's header and cells."""
    folder = os.path.join(corner.folder, step)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(corner.header, os.path.join(folder, "header.spice"))
    shutil.copy(corner.netlist, os.path.join(folder, "cells.spice"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(osdi=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2",
                                                        "libs.tech", "ngspice", "osdi")))
    return folder


def run_deck(corner, deck, step, params, drive=""):
    """Run one block deck in its own folder and return its 'name = value' lines."""
    folder = run_folder(corner, step)
    shutil.copy(os.path.join(DECKS, deck), os.path.join(folder, "deck.sp"))
    lines = [f".param {key}={value:.9g}" for key, value in params.items()]
    lines += [f".csparam {key}={value:.9g}" for key, value in params.items()]
    lines.append(".csparam vdd={vdd}")
    lines.append(f".option {SOLVER[deck]}")
    with open(os.path.join(folder, "params.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "drive.spice"), "w") as handle:
        handle.write(drive + "\n")
    log = os.path.join(folder, "run.log")
    with SLOTS, open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[step] = usage.ru_utime + usage.ru_stime
    with open(log) as handle:
        text = handle.read()
    if process.returncode != 0 or re.search(
            r"^Error|error:|failed|no such vector|timestep too small", text, re.M | re.I):
        raise BlockError(f"{step}: ngspice failed, see {log}")
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            values.setdefault(match.group(1), []).append(match.group(2).split())
    return folder, values


def scalar(values, name):
    try:
        return float(values[name][-1][0])
    except (KeyError, IndexError, ValueError) as error:
        raise BlockError(f"no value printed for {name}") from error


def comparator(corner, tref, fast):
    """Thresholds, delays, input charge and kick at each threshold, output edges at the ramp slope."""
    slope = 0.9 * corner.vdd / tref
    ramp = 0.6 * corner.vdd / slope
    steep_ramp = ramp / STEEP
    params = {"ibias": corner.ibias, "fast": fast, "slope": slope, "tref": tref, "t1": 0.1 * tref,
              "t2": 0.1 * tref + ramp, "t3": 0.1 * tref + 2 * ramp,
              "t4": 0.1 * tref + 2 * ramp + steep_ramp, "t5": 0.1 * tref + 2 * ramp + 2 * steep_ramp,
              "tstep": tref / 20000, "tmax": tref / 2000}
    folder, values = run_deck(corner, "comparator.sp", f"comparator_{'fast' if fast else 'slow'}",
                              params)
    time, wave = measure.read_table(os.path.join(folder, "comparator.dat"), ["cmpo", "vint", "input"])
    edges = {}
    for kind, centre in (("rise", scalar(values, "edge_rise")), ("fall", scalar(values, "edge_fall"))):
        window = (time > centre - EDGE_WINDOW) & (time < centre + EDGE_WINDOW)
        edges[kind] = (time[window] - centre, wave["cmpo"][window] / corner.vdd)

    # each state's input from where its ramp has settled; the kick windows hold
    # the slow tail of each trip, longer at vH. A trip is where vint crosses the
    # threshold, or where cmpo leaves its rail where an input offset makes the
    # delay negative (the 100 us range, hot, at vH).
    delay_low, delay_high = scalar(values, "delay_l"), scalar(values, "delay_h")
    trips = tuple(min(centre - delay, centre + edge_span(edges, kind)[0])
                  for kind, centre, delay in (("rise", scalar(values, "edge_rise"), delay_low),
                                              ("fall", scalar(values, "edge_fall"), delay_high)))
    starts = (params["t1"] + 0.02 * tref, params["t2"] + 0.005 * tref)
    falling, rising, kick_low, kick_high = model.fit_input(
        time, wave["vint"], wave["input"], starts, trips, (0.04 * tref, 0.08 * tref))
    return model.Comparator(
        low=scalar(values, "vl_v"), high=scalar(values, "vh_v"), delay_low=delay_low,
        delay_high=delay_high, kick_low=kick_low, kick_high=kick_high, rising=rising,
        falling=falling, slope=slope, steep_slope=STEEP * slope,
        steep_delay_low=scalar(values, "steep_delay_l"),
        steep_delay_high=scalar(values, "steep_delay_h")), edges


def edge_span(edges, kind):
    """Where the recorded edge leaves its rail and reaches the other, against its centre."""
    offset, share = edges[kind]
    still = np.nonzero((share <= 0.005) | (share >= 0.995))[0]
    before, after = still[offset[still] < 0], still[offset[still] > 0]
    if before.size == 0 or after.size == 0:
        raise BlockError(f"the comparator's {kind} edge runs beyond its recorded window")
    return offset[before[-1]], offset[after[0]]


def edge_pwl(edges, kind, centre, vdd):
    """The recorded edge from 0.5% to 99.5% of its swing, on 24 points: times and levels."""
    offset, share = edges[kind]
    grid = np.linspace(*edge_span(edges, kind), 24)
    return centre + grid, vdd * np.interp(grid, offset, share)


def drive_line(edges, vdd, marks):
    """cmpo as the comparator drives it: high, then the recorded edges at the given times."""
    times, levels = [np.array([0.0, 0.5e-6])], [np.array([0.0, vdd])]
    for kind, centre in marks:
        edge_times, edge_levels = edge_pwl(edges, kind, centre, vdd)
        times.append(edge_times)
        levels.append(edge_levels)
    times, levels = np.concatenate(times), np.concatenate(levels)

    # ngspice only warns of a pwl that runs back in time, and then drives it wrongly
    if np.any(np.diff(times) <= 0):
        raise BlockError("the comparator edges on cmpo overlap")
    points = " ".join(f"{t:.12g} {v:.6g}" for t, v in zip(times, levels))
    return f"vcmpo cmpo 0 pwl({points})"


def core_ramp(corner, tref, fast, comparator_part, edges):
    """Slopes over the vint range, the turns at both vertices and the restart release."""
    label = "fast" if fast else "slow"
    # the hold reset's own restart of 32 clocks, so that vh has settled on its tap
    release = model.HOLD_RESET_CYCLES * tref / model.CLOCKS_PER_PERIOD
    base = {"ibias": corner.ibias, "fast": fast, "trel": release, "tstep": tref / 5000,
            "tmax": tref / 1000}

    # a short rise first, for the slope that sets the full ramp's turning times
    probe = dict(base, tstop=release + 0.15 * tref)
    folder, values = run_deck(corner, "core_ramp.sp", f"core_probe_{label}", probe,
                              drive_line(edges, corner.vdd, []))
    time, wave = measure.read_table(os.path.join(folder, "core_ramp.dat"), ["vint", "cmpo"])
    late = (time > release + 0.05 * tref) & (time < release + 0.15 * tref)
    slope = np.polyfit(time[late], wave["vint"][late], 1)[0]
    if not slope > 0:
        raise BlockError(f"core_probe_{label}: vint does not rise after the release")
    vinit = scalar(values, "vinit_v")

    # two whole triangles that turn where the calibrated triangle does, one
    # comparator delay beyond each threshold, because the slopes bend near the
    # turns by an amount that depends on the level
    top = comparator_part.high + slope * comparator_part.delay_high
    bottom = comparator_part.low - slope * comparator_part.delay_low
    span = (top - bottom) / slope
    first = release + (top - vinit) / slope
    marks = [(kind, first + number * span)
             for number, kind in enumerate(("fall", "rise", "fall", "rise"))]
    run = dict(base, tstop=marks[-1][1] + 0.3 * span)
    folder, values = run_deck(corner, "core_ramp.sp", f"core_ramp_{label}", run,
                              drive_line(edges, corner.vdd, marks))
    time, wave = measure.read_table(os.path.join(folder, "core_ramp.dat"), ["vint", "cmpo"])
    reset, late = scalar(values, "vreset_v"), scalar(values, "vreset_end_v")
    if abs(late - reset) > 1e-3:
        raise BlockError(f"core_ramp_{label}: vh moved from {reset:.4f} to {late:.4f} V")
    return model.fit_ramp(time, wave["vint"], release, scalar(values, "vinit_v"),
                          [t for _, t in marks], span), reset


def core_trim(corner, fast, reset_level):
    """Net rising and falling currents into vint at several hold voltages."""
    levels = np.concatenate(([reset_level], corner.vdd * np.linspace(0.25, 0.85, 7)))
    rows = []
    for index, level in enumerate(levels):
        params = {"ibias": corner.ibias, "fast": fast, "vmid": 0.375 * corner.vdd,
                  "vhold": level, "tsettle": 1.5e-6 if fast else 4e-6}
        _, values = run_deck(corner, "core_trim.sp",
                             f"core_trim_{'fast' if fast else 'slow'}_{index}", params)
        # the fixture's current: positive while the integrator charges vint
        rows.append([level, scalar(values, "hold"), scalar(values, "up"), -scalar(values, "down")])
    rows = np.array(rows)
    return model.Trim(reset=rows[0, 1], hold=rows[1:, 1], rising=rows[1:, 2],
                      falling=rows[1:, 3], rising_reset=rows[0, 2], falling_reset=rows[0, 3])


def hold_drive(vdd, tclk):
    """cmpo, precharge, share and coarse for four shares of 15 clocks each."""
    edge = 2e-9
    waves = {name: [(0.0, 0.0)] for name in ("cmpo", "pch", "shr", "crs")}
    waves["pch"] = [(0.0, vdd), (0.3 * tclk, vdd), (0.3 * tclk + edge, 0.0)]
    waves["crs"] = [(0.0, vdd), (0.3 * tclk, vdd), (0.3 * tclk + edge, 0.0)]

    def pulse(name, start, stop):
        waves[name] += [(start, 0.0), (start + edge, vdd), (stop, vdd), (stop + edge, 0.0)]

    for share, (finished, coarse) in enumerate(((1, 0), (0, 0), (1, 1), (0, 1))):
        begin = 15 * share * tclk
        if finished:
            pulse("cmpo", begin + 0.5 * tclk, begin + 14.5 * tclk)
        if coarse:
            pulse("crs", begin + 0.6 * tclk, begin + 14.4 * tclk)
        pulse("pch", begin + tclk, begin + 5 * tclk)
        pulse("shr", begin + 6 * tclk, begin + 14 * tclk)
    lines = []
    for name, points in waves.items():
        text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
        lines.append(f"v{name} {name}src 0 pwl({text})")
        inverse = " ".join(f"{t:.9g} {vdd - v:.6g}" for t, v in points)
        if name != "cmpo":
            lines.append(f"v{name}b {name}bsrc 0 pwl({inverse})")
    return "\n".join(lines)


def core_hold(corner):
    """Hold steps against vh at three levels over the lock range, and droop."""
    tclk = TREF[1] / model.CLOCKS_PER_PERIOD
    tdroop = 61 * tclk
    rows, droop = [], []
    for index, level in enumerate(corner.vdd * np.array([0.35, 0.5, 0.7])):
        params = {"ibias": corner.ibias, "tclk": tclk, "vhold": level, "tdroop": tdroop,
                  "tstop": tdroop + 60e-6}
        _, values = run_deck(corner, "core_hold.sp", f"core_hold_{index}", params,
                             hold_drive(corner.vdd, tclk))
        levels = [float(v[0]) for v in values.get("level", [])]
        if len(levels) != 5:
            raise BlockError(f"core_hold_{index}: {len(levels)} hold levels printed, 5 expected")
        rows.append(levels)
        droop.append((levels[-1], scalar(values, "droop")))
    rows = np.array(rows)
    steps = np.diff(rows, axis=1)

    def line(column):
        return np.polyfit(rows[:, column], steps[:, column], 1)

    droop = np.array(droop)
    return line(0), line(1), line(2), line(3), np.polyfit(droop[:, 0], droop[:, 1], 1)


def follower(corner):
    """DC transfer and closed-loop response into 2 pF."""
    folder, _ = run_deck(corner, "follower.sp", "follower", {"ibias": corner.ibias})
    data = np.loadtxt(os.path.join(folder, "follower_dc.dat"), ndmin=2)
    ac = np.loadtxt(os.path.join(folder, "follower_ac.dat"), ndmin=2)
    if data.shape[1] != 2 or ac.shape[1] != 4:
        raise BlockError("follower: unexpected columns in its records")
    response = ac[:, 1] + 1j * ac[:, 3]
    return model.Follower(level=data[:, 0], output=data[:, 1], frequency=ac[:, 0],
                          response=response / response[0])


def core_noise(corner, fast, half_period, current):
    """Relative sigma of one slope's duration from the net current's noise (estimate)."""
    label = "fast" if fast else "slow"
    sigmas = []
    for up in (1, 0):
        folder, _ = run_deck(corner, "core_noise.sp", f"core_noise_{label}_{up}",
                             {"ibias": corner.ibias, "fast": fast, "up": up})
        data = np.loadtxt(os.path.join(folder, "core_noise.dat"), ndmin=2)
        frequency, density = data[:, 0], data[:, 1]
        if not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise BlockError(f"core_noise_{label}_{up}: noise density is not positive")
        # charge noise of one slope: the current integrated over the half period
        window = (half_period * np.sinc(frequency * half_period)) ** 2
        charge = np.sqrt(np.trapezoid(density ** 2 * window, frequency))
        sigmas.append(charge / (current * half_period))
    return float(np.sqrt(np.mean(np.square(sigmas))))


def range_part(corner, fast):
    """Comparator, ramps, trim and noise of one range, in the order that each needs."""
    tref = TREF[fast]
    comparator_part, edges = comparator(corner, tref, fast)
    ramp, reset = core_ramp(corner, tref, fast, comparator_part, edges)
    trim = core_trim(corner, fast, reset)
    middle = 0.375 * corner.vdd
    capacitance = (trim.falling_reset / abs(ramp.slope(middle, False))
                   + comparator_part.falling.capacitance(middle))
    noise = core_noise(corner, fast, tref / 2, trim.falling_reset)
    return model.Range(tref=tref, vinit=ramp.low, comparator=comparator_part, ramp=ramp,
                       trim=trim, capacitance=capacitance, noise=noise)


def generator(corner, slow=True):
    """Every block run of the model at this corner, and the model's parameters.

    The ranges, the hold and the follower are independent block runs, so
    they run side by side, each ngspice on one thread.
    """
    with ThreadPoolExecutor(max_workers=4) as pool:
        fast_part = pool.submit(range_part, corner, 1)
        slow_part = pool.submit(range_part, corner, 0) if slow else None
        steps = pool.submit(core_hold, corner)
        buffer = pool.submit(follower, corner)
        fast_part = fast_part.result()
        slow_part = slow_part.result() if slow else None
        fine_down, fine_up, coarse_down, coarse_up, droop = steps.result()
        buffer = buffer.result()
    hold = model.Hold(reset=fast_part.trim.reset, fine_up=fine_up, fine_down=fine_down,
                      coarse_up=coarse_up, coarse_down=coarse_down, droop=droop)
    return model.Generator(vdd=corner.vdd, fast=fast_part, slow=slow_part, hold=hold,
                           follower=buffer, seed=corner.seed)


def run_bench(main, name):
    """Run a bench's main and exit non-zero, with the reason, when a block run or figure fails."""
    try:
        main()
    except (BlockError, model.ModelError, measure.MeasurementError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
