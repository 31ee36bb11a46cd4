"""Model bench: parameters of the real-number model from block simulations of the extracted core,
the model against the transistors at a fixed code, and the model's INL over 64 points.

python3 -m fenrampvfc.model
python3 -m fenrampvfc.model record tools|transfer|low|calibration|temperature
"""

import collections
import os
import re
import subprocess
import sys

import numpy as np

from . import measure
from .data import read_wrdata, report, run_folder
from .measure import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
SOURCES = [os.path.join(ROOT, "model", "vfc_model.sv"), os.path.join(ROOT, "model", "vfc_model_tb.sv")]

CODE = 14
HALF_SCALE = 0.5
FULL_SCALE_HZ = 1e6

# whole circuit in one run: enable at 2 us (the drive's default), done at 10 us, full scale until 22 us,
# then half scale, each measured over 8 us; the half-scale window opens two of its periods after the step
WHOLE_DONE_S = 10e-6
WHOLE_FULL_S = (14e-6, 22e-6)
WHOLE_STEP_S = 22e-6
WHOLE_HALF_S = (26e-6, 34e-6)
WHOLE_STOP_S = WHOLE_HALF_S[1]
ENABLE_S = 2e-6

# oscillator runs, each measured over its last whole periods
OSCILLATOR_WINDOW_S = 2.5e-6
HALF_WINDOW_S = 4.5e-6
VE_STEP_V = 0.1

# compensation runs, the windows of the deck's schedule
FAST_SINK_S = (4.5e-6, 4.95e-6)
FAST_SOURCE_S = (8.5e-6, 8.95e-6)
SLOW_SOURCE_S = (35e-6, 39.9e-6)
SLOW_SINK_S = (75e-6, 79.9e-6)
# vd held at vmid - 0.2 V, vmid and vmid + 0.2 V
STAGE_POINTS_S = [(2.5e-6, 2.95e-6), (1.5e-6, 1.95e-6), (3.5e-6, 3.95e-6)]
FREE_FALL_S = (2e-6, 3.9e-6)
STAGE_TEST_A = 1e-6
STAGE_OFF_S = (5.5e-6, 5.95e-6)
STAGE_ON_S = (6.5e-6, 6.95e-6)
FREE_HOLD_S = (12e-6, 16e-6)

INL_FRACTIONS = np.linspace(0.05, 1.0, 64)

PARAMETERS = ["vdd", "r1_kohm", "c1_fixed_pf", "c1_unit_pf", "up_gain", "up_offset_mv", "down_gain",
              "down_offset_mv", "hysteresis_ratio", "centre_v", "centre_ve_slope", "centre_min_v", "ve_ref_v",
              "td_up_ns", "td_down_ns", "ota_fast_na", "ota_slow_na", "c2_pf", "ve_mid_v", "ve_gain", "vd_hold_v"]


class BenchError(MeasurementError):
    pass


# decks

def fill(template, values):
    """Replace each $NAME of values in a deck; every one must occur, and no other $NAME may remain."""
    text = template
    for name, value in values.items():
        pattern = re.compile(r"\$" + name + r"\b")
        if not pattern.search(text):
            raise BenchError(f"the deck has no ${name}")
        text = pattern.sub(lambda _: str(value), text)
    left = re.findall(r"\$[A-Z][A-Z0-9_]*\b", text)
    if left:
        raise BenchError(f"the deck leaves {', '.join(sorted(set(left)))} unfilled")
    return text


def check_log(path):
    """A simulation log with an error line, or none, fails."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no log")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise BenchError(f"{path}:{number}: {line.strip()}")


def simulate(folder, name, values):
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        deck = fill(handle.read(), values)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice on {name}.sp returned {result.returncode}")
    check_log(log)


def spice_values(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise BenchError(f"{name} does not name a file")
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist}


# measurements

def window_mean(times, values, window):
    inside = (times >= window[0]) & (times <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {window[0]:g} and {window[1]:g} s")
    return float(values[inside].mean())


def line_fit(x, y):
    """Least-squares slope and intercept through at least two points at distinct x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2:
        raise MeasurementError("a line needs at least two matching points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a line fit input holds a non-finite value")
    if np.ptp(x) == 0:
        raise MeasurementError("a line needs two distinct abscissae")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def ramp(times, tri, vdd, window):
    """Rising and falling slopes (V/s), mean peak and mean trough over a window."""
    low, high = 0.4 * vdd, 0.6 * vdd
    rise, fall = measure.ramp_slopes(times, tri, low, high, *window)
    peaks, troughs = measure.turning_points(times, tri, low, high, *window)
    return {"rise": rise, "fall": fall, "peak": float(peaks.mean()), "trough": float(troughs.mean())}


