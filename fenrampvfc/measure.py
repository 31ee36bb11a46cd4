"""Measurements on fenrampvfc waveforms and noise spectra."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError("time and value arrays differ in shape")
    if len(times) < 2:
        raise MeasurementError("waveform has fewer than two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("time does not increase")
    return times, values


def _window(times, start, stop):
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if stop <= start:
        raise MeasurementError("window is empty")
    return start, stop


def crossings(times, values, level, direction):
    """Times at which values cross level, by linear interpolation."""
    times, values = _waveform(times, values)
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"unknown direction {direction!r}")
    below = values < level
    if direction == "rise":
        index = np.where(below[:-1] & ~below[1:])[0]
    else:
        index = np.where(~below[:-1] & below[1:])[0]
    t0, t1 = times[index], times[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges_in(times, values, level, direction, start, stop, least):
    start, stop = _window(times, start, stop)
    edges = crossings(times, values, level, direction)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise MeasurementError(
            f"{len(edges)} {direction} edges between {start:g} and {stop:g} s, {least} needed")
    return edges


def frequency(times, values, level, start=None, stop=None):
    """Mean frequency over the whole periods between start and stop."""
    edges = _edges_in(times, values, level, "rise", start, stop, 2)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty_cycle_pct(times, values, level, start=None, stop=None):
    """High time over period, in %, over the whole periods in the window."""
    rises = _edges_in(times, values, level, "rise", start, stop, 2)
    falls = crossings(times, values, level, "fall")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise MeasurementError("a period does not hold exactly one falling edge")
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def period_means(times, values, edges):
    """Mean of values over each interval between successive edges.

    Returns the interval centres and the means."""
    times, values = _waveform(times, values)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two edges")
    if edges[0] < times[0] or edges[-1] > times[-1]:
        raise MeasurementError("edges lie outside the waveform")
    grid = np.union1d(times, edges)
    filled = np.interp(grid, times, values)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (filled[1:] + filled[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    return (edges[1:] + edges[:-1]) / 2, np.diff(at_edges) / np.diff(edges)


def period_edges(times, values, level, start=None, stop=None):
    """Rising edges in the window, which bound its whole periods."""
    return _edges_in(times, values, level, "rise", start, stop, 2)


def last_period_edges(times, values, level, stop, count):
    """Rising edges bounding the last count whole periods that end before stop."""
    edges = crossings(times, values, level, "rise")
    edges = edges[edges < stop]
    if len(edges) < count + 1:
        raise MeasurementError(f"{len(edges)} rising edges before {stop:g} s, {count + 1} needed")
    return edges[-count - 1:]


def interval_mean(times, values, start, stop):
    """Time average from start to stop, the ends interpolated."""
    if stop <= start:
        raise MeasurementError("window is empty")
    _, means = period_means(times, values, [start, stop])
    return float(means[0])


def interval_peak_to_peak(times, values, start, stop):
    """Largest less smallest value from start to stop, the ends interpolated."""
    times, values = _waveform(times, values)
    if stop <= start:
        raise MeasurementError("window is empty")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError("window lies outside the waveform")
    inside = values[(times > start) & (times < stop)]
    ends = np.interp([start, stop], times, values)
    every = np.concatenate((inside, ends))
    return float(every.max() - every.min())


def settling_time(times, values, final, tolerance):
    """First time after which every value stays within tolerance of final."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) == 0 or times.shape != values.shape:
        raise MeasurementError("no samples, or arrays differ in shape")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    outside = np.where(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(values) - 1:
        raise MeasurementError("the last sample is still outside the tolerance")
    return float(times[outside[-1] + 1])


def inl_pct(fractions, frequencies):
    """Largest deviation from the least-squares line, in % of its full-scale value."""
    fractions = np.asarray(fractions, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if fractions.shape != frequencies.shape or len(fractions) < 3:
        raise MeasurementError("INL needs at least three matching points")
    if not (np.all(np.isfinite(fractions)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("INL input holds a non-finite value")
    slope, offset = np.polyfit(fractions, frequencies, 1)
    full_scale = slope * 1.0 + offset
    if full_scale <= 0:
        raise MeasurementError("best-fit line has no positive full scale")
    residual = frequencies - (slope * fractions + offset)
    return float(100.0 * np.max(np.abs(residual)) / full_scale)


def reversal_weight(frequencies, period):
    """|1 - 2 exp(-j pi f T) + exp(-j 2 pi f T)|^2 = 16 sin^4(pi f T/2), the weight of the second
    difference over one period of the triangle, averaged to 6 where it ripples faster than the grid.

    The switch lies at f T = 4, a zero of the weight, where its integral from zero equals 6 f."""
    frequencies = np.asarray(frequencies, dtype=float)
    weight = 16.0 * np.sin(math.pi * frequencies * period / 2) ** 4
    return np.where(frequencies * period > 4.0, 6.0, weight)


def _spectrum(frequencies, density, start):
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise MeasurementError("spectrum arrays differ in shape or are too short")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum holds a non-finite value")
    if np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise MeasurementError("spectrum is not increasing in frequency, or has a negative density")
    if start is not None:
        if start < frequencies[0] or start >= frequencies[-1]:
            raise MeasurementError(f"sweep start {start:g} Hz lies outside the spectrum")
        keep = frequencies >= start
        frequencies, density = frequencies[keep], density[keep]
    return frequencies, density


def held_ramp_rms(frequencies, voltage_density, period, start=None):
    """RMS of the held integrator output's share in one period of the triangle, in volts at TRI.

    voltage_density is the output noise (V^2/Hz, one-sided) of the integrator with its ramp frozen.
    Each ramp starts where the last reversal left it, so with v(t) that noise the period between
    like edges carries v(t0) - 2 v(t0 + T/2) + v(t0 + T) over the slope, and the weight on v's density
    is 16 sin^4(pi f T/2), 6 on average for noise that ripples faster than 1/T. For white current
    into C1 (a random walk in v) it gives S T / (2 C^2)."""
    frequencies, density = _spectrum(frequencies, voltage_density, start)
    integrand = density * reversal_weight(frequencies, period)
    return math.sqrt(np.trapezoid(integrand, frequencies))


def charge_window_rms(frequencies, current_density, period, capacitance, start=None):
    """held_ramp_rms of the voltage that a noise current (A^2/Hz, one-sided) puts on a capacitor."""
    frequencies, density = _spectrum(frequencies, current_density, start)
    voltage = density / (2 * math.pi * frequencies * capacitance) ** 2
    return held_ramp_rms(frequencies, voltage, period)


def spot_rms(frequencies, voltage_density, start=None):
    """RMS of a voltage noise density over the sweep."""
    frequencies, density = _spectrum(frequencies, voltage_density, start)
    return math.sqrt(np.trapezoid(density, frequencies))


def cycle_jitter(ramp_rms, node_rms, node_gain, slope):
    """Cycle jitter (s) of a full period between like edges.

    ramp_rms is held_ramp_rms at the period. node_rms is node X's own noise at its threshold and
    node_gain refers it to the triangle (1 + R5/R6). A period holds three reversals, n0 and n2 at one
    threshold and n1 at the other, and their noise enters as 2 n1 - n0 - n2: for noise independent
    from one reversal to the next and alike at both thresholds that is sqrt(6) times its rms. This is
    the bound for uncorrelated noise; noise slower than half a period cancels in part."""
    if slope <= 0:
        raise MeasurementError("ramp slope must be positive")
    total = math.sqrt(ramp_rms ** 2 + 6 * (node_gain * node_rms) ** 2)
    return total / slope


def phase_margin_from_overshoot(overshoot):
    """Phase margin, in degrees, of the second-order loop that gives this step overshoot (a fraction).

    No overshoot returns the margin at critical damping, a lower bound."""
    if not math.isfinite(overshoot):
        raise MeasurementError("overshoot is not finite")
    if overshoot >= 1:
        return 0.0
    if overshoot <= 0:
        zeta = 1.0
    else:
        logarithm = math.log(overshoot)
        zeta = -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


def step_overshoot(times, values, step_time):
    """Overshoot of a step response as a fraction of the step, either sign of step."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise MeasurementError("arrays differ in shape")
    before = values[times < step_time]
    after = values[times >= step_time]
    if len(before) < 1 or len(after) < 4:
        raise MeasurementError("too few samples around the step")
    initial = before[-min(len(before), 3):].mean()
    final = after[-max(1, len(after) // 5):].mean()
    step = final - initial
    if step == 0:
        raise MeasurementError("the response has no step")
    peak = after.max() if step > 0 else after.min()
    return float(max(0.0, (peak - final) / step))


def ramp_slopes(times, values, low, high, start=None, stop=None):
    """Mean rising and falling slopes (V/s) between two levels, from whole ramps in the window."""
    times, values = _waveform(times, values)
    start, stop = _window(times, start, stop)
    slopes = {}
    for direction, first, second in (("rise", low, high), ("fall", high, low)):
        begins = crossings(times, values, first, direction)
        ends = crossings(times, values, second, direction)
        begins = begins[(begins >= start) & (begins <= stop)]
        spans = []
        for begin in begins:
            after = ends[(ends > begin) & (ends <= stop)]
            if len(after):
                spans.append(after[0] - begin)
        if not spans:
            raise MeasurementError(f"no whole {direction} ramp from {first} V to {second} V in the window")
        slopes[direction] = (high - low) / float(np.mean(spans))
    return slopes["rise"], slopes["fall"]


def loop_delay(peak_to_peak, hysteresis, slope):
    """Delay of each reversal, from the triangle's overshoot beyond the hysteresis."""
    if slope <= 0:
        raise MeasurementError("ramp slope must be positive")
    return (peak_to_peak - hysteresis) / (2 * slope)


def _ramp_fits(times, values, first, second, direction, start, stop):
    begins = crossings(times, values, first, direction)
    ends = crossings(times, values, second, direction)
    fits = []
    for begin in begins[(begins >= start) & (begins <= stop)]:
        after = ends[(ends > begin) & (ends <= stop)]
        if not len(after):
            continue
        inside = (times >= begin) & (times <= after[0])
        if np.count_nonzero(inside) < 3:
            raise MeasurementError("too few samples on a ramp to fit a line")
        slope, offset = np.polyfit(times[inside], values[inside], 1)
        fits.append((begin, slope, offset))
    return fits


def turning_points(times, values, low, high, start=None, stop=None):
    """Peaks and troughs where lines fitted to successive ramps between low and high meet.

    Kicks and rounding at the reversals do not move them."""
    times, values = _waveform(times, values)
    start, stop = _window(times, start, stop)
    rising = _ramp_fits(times, values, low, high, "rise", start, stop)
    falling = _ramp_fits(times, values, high, low, "fall", start, stop)
    points = {"peak": [], "trough": []}
    for kind, firsts, seconds in (("peak", rising, falling), ("trough", falling, rising)):
        for begin, slope, offset in firsts:
            later = [fit for fit in seconds if fit[0] > begin]
            if not later:
                continue
            _, next_slope, next_offset = later[0]
            if slope == next_slope:
                raise MeasurementError("two successive ramps are parallel")
            meet = (next_offset - offset) / (slope - next_slope)
            points[kind].append(slope * meet + offset)
    if not points["peak"] or not points["trough"]:
        raise MeasurementError("no whole reversal in the window")
    return np.array(points["peak"]), np.array(points["trough"])
