import numpy as np
import pytest

from ribtriwave import measure, model

VDD = 3.3
TREF = 10e-6
SLOPE = 0.3e6
LOW, HIGH = 0.15 * VDD, 0.6 * VDD


def flat_turn():
    return model.Turn(0.0, np.array([-1e-9, 1e-9]), np.zeros(2))


def step_kick(charge=0.0):
    return model.Kick(np.array([0.0, 1e-12]), np.array([charge, charge]))


def ideal(slope=SLOPE, delay=0.0, vinit=LOW, step=0.0, kick=0.0):
    """Straight slopes, no turn steps, a trim that scales the current with vh/reset."""
    ramp = model.Ramp(rise=np.array([1.0 / slope, 0.0]), fall=np.array([-1.0 / slope, 0.0]),
                      top=model.Turn(-step, np.array([-1e-9, 1e-9]), np.zeros(2)),
                      bottom=model.Turn(step, np.array([-1e-9, 1e-9]), np.zeros(2)),
                      release=flat_turn(), low=0.3, high=2.2)
    hold = np.linspace(0.5, 3.0, 11)
    trim = model.Trim(reset=1.65, hold=hold, rising=hold / 1.65 * 1e-6, falling=hold / 1.65 * 1e-6,
                      rising_reset=1e-6, falling_reset=1e-6)
    comparator = model.Comparator(LOW, HIGH, delay, delay, step_kick(-kick), step_kick(kick))
    part = model.Range(tref=TREF, vinit=vinit, comparator=comparator, ramp=ramp, trim=trim,
                       capacitance=6e-12)
    steps = model.Hold(reset=1.65, fine_up=np.array([-1 / 800, VDD / 800]),
                       fine_down=np.array([-1 / 800, 0.0]), coarse_up=np.array([-1 / 200, VDD / 200]),
                       coarse_down=np.array([-1 / 200, 0.0]), droop=np.array([0.0, 0.0]))
    frequency = np.logspace(3, 9, 61)
    follower = model.Follower(level=np.array([0.0, VDD]), output=np.array([0.0, VDD]),
                              frequency=frequency, response=np.ones(frequency.size, complex))
    return model.Generator(vdd=VDD, fast=part, slow=part, hold=steps, follower=follower)


def free_period(generator, vh=1.65):
    rows, _ = model.edges(generator, generator.fast, vh, generator.fast.vinit, 5 * TREF)
    rises = [time for time, _, rising, _ in rows if rising]
    return rises[2] - rises[1]


def test_period_of_straight_slopes():
    assert free_period(ideal()) == pytest.approx(2 * (HIGH - LOW) / SLOPE, rel=1e-9)


def test_period_halves_with_twice_the_slope():
    assert free_period(ideal(slope=2 * SLOPE)) == pytest.approx(free_period(ideal()) / 2, rel=1e-9)


def test_comparator_delay_lengthens_each_half_by_twice_the_delay():
    delay = 80e-9
    assert free_period(ideal(delay=delay)) - free_period(ideal()) == pytest.approx(4 * delay, rel=1e-6)


def test_turn_steps_shorten_the_period():
    step = 5e-3
    change = free_period(ideal(step=step)) - free_period(ideal())
    assert change == pytest.approx(-2 * step / SLOPE, rel=1e-6)


def test_kicks_shorten_the_period_as_turn_steps_do():
    generator = ideal(kick=10e-15)
    change = free_period(generator) - free_period(ideal())
    assert change == pytest.approx(-2 * 10e-15 / generator.fast.capacitance / SLOPE, rel=1e-6)


def test_a_flowing_kick_ends_where_its_step_does():
    stepped = ideal(kick=10e-15)
    flowing = ideal(kick=10e-15)
    offset = np.linspace(0.0, 400e-9, 50)
    flowing.fast.comparator.kick_high = model.Kick(offset, 10e-15 * offset / offset[-1])
    flowing.fast.comparator.kick_low = model.Kick(offset, -10e-15 * offset / offset[-1])
    step = 1e-9
    time, first = model.trajectory(stepped, stepped.fast, 1.65, 3, step, noise=False)
    _, second = model.trajectory(flowing, flowing.fast, 1.65, 3, step, noise=False)
    rows, _ = model.edges(stepped, stepped.fast, 1.65, LOW, 3 * TREF)
    settled = np.zeros(time.size, bool)
    for edge, _, _, _ in rows:
        settled |= (time > edge + 450e-9) & (time < edge + 2e-6)
    assert np.max(np.abs(first[settled] - second[settled])) < 1e-9
    assert np.max(np.abs(first - second)) > 1e-3 * 10e-15 / stepped.fast.capacitance