def falling_mean(times, tri, values, vdd, window):
    """Mean of values where tri falls through the middle fifth of the supply."""
    times = np.asarray(times, dtype=float)
    tri = np.asarray(tri, dtype=float)
    falling = np.gradient(tri, times) < 0
    middle = (tri > 0.4 * vdd) & (tri < 0.6 * vdd)
    inside = falling & middle & (times >= window[0]) & (times <= window[1])
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few samples on the falling ramps")
    return float(np.asarray(values)[inside].mean())


def thresholds(full, half):
    """Thresholds and reversal delays from turning points at two slopes.

    Each peak lies td_up past the upper threshold along the rising slope, each trough td_down
    past the lower one along the falling slope."""
    td_up, upper = line_fit([half["rise"], full["rise"]], [half["peak"], full["peak"]])
    td_down, lower = line_fit([half["fall"], full["fall"]], [half["trough"], full["trough"]])
    if upper <= lower:
        raise MeasurementError("the upper threshold does not lie above the lower one")
    return upper, lower, td_up, -td_down


def drive_line(fractions, drives, vdd):
    """Gain and offset (V) of a ramp's drive against its ideal Vin/2 = fraction VDD/8."""
    gain, offset = line_fit([fraction * vdd / 8 for fraction in fractions], drives)
    return gain, offset


def error_pct(model, transistors):
    """Model less transistors, in % of the transistor figure."""
    for name, value in (("model", model), ("transistor", transistors)):
        if value is None or not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"the {name} frequency is not a positive number")
    return 100.0 * (model - transistors) / transistors


def read_model_output(text, expected):
    """Frequencies by point from the model testbench's output; every planned point must appear."""
    frequencies = {}
    count = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["point"]:
            if len(fields) != 8 or fields[2] != "fraction" or fields[4] != "code" or fields[6] != "frequency_hz":
                raise MeasurementError(f"garbled model line: {line}")
            try:
                value = float(fields[7])
                index = int(fields[1])
            except ValueError:
                raise MeasurementError(f"garbled model line: {line}") from None
            if not np.isfinite(value) or value <= 0:
                raise MeasurementError(f"the model gave no frequency at point {index}")
            frequencies[index] = value
        elif fields[:1] == ["points"]:
            count = int(fields[1])
    if count != expected or sorted(frequencies) != list(range(expected)):
        raise MeasurementError(f"the model reported {len(frequencies)} of {expected} points")
    return [frequencies[index] for index in range(expected)]


# block simulations

def compensation_parameters(folder):
    names = ["tri", "vmid", "vd", "ve", "force", "vdd"]
    times, held = read_wrdata(os.path.join(folder, "comp_held.txt"), names)
    vdd = float(held["vdd"][-1])

    # the source holding vd sinks what the ota sources
    fast_sink = -window_mean(times, held["force"], FAST_SINK_S)
    fast_source = window_mean(times, held["force"], FAST_SOURCE_S)
    slow_sink = -window_mean(times, held["force"], SLOW_SINK_S)
    slow_source = window_mean(times, held["force"], SLOW_SOURCE_S)
    if min(fast_sink, fast_source) <= 0:
        raise MeasurementError("the fast ota does not drive vd against the triangle's side")
    if slow_sink + slow_source <= 0:
        raise MeasurementError("the slow ota does not drive vd against the triangle's side")

    held_vd = [window_mean(times, held["vd"], window) for window in STAGE_POINTS_S]
    held_ve = [window_mean(times, held["ve"], window) for window in STAGE_POINTS_S]
    ve_gain, ve_at_zero = line_fit(held_vd, held_ve)

    stage_ohm = (window_mean(times, held["ve"], STAGE_ON_S) - window_mean(times, held["ve"], STAGE_OFF_S)) / STAGE_TEST_A
    if stage_ohm <= 0:
        raise MeasurementError("ve does not rise with current into it")

    free_times, free = read_wrdata(os.path.join(folder, "comp_free.txt"), names)
    inside = (free_times >= FREE_FALL_S[0]) & (free_times <= FREE_FALL_S[1])
    fall, _ = line_fit(free_times[inside], free["vd"][inside])
    if fall >= 0:
        raise MeasurementError("vd does not fall with the triangle above vmid")
    c2 = fast_sink / -fall

    return {
        "ota_fast_na": 1e9 * (fast_sink + fast_source) / 2,
        "ota_slow_na": 1e9 * (slow_sink + slow_source) / 2,
        "c2_pf": 1e12 * c2,
        "ve_mid_v": ve_gain * vdd / 2 + ve_at_zero,
        "ve_gain": ve_gain,
        "vd_hold_v": window_mean(free_times, free["vd"], FREE_HOLD_S),
    }, {
        "ota_fast_asymmetry_pct": 100 * (fast_source - fast_sink) / ((fast_source + fast_sink) / 2),
        "ota_slow_net_na": 1e9 * (slow_source - slow_sink) / 2,
        "ve_stage_kohm": stage_ohm / 1e3,
    }


