import math

import numpy as np
import pytest

from fenrampvfc import measure
from fenrampvfc.measure import MeasurementError


def square(frequency, duty, periods, points=2000, delay=0.0):
    times = np.linspace(0, periods / frequency, periods * points + 1)
    phase = ((times - delay) * frequency) % 1.0
    return times, np.where(phase < duty, 1.0, 0.0)


def triangle(frequency, offset, amplitude, periods, points=400):
    times = np.linspace(0, periods / frequency, periods * points + 1)
    phase = (times * frequency) % 1.0
    return times, offset + amplitude * (1 - 4 * np.abs(phase - 0.5))


def test_crossings_rise_and_fall_differ():
    times = np.linspace(0, 1e-6, 10001)
    values = np.sin(2 * math.pi * 1e6 * times)
    rise = measure.crossings(times, values, 0.5, "rise")
    fall = measure.crossings(times, values, 0.5, "fall")
    assert rise[0] == pytest.approx(1e-6 / 12, rel=1e-4)
    assert fall[0] == pytest.approx(5e-6 / 12, rel=1e-4)


def test_frequency_known():
    times, values = square(1e6, 0.5, 20, delay=1e-8)
    assert measure.frequency(times, values, 0.5) == pytest.approx(1e6, rel=1e-4)
    assert measure.frequency(times, values, 0.5, 5e-6, 15e-6) == pytest.approx(1e6, rel=1e-4)


def test_duty_cycle_not_swapped():
    times, values = square(1e6, 0.3, 10, delay=1e-8)
    assert measure.duty_cycle_pct(times, values, 0.5) == pytest.approx(30.0, abs=0.05)
    assert measure.duty_cycle_pct(times, 1 - values, 0.5) == pytest.approx(70.0, abs=0.05)


def test_period_means_triangle_offset():
    times, values = triangle(1e6, 1.65 + 0.012, 0.825, 8)
    edges = measure.crossings(times, values, 1.65 + 0.012, "rise")
    _, means = measure.period_means(times, values, edges)
    assert np.allclose(means, 1.662, atol=1e-4)


def test_settling_picks_last_excursion_in_either_order():
    times = np.arange(10.0)
    late = np.array([0, 0, 0, 0, 0, 0, 0.5, 0, 0, 0.0])
    early = np.array([0, 0.5, 0, 0, 0, 0, 0.03, 0, 0, 0.0])
    assert measure.settling_time(times, late, 0.0, 0.02) == 7.0
    assert measure.settling_time(times, early, 0.0, 0.02) == 7.0
    assert measure.settling_time(times, early, 0.0, 0.1) == 2.0


def test_settling_not_settled_fails():
    with pytest.raises(MeasurementError):
        measure.settling_time([0, 1, 2], [1, 1, 1], 0.0, 0.1)


def test_inl_three_points_symmetric_bow():
    fractions = np.array([0.25, 0.5, 0.75])
    for sign in (1, -1):
        frequencies = 1e6 * fractions + sign * np.array([1e3, -2e3, 1e3])
        assert measure.inl_pct(fractions, frequencies) == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("bow, worst", [
    ([3, -5, 0, 4.2, -2.2], 5.0),
    ([1, 19 / 30, 0, -5.5, 116 / 30], 5.5),
])
def test_inl_worst_point_early_or_late(bow, worst):
    fractions = np.array([0.1, 0.25, 0.5, 0.75, 1.0])
    frequencies = 1e6 * fractions + 1e3 * np.array(bow)
    assert measure.inl_pct(fractions, frequencies) == pytest.approx(100 * worst * 1e3 / 1e6, rel=1e-6)


def test_inl_garbled():
    with pytest.raises(MeasurementError):
        measure.inl_pct([0.1, 0.5, 1.0], [1e5, float("nan"), 1e6])
    with pytest.raises(MeasurementError):
        measure.inl_pct([0.1, 0.5], [1e5, 5e5])


def test_white_current_noise_window():
    density = 4e-25
    period = 1e-6
    capacitance = 2.5e-12
    frequencies = np.logspace(0, 12, 12 * 400 + 1)
    expected = math.sqrt(density * period / 2) / capacitance
    got = measure.charge_window_rms(frequencies, np.full_like(frequencies, density), period, capacitance)
    assert got == pytest.approx(expected, rel=0.02)
    held = density / (2 * math.pi * frequencies * capacitance) ** 2
    assert measure.held_ramp_rms(frequencies, held, period) == pytest.approx(expected, rel=0.02)


def test_flat_ramp_noise_over_three_reversals():
    # flat density S up to B far above 1/T: the period's second difference v(t0) - 2 v(t0 + T/2) + v(t0 + T)
    # has the variance (1 + 4 + 1) S B, since the three samples are independent
    density = 1e-14
    period = 1e-6
    bandwidth = 1e9
    frequencies = np.logspace(0, 10, 10 * 400 + 1)
    held = np.where(frequencies <= bandwidth, density, 0.0)
    got = measure.held_ramp_rms(frequencies, held, period)
    assert got == pytest.approx(math.sqrt(6 * density * bandwidth), rel=0.02)


