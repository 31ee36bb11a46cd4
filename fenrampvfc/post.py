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
    edges = edges[edges >= start]
    centres, means = measure.period_means(times, tri, edges)
    last = (centres >= final_window[0]) & (centres <= final_window[1])
    if not np.any(last):
        raise MeasurementError("no whole period in the final window")
    final = means[last].mean()
    upto = centres <= final_window[1]
    return measure.settling_time(centres[upto], means[upto], final, MEAN_TOLERANCE_V), final


def startup(folder):
    times, vectors = read_wrdata(os.path.join(folder, "startup.txt"), STARTUP_VECTORS)
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    vddl = float(np.median(vectors["vddl"][times > 10e-6]))

    done = measure.crossings(times, vectors["done"], vddl / 2, "rise")
    if len(done) == 0:
        raise MeasurementError("done never rose")
    report("done_us", (done[0] - ENABLE_S) * 1e6)

    settled, _ = mean_settling(times, vectors["tri"], vectors["fout_h"], vdd, ENABLE_S, FULL_WINDOW_S)
    report("mean_settle_us", (settled - ENABLE_S) * 1e6)

    full = measure.frequency(times, vectors["fout"], vddl / 2, *FULL_WINDOW_S)
    report("fs_freq_mhz", full / 1e6)
    report("td_ns", 1e9 * reversal_delay(times, vectors["tri"], vdd, *FULL_WINDOW_S))
    mid = measure.frequency(times, vectors["fout"], vddl / 2, *MID_WINDOW_S)
    report("mid_error_pct", 100 * (mid - FULL_SCALE_HZ / 2) / FULL_SCALE_HZ)

    report("trim_code", trim_code(vectors, vddl))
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


def mismatch(folder):
    times, vectors, vdd, _, start, stop = fullscale_figures(folder, "mismatch")
    report("mean_offset_mv", 1e3 * triangle_offset(times, vectors, vdd, start, stop))


LINEARITY_STEPS = [(1.0, 16e-6), (0.75, 26e-6), (0.5, 40e-6), (0.25, 64e-6), (0.1, 124e-6)]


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


LOW_INPUT_WINDOW_S = (300e-6, 650e-6)


def low_input(folder):
    times, vectors = read_wrdata(os.path.join(folder, "low_input.txt"), ["fout_h", "ve", "vdd"])
    vdd = float(np.median(vectors["vdd"][times > 10e-6]))
    start, stop = LOW_INPUT_WINDOW_S
    report("freq_khz", measure.frequency(times, vectors["fout_h"], vdd / 2, start, stop) / 1e3)
    window = (times >= start) & (times <= stop)
    report("ve_min_v", vectors["ve"][window].min())
    report("ve_max_v", vectors["ve"][window].max())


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


BENCHES = {"startup": startup, "jitter": jitter, "fullscale": fullscale, "mismatch": mismatch,
           "linearity": linearity, "loop": loop, "low_input": low_input, "sequencing": sequencing}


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