def oscillator_parameters(folder):
    names = ["tri", "input", "vneg", "vdd", "sense", "ve"]
    runs = {}
    for name in ("code0", "code31", "code14", "half", "ve", "floor"):
        times, vectors = read_wrdata(os.path.join(folder, f"osc_{name}.txt"), names)
        span = HALF_WINDOW_S if name == "half" else OSCILLATOR_WINDOW_S
        window = (times[-1] - span, times[-1])
        vdd = float(vectors["vdd"][-1])
        runs[name] = ramp(times, vectors["tri"], vdd, window)
        runs[name]["drive"] = falling_mean(times, vectors["tri"], vectors["input"] - vectors["vneg"], vdd, window)
        runs[name]["r1"] = 1 / abs(float(vectors["sense"][-1]))
        runs[name]["ve"] = window_mean(times, vectors["ve"], window)

    # C1 from the falling ramp, where M1 is off and R1 alone feeds it
    r1 = runs["code14"]["r1"]
    codes = [0, CODE, 31]
    c1 = [runs[f"code{code}"]["drive"] / (r1 * runs[f"code{code}"]["fall"]) for code in codes]
    c1_unit, c1_fixed = line_fit(codes, c1)
    c1_residual = max(abs(value - (c1_fixed + c1_unit * code)) for code, value in zip(codes, c1))
    c1_code = c1_fixed + c1_unit * CODE

    full, half = runs["code14"], runs["half"]
    fractions = [HALF_SCALE, 1.0]
    up_gain, up_offset = drive_line(fractions, [half["rise"] * r1 * c1_code, full["rise"] * r1 * c1_code], vdd)
    down_gain, down_offset = drive_line(fractions, [half["fall"] * r1 * c1_code, full["fall"] * r1 * c1_code], vdd)

    upper, lower, td_up, td_down = thresholds(full, half)
    centre = (full["peak"] + full["trough"]) / 2
    raised = (runs["ve"]["peak"] + runs["ve"]["trough"]) / 2
    # the centre at ve_max, less the reversal delays' share that centre carries at full scale
    floor = (runs["floor"]["peak"] + runs["floor"]["trough"]) / 2 + (upper + lower) / 2 - centre

    return {
        "vdd": vdd,
        "r1_kohm": r1 / 1e3,
        "c1_fixed_pf": 1e12 * c1_fixed,
        "c1_unit_pf": 1e12 * c1_unit,
        "up_gain": up_gain,
        "up_offset_mv": 1e3 * up_offset,
        "down_gain": down_gain,
        "down_offset_mv": 1e3 * down_offset,
        "hysteresis_ratio": (upper - lower) / vdd,
        "centre_v": (upper + lower) / 2,
        "centre_ve_slope": (raised - centre) / (runs["ve"]["ve"] - full["ve"]),
        "centre_min_v": floor,
        "ve_ref_v": full["ve"],
        "td_up_ns": 1e9 * td_up,
        "td_down_ns": 1e9 * td_down,
    }, {
        "c1_code14_pf": 1e12 * c1_code,
        "c1_residual_ff": 1e15 * c1_residual,
        "slope_mismatch_pct": 100 * (full["rise"] - full["fall"]) / ((full["rise"] + full["fall"]) / 2),
    }


def write_parameters(path, values, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# generated by python3 -m fenrampvfc.model (signoff sim signoff/fenrampvfc.toml model "
                     f"--corner {corner}), block simulations of the extracted core\n")
        for name in PARAMETERS:
            if not np.isfinite(values[name]):
                raise BenchError(f"parameter {name} is not finite")
            handle.write(f"{name} {values[name]:.9g}\n")


# the model