def test_flat_ramp_noise_below_the_period():
    # flat density S up to B = 2.5/T, where the weight 16 sin^4(pi f T/2) ripples and is integrated
    # point by point: its integral from 0 to B is 6 B - 8 sin(pi B T)/(pi T) + sin(2 pi B T)/(pi T)
    density = 1e-14
    period = 1e-6
    bandwidth = 2.5 / period
    frequencies = np.linspace(0, 3 / period, 30001)[1:]
    held = np.where(frequencies <= bandwidth, density, 0.0)
    weight = (6 * bandwidth - 8 * math.sin(math.pi * bandwidth * period) / (math.pi * period)
              + math.sin(2 * math.pi * bandwidth * period) / (math.pi * period))
    got = measure.held_ramp_rms(frequencies, held, period)
    assert got == pytest.approx(math.sqrt(density * weight), rel=0.01)


def test_window_removes_sweep_start():
    frequencies = np.logspace(2, 12, 10 * 400 + 1)
    held = 4e-25 / (2 * math.pi * frequencies * 2.5e-12) ** 2
    low = measure.held_ramp_rms(frequencies, held, 1e-6, start=100)
    high = measure.held_ramp_rms(frequencies, held, 1e-6, start=1e4)
    assert abs(low - high) / low < 0.01
    assert measure.spot_rms(frequencies, held, start=100) > 5 * measure.spot_rms(frequencies, held, start=1e4)


def test_spectrum_garbled():
    with pytest.raises(MeasurementError):
        measure.held_ramp_rms([1, 2, 2], [1, 1, 1], 1e-6)
    with pytest.raises(MeasurementError):
        measure.held_ramp_rms([1, 2, 3], [1, -1, 1], 1e-6)
    with pytest.raises(MeasurementError):
        measure.held_ramp_rms([1, 2, 3], [1, 1, 1], 1e-6, start=10)


def test_cycle_jitter_independent_thresholds():
    # independent threshold noise sigma (referred to the triangle) at the three reversals of a period
    # enters as 2 n1 - n0 - n2, whose variance is 6 sigma^2
    sigma = 0.4e-3
    slope = 3.3e6
    assert measure.cycle_jitter(0.0, sigma / 1.5, 1.5, slope) == pytest.approx(
        math.sqrt(6) * sigma / slope, rel=1e-9)


def test_cycle_jitter_independent_thresholds_sampled():
    # the same from samples: periods built from independent thresholds at their reversals
    rng = np.random.default_rng(22)
    sigma = 0.4e-3
    slope = 3.3e6
    thresholds = rng.normal(0.0, sigma, 2 * 20000 + 1)
    lower, upper = thresholds[0::2], thresholds[1::2]
    periods = (2 * upper - lower[:-1] - lower[1:]) / slope
    expected = measure.cycle_jitter(0.0, sigma, 1.0, slope)
    assert np.std(periods) == pytest.approx(expected, rel=0.02)


