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


def test_read_table_reads_a_repeated_time_point_once(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n3e-9 4 3e-9 8\n")
    time, columns = measure.read_table(path, ["a", "b"])
    assert time == pytest.approx([0, 1e-9, 2e-9, 3e-9])
    assert columns["a"] == pytest.approx([1, 2, 3, 4])
    assert columns["b"] == pytest.approx([5, 6, 7, 8])


def test_read_table_refuses_time_that_runs_back(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n2e-9 2\n1e-9 3\n3e-9 4\n")
    with pytest.raises(measure.MeasurementError, match="runs back"):
        measure.read_table(path, ["a"])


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


VDD = 3.3
LSB = VDD / 1024


def vertex_wave(valleys, peaks, period=10e-6, points=2000):
    # piecewise-linear wave through the given valley and peak codes, starting at a valley
    levels = np.ravel(np.column_stack([valleys, peaks])) * LSB
    levels = np.append(levels, valleys[0] * LSB)
    corners = np.arange(levels.size) * period / 2
    time = np.linspace(0.0, corners[-1], (levels.size - 1) * points // 2 + 1)
    return time, np.interp(time, corners, levels)


def shaped_wave(profile, low=153.5, high=614.5, cycles=14, period=10e-6, points=2000):
    # both slopes follow profile(p), the share of the swing reached after a share p of the slope
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    position = (time / period) % 1.0
    share = np.where(position < 0.5, profile(2 * position), profile(2 - 2 * position))
    return time, (low + (high - low) * share) * LSB


def linearity(time, value):
    record = measure.coherent_record(time, value, 384 * LSB)
    return measure.histogram_linearity(record, VDD)


def test_coherent_record_starts_on_rising_crossing():
    time, value = triangle(cycles=14)
    record = measure.coherent_record(time, value, 1.2)
    assert record.size == 65536
    assert record[0] == pytest.approx(1.2, abs=1e-6)
    assert record[1] > record[0]
    # sample n lies n*13/65536 of a period after the crossing
    position = (0.5 * (1.2 - 0.495) / 1.485 + 1000 * 13 / 65536) % 1.0
    expected = 0.495 + 1.485 * (2 * position if position < 0.5 else 2 - 2 * position)
    assert record[1000] == pytest.approx(expected, abs=1e-6)


def test_ideal_triangle_has_no_inl():
    time, value = shaped_wave(lambda p: p)
    codes, dnl, inl = linearity(time, value)
    assert codes[0] == 154 and codes[-1] == 613
    assert np.max(np.abs(dnl)) < 0.03
    assert np.max(np.abs(inl)) < 0.02


def test_bowed_slopes_give_their_bow_as_inl():
    # a slope bowed up by 2 LSB at its middle reaches each code early, so the
    # codes below the middle are short of hits by 2 LSB in all
    bow = 2.0 / 461
    time, value = shaped_wave(lambda p: p + 4 * bow * p * (1 - p))
    codes, dnl, inl = linearity(time, value)
    assert np.min(inl) == pytest.approx(-2.0, abs=0.05)
    assert np.max(inl) < 0.05
    assert abs(codes[np.argmin(inl)] - 384) <= 3


def test_slope_step_gives_known_inl():
    # the lower half of the swing takes 1% more than its share of each slope:
    # DNL +0.01 over its 230 kept codes, INL 2.30 LSB at code 383
    share = 0.505

    def profile(p):
        return np.where(p < share, 0.5 * p / share, 0.5 + 0.5 * (p - share) / (1 - share))

    time, value = shaped_wave(profile)
    codes, dnl, inl = linearity(time, value)
    assert codes[np.argmax(inl)] == 383
    assert np.max(inl) == pytest.approx(2.30, abs=0.05)
    assert np.mean(dnl[codes < 384]) == pytest.approx(0.01, abs=0.002)
    assert np.mean(dnl[codes >= 384]) == pytest.approx(-0.01, abs=0.002)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_end_codes_follow_the_highest_valley_and_lowest_peak():
    valleys = np.full(14, 153.5)
    peaks = np.full(14, 614.5)
    for shift in (1, 12):
        low, high = valleys.copy(), peaks.copy()
        low[shift] = 155.5
        high[13 - shift] = 612.5
        codes, _, _ = linearity(*vertex_wave(low, high))
        assert codes[0] == 156 and codes[-1] == 611
        low, high = valleys.copy(), peaks.copy()
        low[shift] = 150.5
        high[13 - shift] = 617.5
        codes, _, _ = linearity(*vertex_wave(low, high))
        assert codes[0] == 154 and codes[-1] == 613


def test_histogram_rejects_bad_records():
    time, value = shaped_wave(lambda p: p)
    record = measure.coherent_record(time, value, 384 * LSB)
    with pytest.raises(measure.MeasurementError):
        measure.coherent_record(time[:5 * 2000], value[:5 * 2000], 384 * LSB)
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(record[:100], VDD)
    garbled = record.copy()
    garbled[500] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(garbled, VDD)
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(record, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(np.full(65536, 1.2), VDD)
    # a record that starts at a valley splits a valley between two periods
    start = np.argmin(record[:65536 // 13])
    with pytest.raises(measure.MeasurementError):
        measure.histogram_linearity(np.roll(record, -start), VDD)


def test_frozen_record_takes_the_periods_after_the_given_time():
    time, value = triangle(period=10e-6, cycles=16)
    rising, errors, samples, codes, _, inl = measure.frozen_record(time, value, 3.3, 10.1e-6, 20e-6)
    assert rising[0] > 20e-6
    assert rising.size == 14 and samples.size == 65536
    assert errors == pytest.approx(np.full(13, 100 * (10 - 10.1) / 10.1), rel=1e-3)
    _, longer, *_ = measure.frozen_record(time, value, 3.3, 9.9e-6, 20e-6)
    assert np.all(longer > 0)
    assert np.max(np.abs(inl)) < 0.05


def test_frozen_record_needs_its_periods():
    time, value = triangle(period=10e-6, cycles=16)
    with pytest.raises(measure.MeasurementError):
        measure.frozen_record(time, value, 3.3, 10e-6, 40e-6)


def test_spice_number_reads_units():
    assert measure.spice_number("1.1u") == pytest.approx(1.1e-6)
    assert measure.spice_number("0.9U") == pytest.approx(0.9e-6)
    assert measure.spice_number("2meg") == pytest.approx(2e6)
    assert measure.spice_number("3m") == pytest.approx(3e-3)
    assert measure.spice_number("1e-6") == pytest.approx(1e-6)
    assert measure.spice_number("3.3V") == pytest.approx(3.3)
    assert measure.spice_number(1.08) == pytest.approx(1.08)


@pytest.mark.parametrize("text", ["", "u1", "1..2", "one", "1.1 u"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(measure.MeasurementError):
        measure.spice_number(text)


def slow_band_wave(band, at_peak=True):
    # each slope runs at half speed over one LSB next to its peak (or valley), the vertex level fixed
    swing = 614.5 - 153.5
    edge = 1 - band / swing if at_peak else band / swing
    slow = 2 * band / swing
    total = 1 + band / swing

    def profile(p):
        t = p * total
        if at_peak:
            return np.where(t < edge, t, edge + (t - edge) / 2)
        return np.where(t < slow, t / 2, t - band / swing)

    return shaped_wave(profile)


def position_figures(wave):
    record = measure.coherent_record(*wave, 384 * LSB)
    return measure.worst_position_inl(record, VDD)


def test_worst_position_finds_a_turn_band_that_one_position_hides():
    for at_peak in (True, False):
        worst, each = position_figures(slow_band_wave(1.0, at_peak))
        assert each.size == 16
        assert worst == np.max(each)
        # the band lands wholly in a kept code at one position and in the dropped end code at another
        assert 0.8 < worst < 1.1
        assert np.min(each) < 0.15


def test_worst_position_of_an_ideal_triangle_is_small():
    worst, each = position_figures(shaped_wave(lambda p: p))
    assert worst < 0.05
    assert np.all(each < 0.05)


def test_worst_position_scales_with_the_band():
    wide, _ = position_figures(slow_band_wave(1.0))
    narrow, _ = position_figures(slow_band_wave(0.5))
    assert narrow == pytest.approx(wide / 2, abs=0.12)


def test_worst_position_needs_a_position():
    record = measure.coherent_record(*shaped_wave(lambda p: p), 384 * LSB)
    with pytest.raises(measure.MeasurementError):
        measure.worst_position_inl(record, VDD, steps=0)
    garbled = record.copy()
    garbled[10] = np.inf
    with pytest.raises(measure.MeasurementError):
        measure.worst_position_inl(garbled, VDD)


def test_inl_curve_difference_of_a_bow():
    ideal = measure.coherent_record(*shaped_wave(lambda p: p), 384 * LSB)
    bow = 2.0 / 461
    bowed = measure.coherent_record(*shaped_wave(lambda p: p + 4 * bow * p * (1 - p)), 384 * LSB)
    difference, code = measure.inl_curve_difference(ideal, bowed, VDD)
    assert difference == pytest.approx(2.0, abs=0.06)
    assert abs(code - 384) <= 3
    swapped, _ = measure.inl_curve_difference(bowed, ideal, VDD)
    assert swapped == pytest.approx(difference, abs=1e-9)
    assert measure.inl_curve_difference(ideal, ideal, VDD)[0] == pytest.approx(0.0, abs=1e-12)


def test_inl_curve_difference_over_the_common_codes():
    # a shorter swing keeps fewer codes; both are ideal, so over the common codes they agree
    ideal = measure.coherent_record(*shaped_wave(lambda p: p), 384 * LSB)
    short = measure.coherent_record(*shaped_wave(lambda p: p, high=560.5), 384 * LSB)
    difference, _ = measure.inl_curve_difference(ideal, short, VDD)
    assert difference < 0.05
    with pytest.raises(measure.MeasurementError):
        measure.inl_curve_difference(ideal, short[:100], VDD)