def build_model(folder):
    binary = os.path.join(folder, "vfc_model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


# a plan row that steps the input in the run of the row before it, times from that run's start (s)
Step = collections.namedtuple("Step", "fraction code at start stop")


def plan_line(row):
    fraction, code, *times = row
    line = f"{fraction:.9g} {code} " + " ".join(f"{1e9 * value:.6f}" for value in times)
    return f"step {line}" if isinstance(row, Step) else line


def run_model(folder, binary, parameters, plan, name):
    """Run the model over plan rows, frequencies in Hz.

    A row (fraction, code, preset, done, start, stop in s) starts from the preset; a Step row
    continues the run before it."""
    plan_path = os.path.join(folder, f"{name}_plan.txt")
    with open(plan_path, "w") as handle:
        for row in plan:
            handle.write(plan_line(row) + "\n")
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={parameters}", f"+plan={plan_path}"],
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"the model failed on {name}: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_model_output(result.stdout, len(plan))


def comparison_plan(code):
    return [(1.0, code, ENABLE_S, WHOLE_DONE_S, *WHOLE_FULL_S), Step(HALF_SCALE, code, WHOLE_STEP_S, *WHOLE_HALF_S)]


def sweep_plan(fraction_list, code, periods_settle=12, periods_measured=4):
    """One row a fraction: preset, the fast loop settling, done, then whole periods in slow mode."""
    plan = []
    for fraction in fraction_list:
        period = 1 / (fraction * FULL_SCALE_HZ)
        done = max(20e-6, periods_settle * period)
        start = done + 2 * period
        plan.append((fraction, code, 1e-6, done, start, start + (periods_measured + 0.5) * period))
    return plan


def nearest_code(frequencies):
    """The code whose full-scale frequency lies nearest 1 MHz, as the calibration keeps it."""
    errors = [abs(value - FULL_SCALE_HZ) for value in frequencies]
    return int(np.argmin(errors))


# whole circuit

def transistor_frequencies(folder):
    times, vectors = read_wrdata(os.path.join(folder, "whole.txt"), ["fout", "vddl", "tri", "ve"])
    vddl = float(np.median(vectors["vddl"][times > ENABLE_S]))
    return [measure.frequency(times, vectors["fout"], vddl / 2, *window) for window in (WHOLE_FULL_S, WHOLE_HALF_S)]


def block_parameters(folder, values, corner):
    """Compensation and oscillator runs, the parameter file, and the figures they give."""
    simulate(folder, "compensation", values)
    compensation, compensation_notes = compensation_parameters(folder)
    ve_low = compensation["ve_mid_v"] - VE_STEP_V
    ve_max = compensation["ve_mid_v"] - compensation["ve_gain"] * float(os.environ.get("SIGNOFF_VDD", "nan")) / 2
    if not np.isfinite(ve_max):
        raise BenchError("SIGNOFF_VDD is not set")
    simulate(folder, "oscillator", {**values, "ROOT": ROOT, "VE_LOW": f"{ve_low:.6f}",
                                    "VE_HIGH": f"{ve_low + VE_STEP_V:.6f}", "VE_MAX": f"{ve_max:.6f}",
                                    "VE_OHM": f"{1e3 * compensation_notes['ve_stage_kohm']:.6g}"})
    oscillator, oscillator_notes = oscillator_parameters(folder)

    parameters = {**oscillator, **compensation}
    path = os.path.join(folder, "model_params.txt")
    write_parameters(path, parameters, corner)
    return path, parameters, {**compensation_notes, **oscillator_notes}


def calibrated_code(folder, binary, parameters):
    plan = [(1.0, code, *row[2:]) for code, row in enumerate(sweep_plan([1.0] * 32, 0))]
    return nearest_code(run_model(folder, binary, parameters, plan, "model_codes"))


def bench(folder):
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    values = spice_values(folder)
    path, parameters, notes = block_parameters(folder, values, corner)
    for name, value in notes.items():
        report(name, value)
    for name in PARAMETERS:
        report(name, parameters[name])

    binary = build_model(folder)
    model_full, model_half = run_model(folder, binary, path, comparison_plan(CODE), "model_compare")

    simulate(folder, "whole", {**values, "ROOT": ROOT, "CODE": CODE, "DONE_TIME": f"{WHOLE_DONE_S:.6g}",
                               "STEP_TIME": f"{WHOLE_STEP_S:.6g}", "STEP_FRACTION": HALF_SCALE,
                               "STOP": f"{WHOLE_STOP_S:.6g}"})
    full, half = transistor_frequencies(folder)
    report("transistor_fs_khz", full / 1e3)
    report("transistor_mid_khz", half / 1e3)
    report("model_fs_khz", model_full / 1e3)
    report("model_mid_khz", model_half / 1e3)

    code = calibrated_code(folder, binary, path)
    sweep = run_model(folder, binary, path, sweep_plan(INL_FRACTIONS, code), "model_inl")
    report("model_code", code)

    report("fs_error_pct", error_pct(model_full, full))
    report("mid_error_pct", error_pct(model_half, half))
    report("inl64_pct", measure.inl_pct(INL_FRACTIONS, sweep))


# records outside CI, on the model

RECORDS = os.path.join(ROOT, "build", "model")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "sf_cold"]
TEMPERATURES = [-40, 0, 25, 85, 125]
CALIBRATION_TEMPERATURE = 25


