import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_blocks", ROOT / "benches" / "model_blocks.py")
model_blocks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_blocks)

VDD = 3.3


def recorded_edge(start, stop=30e-9, step=5e-9, rising=False):
    """cmpo as a share of vdd, leaving its rail at start and reaching the other at stop."""
    offset = np.arange(-250e-9, 250e-9, step)
    share = np.interp(offset, [start, 0.0, stop], [1.0, 0.5, 0.0])
    return offset, 1.0 - share if rising else share


def pwl_points(line):
    values = np.array(line.split("pwl(")[1].rstrip(")").split(), dtype=float)
    return values[0::2], values[1::2]


def test_edge_runs_from_rail_to_rail_in_time_order():
    edges = {"fall": recorded_edge(-90e-9)}
    times, levels = model_blocks.edge_pwl(edges, "fall", 100e-6, VDD)
    assert times.size == 24
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(100e-6 - 90e-9)
    assert times[-1] == pytest.approx(100e-6 + 30e-9)
    assert levels[0] == pytest.approx(VDD)
    assert levels[-1] == pytest.approx(0.0)


def test_edge_that_starts_before_the_window_fails():
    offset, share = recorded_edge(-300e-9)
    with pytest.raises(model_blocks.BlockError, match="beyond its recorded window"):
        model_blocks.edge_pwl({"fall": (offset, share)}, "fall", 100e-6, VDD)


def test_drive_has_increasing_time():
    edges = {"fall": recorded_edge(-90e-9), "rise": recorded_edge(-60e-9, rising=True)}
    times, levels = pwl_points(model_blocks.drive_line(edges, VDD, [("fall", 20e-6),
                                                                    ("rise", 30e-6)]))
    assert np.all(np.diff(times) > 0)
    assert levels[1] == pytest.approx(VDD)
    assert levels[-1] == pytest.approx(VDD)


def test_drive_with_overlapping_edges_fails():
    edges = {"fall": recorded_edge(-90e-9)}
    with pytest.raises(model_blocks.BlockError, match="overlap"):
        model_blocks.drive_line(edges, VDD, [("fall", 20e-6), ("fall", 20.05e-6)])