def test_cycle_jitter():
    got = measure.cycle_jitter(0.2e-3, 0.4e-3, 1.5, 3.3e6)
    assert got == pytest.approx(math.sqrt(0.04e-6 + 6 * 0.36e-6) / 3.3e6, rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.cycle_jitter(1e-3, 1e-3, 1.5, -3.3e6)


@pytest.mark.parametrize("overshoot, margin", [(0.0432, 65.5), (0.163, 51.8), (0.0, 76.3)])
def test_phase_margin_from_overshoot(overshoot, margin):
    assert measure.phase_margin_from_overshoot(overshoot) == pytest.approx(margin, abs=0.2)


def second_order_step(zeta, step, times):
    natural = 2 * math.pi * 1e4
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    response = 1 - np.exp(-zeta * natural * times) * np.sin(damped * times + phase) / math.sqrt(1 - zeta ** 2)
    return step * response


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_step_overshoot_either_sign(step):
    times = np.linspace(0, 2e-3, 20001)
    response = second_order_step(0.5, step, times)
    before = np.linspace(-1e-4, -1e-6, 10)
    values = np.concatenate((np.zeros(10), response)) + 1.65
    overshoot = measure.step_overshoot(np.concatenate((before, times)), values, 0.0)
    assert overshoot == pytest.approx(0.163, abs=0.002)
    assert measure.phase_margin_from_overshoot(overshoot) == pytest.approx(51.8, abs=0.5)


def test_waveform_garbled():
    with pytest.raises(MeasurementError):
        measure.frequency([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.frequency([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.frequency([0, 1, 2, 3], [0, 1, 0, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_ramp_slopes_unequal_both_ways():
    times = np.linspace(0, 10e-6, 100001)
    phase = (times * 1e6) % 1.0
    up, down = 3.0e6, 2.0e6
    rise_time = 1.0 / (1 + up / down) * 1e-6
    values = np.where(phase * 1e-6 < rise_time, phase * 1e-6 * up, rise_time * up - (phase * 1e-6 - rise_time) * down)
    rise, fall = measure.ramp_slopes(times, values, 0.5, 1.0)
    assert rise == pytest.approx(up, rel=1e-3)
    assert fall == pytest.approx(down, rel=1e-3)
    rise, fall = measure.ramp_slopes(times, values.max() - values, 0.5, 1.0)
    assert rise == pytest.approx(down, rel=1e-3)
    assert fall == pytest.approx(up, rel=1e-3)


def test_loop_delay():
    assert measure.loop_delay(1.65 + 2 * 3.3e6 * 4e-9, 1.65, 3.3e6) == pytest.approx(4e-9)
    with pytest.raises(MeasurementError):
        measure.loop_delay(1.7, 1.65, 0.0)


def test_turning_points_ignore_switching_kick():
    times = np.linspace(0, 8e-6, 160001)
    peak_to_peak = 1.7
    _, tri = triangle(1e6, 1.65, peak_to_peak / 2, 8, points=20000)
    tri = tri[:len(times)]
    phase = (times * 1e6) % 1.0
    kick = 0.07 * np.exp(-((phase - 0.502) * 1e6 / 3e-3) ** 2 / 2)
    peaks, troughs = measure.turning_points(times, tri + kick, 1.65 - 0.5, 1.65 + 0.5)
    assert np.mean(peaks) == pytest.approx(1.65 + peak_to_peak / 2, abs=1e-3)
    assert np.mean(troughs) == pytest.approx(1.65 - peak_to_peak / 2, abs=1e-3)
    assert (tri + kick).max() > 1.65 + peak_to_peak / 2 + 0.05


def test_turning_points_need_a_reversal():
    times = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        measure.turning_points(times, times * 3e6, 0.5, 2.5)


def test_period_edges_bound_whole_periods():
    times, values = square(1e6, 0.5, 12, delay=0.3e-6)
    edges = measure.period_edges(times, values, 0.5, 2e-6, 8e-6)
    assert edges[0] == pytest.approx(2.3e-6, abs=1e-9)
    assert edges[-1] == pytest.approx(7.3e-6, abs=1e-9)
    assert len(edges) == 6


def test_period_edges_stopped_output_fails():
    times, values = square(1e6, 0.5, 12, delay=0.3e-6)
    values[times > 2.5e-6] = 0.0
    with pytest.raises(MeasurementError):
        measure.period_edges(times, values, 0.5, 2e-6, 8e-6)


def test_last_period_edges_end_before_stop():
    times, values = square(1e6, 0.5, 20, delay=0.3e-6)
    edges = measure.last_period_edges(times, values, 0.5, 15e-6, 8)
    assert len(edges) == 9
    assert edges[-1] == pytest.approx(14.3e-6, abs=1e-9)
    assert edges[0] == pytest.approx(6.3e-6, abs=1e-9)


def test_last_period_edges_too_few_fail():
    times, values = square(1e6, 0.5, 20, delay=0.3e-6)
    with pytest.raises(MeasurementError):
        measure.last_period_edges(times, values, 0.5, 8e-6, 8)


def test_interval_mean_of_a_ramp_and_a_step():
    times = np.linspace(0, 10e-6, 101)
    ramp = 2e5 * times
    assert measure.interval_mean(times, ramp, 2.05e-6, 6.05e-6) == pytest.approx(0.81, rel=1e-9)
    step = np.where(times < 4e-6, 1.0, -1.0)
    # +1 over 3 to 3.9 us, the step's one sample of slope, -1 over 4 to 7 us
    assert measure.interval_mean(times, step, 3e-6, 7e-6) == pytest.approx(-0.525, rel=1e-6)
    assert measure.interval_mean(times, -step, 3e-6, 7e-6) == pytest.approx(0.525, rel=1e-6)


def test_interval_mean_outside_or_empty_fails():
    times = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        measure.interval_mean(times, times, 5e-6, 11e-6)
    with pytest.raises(MeasurementError):
        measure.interval_mean(times, times, 5e-6, 5e-6)


@pytest.mark.parametrize("first, second", [(3.0, -1.0), (-1.0, 3.0)])
def test_interval_peak_to_peak_either_order(first, second):
    times = np.linspace(0, 10e-6, 1001)
    values = 0.2 * np.sin(2 * math.pi * 1e6 * times)
    values[300] = first
    values[600] = second
    assert measure.interval_peak_to_peak(times, values, 2e-6, 8e-6) == pytest.approx(4.0)
    # the spikes lie outside this window, and its ends fall between samples
    assert measure.interval_peak_to_peak(times, values, 3.505e-6, 5.255e-6) == pytest.approx(0.4, rel=1e-3)


def test_interval_peak_to_peak_interpolates_the_ends():
    times = np.linspace(0, 10e-6, 11)
    values = 1e5 * times
    assert measure.interval_peak_to_peak(times, values, 2.5e-6, 4.25e-6) == pytest.approx(0.175)


def test_interval_peak_to_peak_garbled_fails():
    times = np.linspace(0, 10e-6, 11)
    values = 1e5 * times
    values[4] = np.nan
    with pytest.raises(MeasurementError):
        measure.interval_peak_to_peak(times, values, 2e-6, 6e-6)
    with pytest.raises(MeasurementError):
        measure.interval_peak_to_peak(times, 1e5 * times, 2e-6, 12e-6)
