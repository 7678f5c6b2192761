import numpy as np
import pytest

from ribtriwave import measure


def triangle(period=10e-6, low=0.495, high=1.98, cycles=5, points=4000, rise_share=0.5, phase=0.0):
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    position = ((time + phase) / period) % 1.0
    up = position < rise_share
    value = np.where(up, low + (high - low) * position / rise_share,
                     high - (high - low) * (position - rise_share) / (1.0 - rise_share))
    return time, value


def test_period_of_known_triangle():
    time, value = triangle(period=10e-6)
    result = measure.periods(time, value, 1.2)
    assert result == pytest.approx(np.full(result.size, 10e-6), rel=1e-4)


def test_period_error_sign_and_scale():
    time, value = triangle(period=10.2e-6)
    errors = measure.period_errors_pct(time, value, 1.2, 10e-6)
    assert errors == pytest.approx(np.full(errors.size, 2.0), abs=1e-3)
    time, value = triangle(period=9.8e-6)
    errors = measure.period_errors_pct(time, value, 1.2, 10e-6)
    assert errors == pytest.approx(np.full(errors.size, -2.0), abs=1e-3)


def test_rising_and_falling_crossings_differ():
    time, value = triangle(period=10e-6, rise_share=0.25)
    rise = measure.crossings(time, value, 1.2, rising=True)
    fall = measure.crossings(time, value, 1.2, rising=False)
    assert rise[0] == pytest.approx(0.25 * (1.2 - 0.495) / 1.485 * 10e-6, rel=1e-3)
    assert fall[0] == pytest.approx(10e-6 * (0.25 + 0.75 * (1.98 - 1.2) / 1.485), rel=1e-3)
    assert fall[0] > rise[0]


def test_swing_of_known_triangle():
    time, value = triangle()
    result = measure.swings(time, value, 1.2)
    assert result == pytest.approx(np.full(result.size, 1.485), rel=1e-3)


def test_straight_slopes_have_no_error():
    time, value = triangle()
    errors = measure.slope_errors_pct(time, value, 1.2)
    assert errors.size >= 8
    assert np.max(errors) < 1e-6


def test_bowed_slope_is_measured():
    time, value = triangle()
    bow = 0.001 * 1.485
    span = 1.485
    position = (value - 0.495) / span
    bent = value + 4 * bow * position * (1 - position)
    errors = measure.slope_errors_pct(time, bent, 1.2)
    # a bow of 0.1 % sags 0.081 % over the central 90 %, and the fit leaves two thirds of that
    assert np.max(errors) == pytest.approx(0.1 * 0.81 * 2 / 3, rel=0.05)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.5, -1.5, 1.0]) == -1.5
    assert measure.worst([1.0, -1.5, 0.5]) == -1.5
    assert measure.worst([-0.5, 1.5, -1.0]) == 1.5
    assert measure.worst([-1.0, 1.5, -0.5]) == 1.5


def test_too_short_record_fails():
    time, value = triangle(cycles=1)
    with pytest.raises(measure.MeasurementError):
        measure.periods(time[:1000], value[:1000], 1.2)


def test_garbled_input_fails():
    time, value = triangle()
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.periods(time, value, 1.2)
    with pytest.raises(measure.MeasurementError):
        measure.periods(time[::-1], value, 1.2)
    with pytest.raises(measure.MeasurementError):
        measure.worst([])


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, columns = measure.read_table(path, ["a", "b"])
    assert read_time == pytest.approx(time)
    assert columns["b"] == pytest.approx(time * 3)


def test_read_table_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "none.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, ["a"])
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n2e-9 1 2e-9 2\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, ["a"])