def test_comparator_input_lengthens_the_slopes():
    generator = ideal()
    # the ideal ramp's capacitance is the trim current over the slope
    capacitance = 1e-6 / SLOPE
    level = np.linspace(0.3, 2.5, 100)
    load = model.Input(level, 0.01 * capacitance * level)
    generator.fast.comparator.rising = load
    generator.fast.comparator.falling = load
    assert free_period(generator) == pytest.approx(1.01 * free_period(ideal()), rel=1e-6)


def synthetic_comparator(falling_capacitance, rising_capacitance, kick):
    """vint from 2.3 V down to 0.3 V and back at 0.3 V/us, trips at LOW and HIGH with a kick each."""
    time = np.arange(0.0, 14e-6, 1e-9)
    turn = 6.7e-6
    vint = np.where(time < turn, 2.3 - SLOPE * time, 0.29 + SLOPE * (time - turn))
    trips = ((2.3 - LOW) / SLOPE, turn + (HIGH - 0.29) / SLOPE)
    falling_state = (time < trips[0]) | (time >= trips[1])
    current = np.where(falling_state, falling_capacitance, rising_capacitance) * np.gradient(vint, time)
    for trip, sign in zip(trips, (-1, 1)):
        pulse = (time >= trip) & (time < trip + 100e-9)
        current[pulse] += sign * kick / 100e-9
    return time, vint, current, trips


def test_fit_input_recovers_capacitance_and_kicks():
    time, vint, current, trips = synthetic_comparator(20e-15, 15e-15, 3e-15)
    falling, rising, kick_low, kick_high = model.fit_input(
        time, vint, current, (0.2e-6, 6.75e-6), trips, (400e-9, 800e-9))
    assert falling.capacitance(1.0) == pytest.approx(20e-15, rel=1e-3)
    assert rising.capacitance(1.0) == pytest.approx(15e-15, rel=1e-3)
    assert falling.level[0] == pytest.approx(LOW, abs=1e-4)
    assert rising.level[-1] == pytest.approx(HIGH, abs=1e-4)
    assert kick_low.total == pytest.approx(-3e-15, rel=2e-2)
    assert kick_high.total == pytest.approx(3e-15, rel=2e-2)


def test_fit_input_reads_a_repeated_vint_once():
    time, vint, current, trips = synthetic_comparator(20e-15, 15e-15, 3e-15)
    vint = np.round(vint, 3)
    falling, rising, _, _ = model.fit_input(
        time, vint, current, (0.2e-6, 6.75e-6), trips, (400e-9, 800e-9))
    assert falling.capacitance(1.0) == pytest.approx(20e-15, rel=2e-2)
    assert rising.capacitance(1.0) == pytest.approx(15e-15, rel=2e-2)


def test_fit_input_refuses_vint_that_turns_back():
    time, vint, current, trips = synthetic_comparator(20e-15, 15e-15, 3e-15)
    vint[1000] += 1e-3
    with pytest.raises(model.ModelError, match="turns back"):
        model.fit_input(time, vint, current, (0.2e-6, 6.75e-6), trips, (400e-9, 800e-9))


def test_trim_scales_the_window():
    generator = ideal()
    assert model.window_time(generator, generator.fast, 2.5) == pytest.approx(
        model.window_time(generator, generator.fast, 1.25) / 2, rel=1e-9)


def test_calibration_locks_within_one_fine_step():
    # untrimmed 0.9 Tref: the loop must lower vh
    generator = ideal(slope=2 * (HIGH - LOW) / (0.9 * TREF))
    history, decisions, windows = model.calibrate(generator, generator.fast)
    assert history[-1] < 1.65
    assert decisions[0]
    period = model.window_time(generator, generator.fast, history[-1])
    fine = history[-1] / 800 / history[-1]
    assert abs(period / TREF - 1) < 2 * fine
    assert model.lock_periods(windows) == pytest.approx((33 + 41 * windows) / 32)


def test_false_lock_below_the_capture_range():
    generator = ideal(slope=2 * (HIGH - LOW) / (0.45 * TREF))
    with pytest.raises(model.ModelError):
        model.calibrate(generator, generator.fast)


def test_ideal_record_gives_a_flat_histogram():
    generator = ideal()
    result = model.figures(generator, generator.fast)
    assert np.all(np.abs(result["errors"]) < 1.0)
    assert abs(measure.worst(result["inl"])) < 0.05


def test_follower_with_a_flat_response_passes_the_input():
    wave = np.sin(np.linspace(0, 20, 4096)) + 1.5
    follower = ideal().follower
    assert np.allclose(follower.apply(1e-9, wave), wave, atol=1e-9)


