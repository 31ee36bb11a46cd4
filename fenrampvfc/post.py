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

# source resistors of the fixture and the input decks
VIN_SOURCE_OHM = 1e3
VFS_SOURCE_OHM = 1e3
VMID_SOURCE_OHM = 500.0

FULL_WINDOW_S = (82e-6, 92e-6)
# vd held over 92 to 117 us, after the full-scale window, then half scale
BALANCE_START_S = 92e-6
BALANCE_END_S = 117e-6
MID_WINDOW_S = (120e-6, 130e-6)

STARTUP_VECTORS = ["tri", "fout_h", "fout", "done", "trim0", "trim1", "trim2", "trim3", "trim4",
                   "vdd", "vddl", "ve", "sw", "shifter", "sel_h", "preset", "vd", "held", "vfs_source", "vfs"]
# the logic's count window at a trial code
SEARCH_PERIODS = 8


def trim_code(vectors, vddl, index=-1):
    return sum(int(vectors[f"trim{bit}"][index] > vddl / 2) << bit for bit in range(5))


def mean_settling(times, tri, fout_h, vdd, start, stop, final):
    """Settling of the period-averaged triangle mean to final over the free run from start to stop."""
    edges = measure.crossings(times, fout_h, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    centres, means = measure.period_means(times, tri, edges)
    return measure.settling_time(centres, means, final, MEAN_TOLERANCE_V)


def calibration_figures(times, vectors, vdd, vddl):
    done = measure.crossings(times, vectors["done"], vddl / 2, "rise")
    if len(done) == 0:
        raise MeasurementError("done never rose")
    report("done_us", (done[0] - ENABLE_S) * 1e6)

    # final is the slow mode's settled mean, estimated from vd held after the full-scale window
    final, _, current = held_estimate(times, vectors["tri"], vectors["held"], vectors["fout_h"], vdd / 2,
                                      BALANCE_END_S)
    report("mean_final_mv", 1e3 * (final - vdd / 2))
    report("current_held_pa", 1e12 * current)
    settled = mean_settling(times, vectors["tri"], vectors["fout_h"], vdd, ENABLE_S, BALANCE_START_S, final)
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
    search_load(times, vectors, vdd, vddl)


def search_load(times, vectors, vdd, vddl):
    """VFS pin current over the last eight whole periods before DONE, with SEL high throughout."""
    done = measure.crossings(times, vectors["done"], vddl / 2, "rise")
    if len(done) == 0:
        raise MeasurementError("done never rose")
    edges = measure.last_period_edges(times, vectors["fout_h"], vdd / 2, done[0], SEARCH_PERIODS)
    span = (times >= edges[0]) & (times <= edges[-1])
    if np.any(vectors["sel_h"][span] < vdd / 2):
        raise MeasurementError(f"SEL is not high throughout the last {SEARCH_PERIODS} periods before DONE")
    current = (vectors["vfs_source"] - vectors["vfs"]) / VFS_SOURCE_OHM
    report("vfs_current_ua", 1e6 * measure.interval_mean(times, current, edges[0], edges[-1]))


def reversal_delay(times, tri, vdd, start, stop):
    rise, fall = measure.ramp_slopes(times, tri, vdd * 0.4, vdd * 0.6, start, stop)
    peaks, troughs = measure.turning_points(times, tri, vdd * 0.4, vdd * 0.6, start, stop)
    return measure.loop_delay(peaks.mean() - troughs.mean(), vdd / 2, (rise + fall) / 2)


def triangle_offset(times, tri, fout_h, vdd, start, stop):
    edges = measure.crossings(times, fout_h, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    _, means = measure.period_means(times, tri, edges)
    return float(means.mean()) - vdd / 2


# the slow path's transconductance from the mean to the current into vd: 90 nS at tt, 96 nS at ss_cold
# and about 78 nS at ss_hot from two held levels (code 14, outside CI); fullscale prints it at every corner
SLOW_GM_S = 88e-9
HELD_READ_S = 4e-6
HELD_SECOND_READ_S = 5e-6


def held_point(times, tri, held, fout_h, level, window):
    """Triangle mean and the held current into vd, averaged over the whole periods in a window."""
    edges = measure.crossings(times, fout_h, level, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising edges between {window[0]:g} and {window[1]:g} s, 3 needed")
    _, means = measure.period_means(times, tri, edges)
    _, currents = measure.period_means(times, held, edges)
    return float(means.mean()), float(currents.mean())


def held_estimate(times, tri, held, fout_h, level, end):
    """Settled mean from one held level read just before end, through the slow transconductance."""
    mean, current = held_point(times, tri, held, fout_h, level, (end - HELD_READ_S, end))
    return mean + current / SLOW_GM_S, mean, current


def held_balance(times, tri, held, fout_h, level, first_end, second_end):
    """Mean at which the held current would vanish, from two held levels, and the slope.

    The held current is what the compensation drives into vd; it falls as the mean rises."""
    first = held_point(times, tri, held, fout_h, level, (first_end - HELD_READ_S, first_end))
    second = held_point(times, tri, held, fout_h, level, (second_end - HELD_SECOND_READ_S, second_end))
    (mean_first, current_first), (mean_second, current_second) = first, second
    if abs(mean_second - mean_first) < 2e-3:
        raise MeasurementError("the held levels moved the mean by under 2 mV")
    gm = (current_first - current_second) / (mean_second - mean_first)
    if gm <= 0:
        raise MeasurementError("the held current does not fall as the mean rises")
    return mean_first + current_first / gm, gm, current_first


FULLSCALE_WINDOW_S = (52e-6, 62e-6)
FULLSCALE_FAST_S = (36e-6, 40e-6)
# vd held at its own value over 62 to 92 us, then 15 mV higher until 127 us
FULLSCALE_HOLDS_S = (92e-6, 127e-6)


def window_figures(times, vectors, vdd, vddl, start, stop):
    report("freq_mhz", measure.frequency(times, vectors["fout"], vddl / 2, start, stop) / 1e6)
    report("duty_pct", measure.duty_cycle_pct(times, vectors["fout"], vddl / 2, start, stop))
    window = (times >= start) & (times <= stop)
    report("supply_ma", np.trapezoid(vectors["supply"][window], times[window]) / (times[window][-1] - times[window][0]) * 1e3)
    report("mean_offset_mv", 1e3 * triangle_offset(times, vectors["tri"], vectors["fout_h"], vdd, start, stop))
    # the VMID pin sits above VDD/2 by the current that the input divider and the ramp switch push into its source
    report("vmid_offset_mv", 1e3 * (np.trapezoid(vectors["vmid"][window], times[window])
                                    / (times[window][-1] - times[window][0]) - vdd / 2))

    rise, fall = measure.ramp_slopes(times, vectors["tri"], vdd * 0.4, vdd * 0.6, start, stop)
    report("slope_mismatch_pct", 100 * (rise - fall) / ((rise + fall) / 2))
    report("td_ns", 1e9 * reversal_delay(times, vectors["tri"], vdd, start, stop))


FULLSCALE_VECTORS = ["tri", "fout_h", "fout", "vdd", "vddl", "vmid", "supply"]
PIN_VECTORS = ["vin_source", "vin", "vmid_source", "ibias"]


def pin_figures(times, vectors, vdd, start, stop):
    """Loads of the analog pins over the whole periods in the window, currents into the pins positive."""
    edges = measure.period_edges(times, vectors["fout_h"], vdd / 2, start, stop)
    first, last = edges[0], edges[-1]
    vin_current = measure.interval_mean(times, (vectors["vin_source"] - vectors["vin"]) / VIN_SOURCE_OHM,
                                        first, last)
    report("vin_current_ua", 1e6 * vin_current)
    if vin_current <= 0:
        raise MeasurementError("VIN takes no current from its source, so it has no resistance to VMID")
    vin_above_vmid = measure.interval_mean(times, vectors["vin"] - vectors["vmid"], first, last)
    report("vin_resistance_kohm", 1e-3 * vin_above_vmid / vin_current)

    # vin's and vfs's sources sit on vmid_source, so the vmid source's own branch current is not the pin's
    vmid_current = (vectors["vmid_source"] - vectors["vmid"]) / VMID_SOURCE_OHM
    report("vmid_current_ua", 1e6 * measure.interval_mean(times, vmid_current, first, last))
    report("vmid_current_pp_ua", 1e6 * measure.interval_peak_to_peak(times, vmid_current, first, last))
    report("ibias_v", measure.interval_mean(times, vectors["ibias"], first, last))


def fullscale(folder):
    times, vectors = read_wrdata(os.path.join(folder, "fullscale.txt"),
                                 FULLSCALE_VECTORS + ["vd", "held"] + PIN_VECTORS)
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    vddl = float(np.median(vectors["vddl"][times > 10e-6]))
    window_figures(times, vectors, vdd, vddl, *FULLSCALE_WINDOW_S)

    report("mean_fast_mv", 1e3 * triangle_offset(times, vectors["tri"], vectors["fout_h"], vdd, *FULLSCALE_FAST_S))
    balance, gm, _ = held_balance(times, vectors["tri"], vectors["held"], vectors["fout_h"], vdd / 2,
                                  *FULLSCALE_HOLDS_S)
    report("mean_slow_mv", 1e3 * (balance - vdd / 2))
    report("gm_slow_ns", 1e9 * gm)

    # vd at the balance, on the line through the two holds, for a run preset there
    mean_first, vd_first = held_point(times, vectors["tri"], vectors["vd"], vectors["fout_h"], vdd / 2,
                                      (FULLSCALE_HOLDS_S[0] - HELD_READ_S, FULLSCALE_HOLDS_S[0]))
    mean_second, vd_second = held_point(times, vectors["tri"], vectors["vd"], vectors["fout_h"], vdd / 2,
                                        (FULLSCALE_HOLDS_S[1] - HELD_SECOND_READ_S, FULLSCALE_HOLDS_S[1]))
    vd_balance = vd_first + (balance - mean_first) * (vd_second - vd_first) / (mean_second - mean_first)
    report("vd_slow_mv", 1e3 * (vd_balance - vdd / 2))

    pin_figures(times, vectors, vdd, *FULLSCALE_WINDOW_S)


# vd held from the start, read at the end
MISMATCH_END_S = 40e-6


def mismatch(folder):
    times, vectors = read_wrdata(os.path.join(folder, "mismatch.txt"), ["tri", "fout_h", "vdd", "held"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    settled, mean, current = held_estimate(times, vectors["tri"], vectors["held"], vectors["fout_h"], vdd / 2,
                                           MISMATCH_END_S)
    report("mean_held_mv", 1e3 * (mean - vdd / 2))
    report("current_held_pa", 1e12 * current)
    # how far the estimate reaches from the held mean, which the slow path's linear range must cover
    report("hold_distance_mv", 1e3 * (settled - mean))
    report("mean_offset_mv", 1e3 * (settled - vdd / 2))


LINEARITY_STEPS = [(1.0, 45e-6), (0.75, 52e-6), (0.5, 62e-6), (0.25, 81e-6), (0.1, 129e-6)]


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


LOOP_STEP_S = 100e-6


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
LOW_INPUT_STEPS = [(1.0, 41e-6, 46e-6, 3), (0.75, 46e-6, 53e-6, 3), (0.5, 53e-6, 64e-6, 3),
                   (0.25, 64e-6, 85e-6, 3), (0.1, 85e-6, 137e-6, 3), (0.05, 137e-6, 241e-6, 3),
                   (0.025, 241e-6, 351e-6, 1), (0.01, 351e-6, 651e-6, 1)]
LOW_INPUT_VECTORS = ["fout_h", "tri", "ve", "vdd", "vd", "slow"]

# after the steps, as in the deck: half scale in the slow mode, done low (fast mode from the next edge),
# zero input, done high again, and the return to half scale
REFERENCE_S = (661e-6, 676e-6)
DONE_LOW_S = 676e-6
ZERO_START_S = 716e-6
DONE_HIGH_S = 776e-6
RETURN_S = 976e-6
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


def mode_at(times, slow, level, start, stop):
    """True over a window in the slow mode, False in the fast mode, and an error for a change inside it."""
    window = (times >= start) & (times <= stop)
    if not np.any(window):
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    high = slow[window] > level
    if np.all(high):
        return True
    if not np.any(high):
        return False
    raise MeasurementError(f"the mode changes between {start:g} and {stop:g} s")


def low_input(folder):
    times, vectors = read_wrdata(os.path.join(folder, "low_input.txt"), LOW_INPUT_VECTORS)
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    level = vdd / 2
    if times[-1] < RETURN_S + SETTLED_AFTER_S:
        raise MeasurementError(f"the run ends at {times[-1]:g} s, before {RETURN_S + SETTLED_AFTER_S:g} s")

    # the slow mode from the 75 % step to the reference's end, the fast mode from before the zero input
    # until done rises again
    if not mode_at(times, vectors["slow"], level, LOW_INPUT_STEPS[1][1], REFERENCE_S[1]):
        raise MeasurementError("the steps and the reference do not run in the slow mode throughout")
    if mode_at(times, vectors["slow"], level, ZERO_START_S - 10e-6, DONE_HIGH_S):
        raise MeasurementError("the zero input does not start in the fast mode")

    fractions, frequencies = [], []
    for fraction, start, stop, count in LOW_INPUT_STEPS:
        edges = whole_periods(times, vectors["fout_h"], level, start, stop, count)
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

    zero_return(times, vectors, level, vdd)


def zero_return(times, vectors, level, vdd):
    reference = whole_periods(times, vectors["fout_h"], level, REFERENCE_S[0], REFERENCE_S[1],
                              ZERO_RETURN_PERIODS)
    settled = period_frequency(reference)

    report("vd_zero_v", float(vectors["vd"][times <= DONE_HIGH_S][-1]))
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
                      "vdd", "vddl", "ve", "preset", "vd", "held"]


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


def supply(folder):
    """Full-scale figures at a fixed code, in the window of the fullscale bench."""
    times, vectors = read_wrdata(os.path.join(folder, "fullscale.txt"), FULLSCALE_VECTORS)
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    vddl = float(np.median(vectors["vddl"][times > 10e-6]))
    window_figures(times, vectors, vdd, vddl, *FULLSCALE_WINDOW_S)


# vd let go at 60 us, then 200 us of the slow mode
CHECK_RELEASE_S = 60e-6
CHECK_SPAN_S = 200e-6
CHECK_WINDOW_S = 10e-6


def balance_check(folder):
    """Drift of the free mean over 200 us from a preset at the predicted balance."""
    times, vectors = read_wrdata(os.path.join(folder, "balance_check.txt"), ["tri", "fout_h", "vdd", "vd"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    end = CHECK_RELEASE_S + CHECK_SPAN_S
    if times[-1] < end - 1e-9:
        raise MeasurementError(f"the run ends at {times[-1]:g} s, before {end:g} s")
    edges = measure.crossings(times, vectors["fout_h"], vdd / 2, "rise")
    edges = edges[(edges >= CHECK_RELEASE_S) & (edges <= end)]
    centres, means = measure.period_means(times, vectors["tri"], edges)
    start = triangle_offset(times, vectors["tri"], vectors["fout_h"], vdd, CHECK_RELEASE_S,
                            CHECK_RELEASE_S + CHECK_WINDOW_S)
    stop = triangle_offset(times, vectors["tri"], vectors["fout_h"], vdd, end - CHECK_WINDOW_S, end)
    report("mean_start_mv", 1e3 * start)
    report("mean_end_mv", 1e3 * stop)
    report("drift_mv", 1e3 * (stop - start))
    report("deviation_max_mv", 1e3 * float(np.max(np.abs(means - vdd / 2 - start))))


BENCHES = {"startup": startup, "jitter": jitter, "fullscale": fullscale, "mismatch": mismatch,
           "linearity": linearity, "loop": loop, "low_input": low_input,
           "sequencing": sequencing, "balance_check": balance_check,
           "supply": supply}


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
