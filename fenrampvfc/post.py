"""Figures of the benches, from what their decks wrote in $SIGNOFF_DIR.

python3 -m fenrampvfc.post BENCH
"""

import os
import sys

import numpy as np

from . import measure
from .data import read_wrdata, report, run_folder
from .measure import MeasurementError

ENABLE_S = 2e-6
FULL_SCALE_HZ = 1e6
MEAN_TOLERANCE_V = 0.020

FULL_WINDOW_S = (82e-6, 92e-6)
MID_WINDOW_S = (95e-6, 105e-6)

STARTUP_VECTORS = ["tri", "fout_h", "fout", "done", "trim0", "trim1", "trim2", "trim3", "trim4",
                   "vdd", "vddl", "ve", "sw", "shifter", "sel_h", "preset"]


def trim_code(vectors, vddl, index=-1):
    return sum(int(vectors[f"trim{bit}"][index] > vddl / 2) << bit for bit in range(5))


def mean_settling(times, tri, fout_h, vdd, start, final_window):
    """Settling of the period-averaged triangle mean to its value over final_window."""
    edges = measure.crossings(times, fout_h, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= final_window[1])]
    centres, means = measure.period_means(times, tri, edges)
    last = (centres >= final_window[0]) & (centres <= final_window[1])
    if not np.any(last):
        raise MeasurementError("no whole period in the final window")
    final = means[last].mean()
    upto = centres <= final_window[1]
    return measure.settling_time(centres[upto], means[upto], final, MEAN_TOLERANCE_V), final


def calibration_figures(times, vectors, vdd, vddl):
    done = measure.crossings(times, vectors["done"], vddl / 2, "rise")
    if len(done) == 0:
        raise MeasurementError("done never rose")
    report("done_us", (done[0] - ENABLE_S) * 1e6)

    settled, _ = mean_settling(times, vectors["tri"], vectors["fout_h"], vdd, ENABLE_S, FULL_WINDOW_S)
    report("mean_settle_us", (settled - ENABLE_S) * 1e6)

    report("fs_freq_mhz", measure.frequency(times, vectors["fout"], vddl / 2, *FULL_WINDOW_S) / 1e6)
    mid = measure.frequency(times, vectors["fout"], vddl / 2, *MID_WINDOW_S)
    report("mid_error_pct", 100 * (mid - FULL_SCALE_HZ / 2) / FULL_SCALE_HZ)
    report("trim_code", trim_code(vectors, vddl))


def startup(folder):
    times, vectors = read_wrdata(os.path.join(folder, "startup.txt"), STARTUP_VECTORS)
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    vddl = float(np.median(vectors["vddl"][times > 10e-6]))

    calibration_figures(times, vectors, vdd, vddl)
    report("td_ns", 1e9 * reversal_delay(times, vectors["tri"], vdd, *FULL_WINDOW_S))
    report("gate_max_supply_v", vectors["vdd"].max())
    report("gate_max_ve_v", vectors["ve"].max())
    report("gate_max_switch_v", vectors["sw"].max())
    report("gate_max_shifter_v", vectors["shifter"].max())
    report("gate_max_select_v", vectors["sel_h"].max())


def reversal_delay(times, tri, vdd, start, stop):
    rise, fall = measure.ramp_slopes(times, tri, vdd * 0.4, vdd * 0.6, start, stop)
    peaks, troughs = measure.turning_points(times, tri, vdd * 0.4, vdd * 0.6, start, stop)
    return measure.loop_delay(peaks.mean() - troughs.mean(), vdd / 2, (rise + fall) / 2)