def synthetic_ramp(step, change=0.0):
    """Triangles from a release at 0.5 V, slopes 0.3 and -0.25 V/us at 0.5 V that change by
    the fraction change per volt, turn steps of +-step."""
    time = np.arange(0, 40e-6, 2e-9)
    release, span = 2e-6, 5e-6
    marks = [release + span, release + 2 * span, release + 3 * span, release + 4 * span]
    wave = np.full(time.size, 0.5)
    level, start = 0.5, release
    for number, stop in enumerate(marks + [time[-1]]):
        rising = number % 2 == 0
        slope = 0.3e6 if rising else -0.25e6
        piece = (time >= start) & (time < stop)
        if change:
            # dv/dt = slope - rate * (v - 0.5)
            rate = change * slope
            final = 0.5 + slope / rate
            wave[piece] = final + (level - final) * np.exp(-rate * (time[piece] - start))
            level = final + (level - final) * np.exp(-rate * (stop - start))
        else:
            wave[piece] = level + slope * (time[piece] - start)
            level = level + slope * (stop - start)
        level += -step if rising else step
        start = stop
    return time, wave, release, marks, span


def test_fit_ramp_recovers_slopes_and_steps():
    time, wave, release, marks, span = synthetic_ramp(4e-3)
    ramp = model.fit_ramp(time, wave, release, 0.5, marks, span)
    assert ramp.slope(1.0, True) == pytest.approx(0.3e6, rel=1e-4)
    assert ramp.slope(1.0, False) == pytest.approx(-0.25e6, rel=1e-4)
    assert ramp.top.step == pytest.approx(-4e-3, abs=1e-5)
    assert ramp.bottom.step == pytest.approx(4e-3, abs=1e-5)


def test_fit_ramp_refuses_a_short_record():
    time, wave, release, marks, span = synthetic_ramp(0.0)
    with pytest.raises(model.ModelError):
        model.fit_ramp(time, wave, release, 0.5, marks[:2], span)


def test_trim_refuses_a_hold_outside_its_table():
    with pytest.raises(model.ModelError):
        ideal().fast.trim.gain(3.5, True)


def test_turn_residual_leaves_out_the_slope_curvature():
    time, wave, release, marks, span = synthetic_ramp(2e-3, change=0.02)
    ramp = model.fit_ramp(time, wave, release, 0.5, marks, span)
    # the samples beside the edge straddle the record's own step
    before = ramp.top.offset < -5e-9
    assert np.max(np.abs(ramp.top.residual[before])) < 2e-5
    assert ramp.top.step == pytest.approx(-2e-3, abs=2e-5)


def test_comparator_delay_follows_the_power_law_of_its_two_ramps():
    comparator = model.Comparator(LOW, HIGH, 90e-9, 60e-9, step_kick(), step_kick(), slope=SLOPE,
                                  steep_slope=1.1 * SLOPE, steep_delay_low=85e-9,
                                  steep_delay_high=59e-9)
    assert comparator.delay(False, -SLOPE) == pytest.approx(90e-9)
    assert comparator.delay(True, 1.1 * SLOPE) == pytest.approx(59e-9)
    power = np.log(85 / 90) / np.log(1.1)
    assert comparator.delay(False, 1.05 * SLOPE) == pytest.approx(90e-9 * 1.05 ** power)
    assert ideal(delay=50e-9).fast.comparator.delay(True, 2 * SLOPE) == 50e-9


def test_comparator_delay_below_zero_goes_as_an_offset_time():
    comparator = model.Comparator(low=LOW, high=HIGH, delay_low=80e-9, delay_high=-2.5e-9,
                                  kick_low=None, kick_high=None, slope=SLOPE,
                                  steep_slope=1.1 * SLOPE, steep_delay_low=78e-9,
                                  steep_delay_high=2.7e-9)
    assert comparator.delay(True, SLOPE) == pytest.approx(-2.5e-9)
    assert comparator.delay(True, 1.1 * SLOPE) == pytest.approx(2.7e-9)
    assert np.isfinite(comparator.delay(True, 1.05 * SLOPE))


def test_a_steeper_ramp_shortens_the_delay_and_the_period():
    slow = ideal(delay=80e-9)
    quick = ideal(delay=80e-9)
    quick.fast.comparator.slope = SLOPE
    quick.fast.comparator.steep_slope = 1.1 * SLOPE
    quick.fast.comparator.steep_delay_low = 70e-9
    quick.fast.comparator.steep_delay_high = 70e-9
    for generator in (slow, quick):
        generator.fast.trim = model.Trim(reset=1.65, hold=np.linspace(0.5, 3.0, 11),
                                         rising=1.1e-6 * np.ones(11), falling=1.1e-6 * np.ones(11),
                                         rising_reset=1e-6, falling_reset=1e-6)
    shorter = 4 * (80e-9 - quick.fast.comparator.delay(True, 1.1 * SLOPE))
    assert free_period(slow) - free_period(quick) == pytest.approx(shorter, rel=1e-3)