def corner_parameters(corner):
    path = os.path.join(ROOT, "build", f"sim-model-{corner}", "spec", "model", corner, "model_params.txt")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no parameters; run signoff sim signoff/fenrampvfc.toml model --corner {corner} "
                         f"--out build/sim-model-{corner}")
    return path


def verilator_build(top, sources, folder):
    """A Verilator binary of top, built once into folder."""
    binary = os.path.join(folder, top)
    result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--Mdir", folder,
                             "--top-module", top, "-o", top] + sources, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"verilator failed on {top}: {result.stderr.strip()[-500:]}")
    return binary


def run_binary(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" if isinstance(value, float) else str(value) for value in row) + "\n")
    print(f"wrote {os.path.relpath(path, ROOT)}")


def record_tools(parameters):
    """The same plan in Icarus and Verilator; their frequencies must agree."""
    folder = os.path.join(RECORDS, "tools")
    os.makedirs(folder, exist_ok=True)
    plan = comparison_plan(CODE) + sweep_plan([0.01, 0.05, 0.25, 1.0], CODE)
    icarus = run_model(folder, build_model(folder), parameters, plan, "icarus")
    binary = verilator_build("vfc_model_tb", SOURCES, os.path.join(folder, "verilator"))
    verilator = read_model_output(run_binary([binary, f"+model_params={parameters}",
                                              f"+plan={os.path.join(folder, 'icarus_plan.txt')}"]), len(plan))
    worst = max(abs(first - second) / first for first, second in zip(icarus, verilator))
    for row, first, second in zip(plan, icarus, verilator):
        print(f"fraction {row[0]:g} code {row[1]}: icarus {first:.6f} Hz, verilator {second:.6f} Hz")
    report("tools_difference_ppm", 1e6 * worst)
    if worst > 1e-6:
        raise BenchError("Icarus and Verilator disagree")


def record_transfer(parameters):
    folder = os.path.join(RECORDS, "transfer")
    os.makedirs(folder, exist_ok=True)
    binary = build_model(folder)
    code = calibrated_code(folder, binary, parameters)
    frequencies = np.array(run_model(folder, binary, parameters, sweep_plan(INL_FRACTIONS, code), "transfer"))
    slope, offset = np.polyfit(INL_FRACTIONS, frequencies, 1)
    deviation = 100 * (frequencies - (slope * INL_FRACTIONS + offset)) / (slope + offset)
    write_csv(os.path.join(RECORDS, "transfer_tt.csv"), ["fraction", "frequency_hz", "deviation_pct_fs"],
              zip(INL_FRACTIONS.tolist(), frequencies.tolist(), deviation.tolist()))
    report("code", code)
    report("fs_khz", frequencies[-1] / 1e3)
    report("inl64_pct", measure.inl_pct(INL_FRACTIONS, frequencies))


def record_low(parameters):
    folder = os.path.join(RECORDS, "low")
    os.makedirs(folder, exist_ok=True)
    binary = build_model(folder)
    code = calibrated_code(folder, binary, parameters)
    fractions = [1.0, 0.1, 0.01]
    frequencies = run_model(folder, binary, parameters, sweep_plan(fractions, code), "low")
    report("code", code)
    for fraction, frequency in zip(fractions, frequencies):
        name = f"{fraction * 100:g}".replace(".", "p")
        report(f"freq_{name}_khz", frequency / 1e3)
    report("reading_1_error_pct", 100 * (frequencies[2] / (0.01 * frequencies[0]) - 1))

    zero = os.path.join(folder, "zero.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", zero, SOURCES[0],
                             os.path.join(ROOT, "model", "vfc_zero_tb.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    fields = run_binary(["vvp", "-n", zero, f"+model_params={parameters}", f"+code={code}"]).split()
    if len(fields) < 6 or fields[0] != "first_edge_us":
        raise BenchError("garbled output from the zero-input testbench")
    report("zero_first_edge_us", float(fields[1]))
    report("zero_freq_error_pct", 100 * (float(fields[5]) / float(fields[3]) - 1))


def record_calibration():
    folder = os.path.join(RECORDS, "calibration")
    os.makedirs(folder, exist_ok=True)
    binary = verilator_build("vfc_calibration_tb", [SOURCES[0], os.path.join(ROOT, "model", "vfc_calibration_tb.sv"),
                                                    os.path.join(ROOT, "rtl", "vfc_calibration.sv")], folder)
    rows = []
    for corner in CORNERS:
        fields = run_binary([binary, f"+model_params={corner_parameters(corner)}"]).split()
        if len(fields) < 8 or fields[0] != "done_us":
            raise BenchError(f"garbled output from the calibration testbench at {corner}")
        done, code, full, half = float(fields[1]), int(fields[3]), float(fields[5]), float(fields[7])
        mid_error = 100 * (half - FULL_SCALE_HZ / 2) / FULL_SCALE_HZ
        rows.append((corner, done, code, full / 1e6, mid_error))
        print(f"{corner}: done {done:.2f} us, code {code}, full scale {full / 1e6:.4f} MHz, "
              f"mid-scale error {mid_error:+.3f} %FS")
    write_csv(os.path.join(RECORDS, "calibration.csv"), ["corner", "done_us", "code", "fs_mhz", "mid_error_pct_fs"],
              rows)


def record_temperature():
    """Block simulations at the tt process over temperature; the code found at 25 C is held."""
    source = os.path.join(ROOT, "build", "sim-model-tt", "spec", "model", "tt")
    header = os.path.join(source, "header.spice")
    netlist = os.path.join(source, "cells.spice")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path}: missing; run the model bench at tt first")
    with open(header) as handle:
        text = handle.read()
    if not re.search(r"^\.temp 27$", text, re.MULTILINE):
        raise BenchError(f"{header}: no .temp 27 line to replace")
    # the kit's OSDI models load from the start-up file that signoff wrote for that run
    startup = os.path.join(ROOT, "build", "sim-model-tt", "spice")
    if not os.path.isfile(os.path.join(startup, ".spiceinit")):
        raise BenchError(f"{startup}: no .spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = startup

    parameters = {}
    for temperature in TEMPERATURES:
        folder = os.path.join(RECORDS, "temperature", f"t{temperature}")
        os.makedirs(folder, exist_ok=True)
        local = os.path.join(folder, "header.spice")
        with open(local, "w") as handle:
            handle.write(re.sub(r"^\.temp 27$", f".temp {temperature}", text, flags=re.MULTILINE))
        os.environ["SIGNOFF_VDD"] = "3.3"
        parameters[temperature], _, _ = block_parameters(
            folder, {"SIGNOFF_HEADER": local, "SIGNOFF_NETLIST": netlist}, f"tt at {temperature} C")

    folder = os.path.join(RECORDS, "temperature")
    binary = build_model(folder)
    code = calibrated_code(folder, binary, parameters[CALIBRATION_TEMPERATURE])
    rows = []
    for temperature in TEMPERATURES:
        full, half = run_model(folder, binary, parameters[temperature], comparison_plan(code), f"t{temperature}")
        rows.append((temperature, code, full / 1e6, 100 * (half - FULL_SCALE_HZ / 2) / FULL_SCALE_HZ))
        print(f"{temperature} C: code {code}, full scale {full / 1e6:.4f} MHz, mid-scale error "
              f"{rows[-1][3]:+.3f} %FS")
    write_csv(os.path.join(RECORDS, "temperature.csv"), ["temp_c", "code", "fs_mhz", "mid_error_pct_fs"], rows)


def record(name):
    parameters = os.path.join(ROOT, "model", "params_tt.txt")
    if name == "tools":
        record_tools(parameters)
    elif name == "transfer":
        record_transfer(parameters)
    elif name == "low":
        record_low(parameters)
    elif name == "calibration":
        record_calibration()
    elif name == "temperature":
        record_temperature()
    else:
        raise BenchError(f"no record named {name}")


def main(argv):
    if len(argv) == 3 and argv[1] == "record":
        action = lambda: record(argv[2])
    elif len(argv) == 1:
        action = lambda: bench(run_folder())
    else:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        action()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