def fullscale_figures(folder, name):
    times, vectors = read_wrdata(os.path.join(folder, f"{name}.txt"),
                                 ["tri", "fout_h", "fout", "vdd", "vddl", "vmid", "supply"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    vddl = float(np.median(vectors["vddl"][times > 10e-6]))
    stop = times[-1]
    start = stop - 10e-6
    return times, vectors, vdd, vddl, start, stop


def triangle_offset(times, vectors, vdd, start, stop):
    edges = measure.crossings(times, vectors["fout_h"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    _, means = measure.period_means(times, vectors["tri"], edges)
    return float(means.mean()) - vdd / 2


def fullscale(folder):
    times, vectors, vdd, vddl, start, stop = fullscale_figures(folder, "fullscale")
    report("freq_mhz", measure.frequency(times, vectors["fout"], vddl / 2, start, stop) / 1e6)
    report("duty_pct", measure.duty_cycle_pct(times, vectors["fout"], vddl / 2, start, stop))
    window = (times >= start) & (times <= stop)
    report("supply_ma", np.trapezoid(vectors["supply"][window], times[window]) / (times[window][-1] - times[window][0]) * 1e3)
    report("mean_offset_mv", 1e3 * triangle_offset(times, vectors, vdd, start, stop))

    rise, fall = measure.ramp_slopes(times, vectors["tri"], vdd * 0.4, vdd * 0.6, start, stop)
    report("slope_mismatch_pct", 100 * (rise - fall) / ((rise + fall) / 2))
    report("td_ns", 1e9 * reversal_delay(times, vectors["tri"], vdd, start, stop))


C2_F = 20e-12
# the slow OTA's transconductance at full scale, tt, from the compensation cell alone with TRI driven at
# 1 MHz: it sees the triangle through its filter, where it is linear at 92 nS
SLOW_GM_S = 92e-9
MISMATCH_FAST_S = (25e-6, 35e-6)
MISMATCH_SLOW_S = (47e-6, 60e-6)


def held_periods(times, tri, vd, fout_h, level, window):
    """Period centres, triangle means, and the OTA's current into C2 from vd's period means."""
    edges = measure.crossings(times, fout_h, level, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) < 6:
        raise MeasurementError(f"{len(edges)} rising edges between {window[0]:g} and {window[1]:g} s, 6 needed")
    centres, means = measure.period_means(times, tri, edges)
    _, held = measure.period_means(times, vd, edges)
    # vd's period means follow a smooth settling curve; a cubic gives its slope at each centre
    shift = centres - centres.mean()
    current = C2_F * np.polyval(np.polyder(np.polyfit(shift, held, 3)), shift)
    return centres, means, current


def fast_balance(times, tri, vd, fout_h, level, window):
    """Mean at which the settling fast loop's current would vanish, from a line of current against mean.

    The fitted slope is the loop's own transconductance, which the settling makes visible."""
    _, means, current = held_periods(times, tri, vd, fout_h, level, window)
    if np.ptp(means) < 2e-3:
        raise MeasurementError("the fast loop moved under 2 mV in its window, too little to fit")
    slope, offset = np.polyfit(means, current, 1)
    if slope >= 0:
        raise MeasurementError("the fast loop's current does not fall as its mean rises")
    return -offset / slope, -slope


def slow_balance(times, tri, vd, fout_h, level, window):
    """Mean plus the period-averaged current over the slow transconductance."""
    _, means, current = held_periods(times, tri, vd, fout_h, level, window)
    return float(means.mean() + current.mean() / SLOW_GM_S), float(current.mean())


def mismatch(folder):
    times, vectors = read_wrdata(os.path.join(folder, "mismatch.txt"), ["tri", "fout_h", "vd", "vdd"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    level = vdd / 2
    fast, gm = fast_balance(times, vectors["tri"], vectors["vd"], vectors["fout_h"], level, MISMATCH_FAST_S)
    slow, current = slow_balance(times, vectors["tri"], vectors["vd"], vectors["fout_h"], level, MISMATCH_SLOW_S)
    fast, slow = fast - vdd / 2, slow - vdd / 2
    report("mean_fast_mv", 1e3 * fast)
    report("mean_slow_mv", 1e3 * slow)
    report("gm_fast_us", 1e6 * gm)
    report("current_slow_pa", 1e12 * current)
    report("mean_offset_mv", 1e3 * (fast if abs(fast) >= abs(slow) else slow))


LINEARITY_STEPS = [(1.0, 30e-6), (0.75, 40e-6), (0.5, 54e-6), (0.25, 78e-6), (0.1, 138e-6)]


def linearity(folder):
    times, vectors = read_wrdata(os.path.join(folder, "linearity.txt"), ["fout_h", "vdd"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    fractions, frequencies = [], []
    for fraction, end in LINEARITY_STEPS:
        # three periods before the step ends, with a quarter period spare for the edge search
        span = 3.25 / (fraction * FULL_SCALE_HZ)
        frequencies.append(measure.frequency(times, vectors["fout_h"], vdd / 2, end - span, end))
        fractions.append(fraction)
        report(f"freq_{round(fraction * 100)}_khz", frequencies[-1] / 1e3)
    report("inl_pct", measure.inl_pct(fractions, frequencies))


LOOP_STEP_S = 150e-6


def loop(folder):
    times, vectors = read_wrdata(os.path.join(folder, "loop.txt"), ["tri", "fout_h", "vdd", "ve"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    edges = measure.crossings(times, vectors["fout_h"], vdd / 2, "rise")
    edges = edges[edges >= LOOP_STEP_S - 60e-6]
    centres, means = measure.period_means(times, vectors["tri"], edges)
    overshoot = measure.step_overshoot(centres, means, LOOP_STEP_S)
    report("overshoot_pct", 100 * overshoot)
    report("phase_margin_deg", measure.phase_margin_from_overshoot(overshoot))
    report("mean_before_step_mv", 1e3 * (means[centres < LOOP_STEP_S].mean() - vdd / 2))


JITTER_STARTS_HZ = (100.0, 1e4)
COUPLING_BAND_HZ = 1e3


def jitter(folder):
    frequencies, tri = read_wrdata(os.path.join(folder, "jitter_tri.txt"), ["density"])
    node_frequencies, node = read_wrdata(os.path.join(folder, "jitter_node.txt"), ["density"])
    if not np.array_equal(frequencies, node_frequencies):
        raise MeasurementError("the two noise sweeps do not share one frequency grid")
    _, supply = read_wrdata(os.path.join(folder, "jitter_vdd.txt"), ["vdd"])
    vdd = float(supply["vdd"][0])
    tri_density = tri["density"] ** 2
    # node X also carries the held triangle through R6/(R5+R6); that share is taken from the low band,
    # where the held triangle is larger than anything else by orders, and only X's own noise is kept
    band = frequencies <= COUPLING_BAND_HZ
    if np.count_nonzero(band) < 3 or np.any(tri["density"][band] <= 0):
        raise MeasurementError("no usable band below 1 kHz to find node X's coupling")
    coupling = float(np.median(node["density"][band] / tri["density"][band]))
    node_density = np.clip(node["density"] ** 2 - coupling ** 2 * tri_density, 0.0, None)
    node_gain = 1 / coupling
    slope = vdd * FULL_SCALE_HZ
    estimates = []
    for start in JITTER_STARTS_HZ:
        ramp = measure.held_ramp_rms(frequencies, tri_density, 1 / FULL_SCALE_HZ, start)
        spot = measure.spot_rms(frequencies, node_density, start)
        estimates.append(measure.cycle_jitter(ramp, spot, node_gain, slope))
    ramp = measure.held_ramp_rms(frequencies, tri_density, 1 / FULL_SCALE_HZ, JITTER_STARTS_HZ[0])
    spot = measure.spot_rms(frequencies, node_density, JITTER_STARTS_HZ[0])
    report("ramp_noise_mv", ramp * 1e3)
    report("node_noise_mv", spot * node_gain * 1e3)
    report("node_coupling", coupling)
    report("jitter_ps", estimates[0] * 1e12)
    report("jitter_start_shift_pct", 100 * abs(estimates[1] - estimates[0]) / estimates[0])


def whole_periods(times, fout_h, level, start, stop, count):
    """Rising edges bounding count whole periods from the first rising edge after start."""
    edges = measure.crossings(times, fout_h, level, "rise")
    edges = edges[(edges > start) & (edges <= stop)]
    if len(edges) < count + 1:
        raise MeasurementError(
            f"{len(edges)} rising edges between {start:g} and {stop:g} s, {count + 1} needed")
    return edges[:count + 1]


def period_frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


# fraction of full scale, its step's start and end (s), whole periods measured; as in the deck
LOW_INPUT_STEPS = [(1.0, 51e-6, 56e-6, 3), (0.75, 56e-6, 63e-6, 3), (0.5, 63e-6, 74e-6, 3),
                   (0.25, 74e-6, 95e-6, 3), (0.1, 95e-6, 147e-6, 3), (0.05, 147e-6, 251e-6, 3),
                   (0.025, 251e-6, 361e-6, 1), (0.01, 361e-6, 661e-6, 1)]


def low_input(folder):
    times, vectors = read_wrdata(os.path.join(folder, "low_input.txt"), ["fout_h", "ve", "vdd", "vd"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    fractions, frequencies = [], []
    for fraction, start, stop, count in LOW_INPUT_STEPS:
        edges = whole_periods(times, vectors["fout_h"], vdd / 2, start, stop, count)
        fractions.append(fraction)
        frequencies.append(period_frequency(edges))
        name = f"{fraction * 100:g}".replace(".", "p")
        report(f"freq_{name}_khz", frequencies[-1] / 1e3)
    report("inl_pct", measure.inl_pct(fractions, frequencies))

    # ripple over the whole periods measured at the lowest input
    window = (times >= edges[0]) & (times <= edges[-1])
    report("ve_ripple_mv", 1e3 * np.ptp(vectors["ve"][window]))
    report("vd_ripple_mv", 1e3 * np.ptp(vectors["vd"][window]))
    report("ve_mean_v", float(np.mean(vectors["ve"][window])))


RETURN_S = 330e-6
# slow mode, half scale, in the first run
REFERENCE_S = (47e-6, 62e-6)
SETTLED_AFTER_S = 20e-6
ZERO_RETURN_PERIODS = 5
OPAMP_HEADROOM_V = 0.4


def first_edges(times, values, level, after, count):
    """The first count crossings of level, either way, after a time."""
    edges = np.sort(np.concatenate([measure.crossings(times, values, level, "rise"),
                                    measure.crossings(times, values, level, "fall")]))
    edges = edges[edges > after]
    if len(edges) < count:
        raise MeasurementError(f"{len(edges)} output edges after {after:g} s, {count} needed")
    return edges[:count]


def zero_return(folder):
    times, vectors = read_wrdata(os.path.join(folder, "zero_return.txt"), ["fout_h", "tri", "ve", "vdd", "vd"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    level = vdd / 2

    settled_times, settled_vectors = read_wrdata(os.path.join(folder, "zero_return_settled.txt"), ["fout_h", "vdd"])
    reference = whole_periods(settled_times, settled_vectors["fout_h"], level, REFERENCE_S[0], REFERENCE_S[1],
                              ZERO_RETURN_PERIODS)
    settled = period_frequency(reference)

    held = times <= RETURN_S
    report("ve_hold_v", float(vectors["ve"][held][-1]))
    report("vd_hold_v", float(vectors["vd"][held][-1]))

    # the first two reversals after the return sit on the thresholds that the hold left
    edges = first_edges(times, vectors["fout_h"], level, RETURN_S, 3)
    report("first_edge_us", 1e6 * (edges[0] - RETURN_S))
    window = (times >= RETURN_S) & (times <= edges[2])
    high = float(vectors["tri"][window].max())
    low = float(vectors["tri"][window].min())
    report("tri_high_v", high)
    report("tri_low_v", low)
    report("swing_margin_v", min(vdd - OPAMP_HEADROOM_V - high, low - OPAMP_HEADROOM_V))

    # the period under way 20 us after the return
    rises = measure.crossings(times, vectors["fout_h"], level, "rise")
    later = RETURN_S + SETTLED_AFTER_S
    begun, ended = rises[rises <= later], rises[rises > later]
    if not len(begun) or not len(ended) or begun[-1] <= RETURN_S:
        raise MeasurementError("no whole period under way 20 us after the return")
    report("freq_settled_khz", settled / 1e3)
    report("freq_error_pct", 100 * (1 / (ended[0] - begun[-1]) - settled) / settled)


SEQUENCING_VECTORS = ["tri", "fout_h", "fout", "done", "trim0", "trim1", "trim2", "trim3", "trim4",
                      "vdd", "vddl", "ve", "preset"]


def sequencing(folder):
    """Startup figures with EN raised before the analog supply."""
    times, vectors = read_wrdata(os.path.join(folder, "sequencing.txt"), SEQUENCING_VECTORS)
    # the analog supply is still down early in this run, so both rails are read in the full-scale window
    window = (times >= FULL_WINDOW_S[0]) & (times <= FULL_WINDOW_S[1])
    if not np.any(window):
        raise MeasurementError("the run ends before the full-scale window")
    vdd = float(np.median(vectors["vdd"][window]))
    vddl = float(np.median(vectors["vddl"][window]))

    calibration_figures(times, vectors, vdd, vddl)


BENCHES = {"startup": startup, "jitter": jitter, "fullscale": fullscale, "mismatch": mismatch,
           "linearity": linearity, "loop": loop, "low_input": low_input,
           "zero_return": zero_return, "sequencing": sequencing}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
