import os
import subprocess

import numpy as np
import pytest

from fenrampvfc import measure, model
from fenrampvfc.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_params_ideal.txt")



def write_wrdata(path, times, columns):
    table = np.column_stack([part for column in columns for part in (times, column)])
    np.savetxt(path, table)


def square(times, frequency, high):
    return np.where((times * frequency) % 1.0 < 0.5, high, 0.0)


def stepped_square(times, first, second, at, high):
    phase = np.where(times < at, first * times, first * at + second * (times - at))
    return np.where(phase % 1.0 < 0.5, high, 0.0)


def write_whole(folder, full, half, stop=None):
    times = np.linspace(0, stop or model.WHOLE_STOP_S, 340001)
    write_wrdata(folder / "whole.txt", times, [stepped_square(times, full, half, model.WHOLE_STEP_S, 1.2),
                                               1.2 * np.ones_like(times), 0 * times, 0 * times])


def scaled_parameters(tmp_path, name, **scale):
    lines = []
    with open(IDEAL) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0] in scale:
                line = f"{fields[0]} {float(fields[1]) * scale[fields[0]]!r}\n"
            lines.append(line)
    path = tmp_path / name
    path.write_text("".join(lines))
    return str(path)


# deck filling and logs

def test_fill_known():
    text = model.fill(".include $SIGNOFF_HEADER\n.param code=$CODE\nlet x = $&y\n",
                      {"SIGNOFF_HEADER": "/a/h.spice", "CODE": 14})
    assert text == ".include /a/h.spice\n.param code=14\nlet x = $&y\n"


def test_fill_missing_placeholder_fails():
    with pytest.raises(MeasurementError):
        model.fill(".param code=14\n", {"CODE": 14})


def test_fill_leftover_placeholder_fails():
    with pytest.raises(MeasurementError):
        model.fill(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n", {"SIGNOFF_HEADER": "h"})


def test_check_log(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Total iterations = 10\n")
    model.check_log(str(good))
    bad = tmp_path / "bad.log"
    bad.write_text("tran\nError: Transient op failed, timestep too small\n")
    with pytest.raises(MeasurementError):
        model.check_log(str(bad))
    with pytest.raises(MeasurementError):
        model.check_log(str(tmp_path / "none.log"))


# measurements

def test_line_fit_known_and_garbled():
    assert model.line_fit([1, 3], [5, 9]) == pytest.approx((2.0, 3.0))
    with pytest.raises(MeasurementError):
        model.line_fit([1, 1], [5, 9])
    with pytest.raises(MeasurementError):
        model.line_fit([1, 2], [5, float("nan")])
    with pytest.raises(MeasurementError):
        model.line_fit([1], [5])


def turning(slope_rise, slope_fall, upper=2.45, lower=0.80, td_up=5e-9, td_down=2e-9):
    return {"rise": slope_rise, "fall": slope_fall,
            "peak": upper + slope_rise * td_up, "trough": lower - slope_fall * td_down}


@pytest.mark.parametrize("swap", [False, True])
def test_thresholds_known(swap):
    full, half = turning(3.3e6, 3.4e6), turning(1.65e6, 1.7e6)
    if swap:
        full, half = half, full
    upper, lower, td_up, td_down = model.thresholds(full, half)
    assert upper == pytest.approx(2.45)
    assert lower == pytest.approx(0.80)
    assert td_up == pytest.approx(5e-9, rel=1e-6)
    assert td_down == pytest.approx(2e-9, rel=1e-6)


def test_thresholds_negative_delay():
    upper, lower, td_up, td_down = model.thresholds(turning(3.3e6, 3.4e6, td_up=-1e-9),
                                                     turning(1.65e6, 1.7e6, td_up=-1e-9))
    assert td_up == pytest.approx(-1e-9, rel=1e-6)


def test_thresholds_crossed_fail():
    with pytest.raises(MeasurementError):
        model.thresholds(turning(3.3e6, 3.4e6, upper=0.7), turning(1.65e6, 1.7e6, upper=0.7))


def test_drive_line_known():
    vdd = 3.3
    drives = [0.97 * fraction * vdd / 8 - 0.002 for fraction in (0.5, 1.0)]
    gain, offset = model.drive_line([0.5, 1.0], drives, vdd)
    assert gain == pytest.approx(0.97)
    assert offset == pytest.approx(-0.002)


def test_falling_mean_picks_falling_ramps():
    times = np.linspace(0, 4e-6, 40001)
    phase = (times / 1e-6) % 1.0
    tri = 1.65 + 1.65 * (np.abs(phase - 0.5) * 2 - 0.5)
    rising = np.gradient(tri, times) > 0
    values = np.where(rising, 5.0, 2.0)
    assert model.falling_mean(times, tri, values, 3.3, (0, 4e-6)) == pytest.approx(2.0)


@pytest.mark.parametrize("model_hz, transistor_hz, expected", [
    (1.02e6, 1.0e6, 2.0), (0.98e6, 1.0e6, -2.0), (1.0e6, 1.02e6, -1.9608), (5.05e5, 5.0e5, 1.0)])
def test_error_pct_sign_and_size(model_hz, transistor_hz, expected):
    assert model.error_pct(model_hz, transistor_hz) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("value", [0.0, -1e6, float("nan"), None])
def test_error_pct_garbled(value):
    with pytest.raises(MeasurementError):
        model.error_pct(value, 1e6)
    with pytest.raises(MeasurementError):
        model.error_pct(1e6, value)


def test_read_model_output():
    text = ("point 0 fraction 1.000000 code 14 frequency_hz 1.0e+06\n"
            "point 1 fraction 0.500000 code 14 frequency_hz 5.0e+05\npoints 2\n")
    assert model.read_model_output(text, 2) == [1.0e6, 5.0e5]
    with pytest.raises(MeasurementError):
        model.read_model_output(text, 3)
    with pytest.raises(MeasurementError):
        model.read_model_output(text.replace("5.0e+05", "nan"), 2)
    with pytest.raises(MeasurementError):
        model.read_model_output(text.replace("frequency_hz 5", "freq 5"), 2)
    with pytest.raises(MeasurementError):
        model.read_model_output("", 2)


def test_inl_of_a_known_bow():
    # a parabola symmetric on the span leaves the best-fit line flat, at its mean
    fractions = model.INL_FRACTIONS
    centre, half = (fractions[0] + fractions[-1]) / 2, (fractions[-1] - fractions[0]) / 2
    bow = 2000.0 * ((fractions - centre) / half) ** 2
    count = len(fractions)
    mean = (count + 1) / (3 * (count - 1))
    expected = 100 * 2000.0 * (1 - mean) / (1e6 + 2000.0 * mean)
    assert measure.inl_pct(fractions, 1e6 * fractions + bow) == pytest.approx(expected, rel=1e-6)
    assert measure.inl_pct(fractions, 1e6 * fractions - bow) == pytest.approx(
        100 * 2000.0 * (1 - mean) / (1e6 - 2000.0 * mean), rel=1e-6)


def test_comparison_plan_schedule():
    full, step = model.comparison_plan(14)
    assert full == (1.0, 14, 2e-6, 10e-6, 14e-6, 22e-6)
    assert isinstance(step, model.Step) and not isinstance(full, model.Step)
    assert (step.fraction, step.code, step.at) == (0.5, 14, 22e-6)
    half_period = 1 / (0.5 * model.FULL_SCALE_HZ)
    assert step.start - step.at == pytest.approx(2 * half_period)
    assert step.stop - step.start == pytest.approx(4 * half_period)
    assert step.stop == model.WHOLE_STOP_S


def test_plan_lines():
    assert model.plan_line((0.5, 3, 1e-6, 20e-6, 24e-6, 33e-6)) == \
        "0.5 3 1000.000000 20000.000000 24000.000000 33000.000000"
    assert model.plan_line(model.Step(0.25, 3, 33e-6, 41e-6, 57e-6)) == \
        "step 0.25 3 33000.000000 41000.000000 57000.000000"


def test_sweep_plan_covers_whole_periods():
    plan = model.sweep_plan([0.05, 1.0], 14)
    for fraction, code, preset, done, start, stop in plan:
        assert code == 14
        assert preset < done <= start < stop
        assert (stop - start) * fraction * 1e6 > 4


def test_nearest_code_unequal_both_orders():
    assert model.nearest_code([1.3e6, 1.006e6, 0.995e6, 0.8e6]) == 2
    assert model.nearest_code([0.8e6, 0.995e6, 1.006e6, 1.3e6]) == 1


# the model itself, in Icarus

def test_model_ideal_part(tmp_path):
    binary = model.build_model(str(tmp_path))
    plan = [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), (0.5, 0, 1e-6, 10e-6, 12e-6, 20e-6)]
    full, half = model.run_model(str(tmp_path), binary, IDEAL, plan, "ideal")
    assert full == pytest.approx(1e6, rel=1e-5)
    assert half == pytest.approx(5e5, rel=1e-5)


def test_model_steps_within_a_run(tmp_path):
    binary = model.build_model(str(tmp_path))
    plan = [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(0.5, 0, 20e-6, 24e-6, 32e-6),
            model.Step(0.25, 0, 32e-6, 40e-6, 60e-6), (0.75, 0, 1e-6, 10e-6, 12e-6, 20e-6)]
    frequencies = model.run_model(str(tmp_path), binary, IDEAL, plan, "steps")
    assert frequencies == pytest.approx([1e6, 5e5, 2.5e5, 7.5e5], rel=1e-5)


@pytest.mark.parametrize("plan", [
    [model.Step(0.5, 0, 20e-6, 24e-6, 32e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(0.5, 1, 20e-6, 24e-6, 32e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(0.5, 0, 19e-6, 24e-6, 32e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(0.5, 0, 25e-6, 24e-6, 32e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(0.5, 0, 20e-6, 32e-6, 24e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(1.5, 0, 20e-6, 24e-6, 32e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), model.Step(0.0, 0, 20e-6, 24e-6, 32e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6, 30e-6)],
    [(1.0, 0, 1e-6, 10e-6, 12e-6)],
    [(1.0, 32, 1e-6, 10e-6, 12e-6, 20e-6)],
    [(0.0, 0, 1e-6, 10e-6, 12e-6, 20e-6)],
    [(1.0, 0, 10e-6, 1e-6, 12e-6, 20e-6)],
])
def test_model_garbled_plan_fails(tmp_path, plan):
    binary = model.build_model(str(tmp_path))
    with pytest.raises(MeasurementError, match="garbled plan line"):
        model.run_model(str(tmp_path), binary, IDEAL, plan, "garbled")


@pytest.mark.parametrize("line", ["step 0.5 0 20000 24000", "step 0.5 0 20000 24000 32000 40000",
                                  "1 0 1000 10000 12000 20000 30000", "stop 0.5 0 20000 24000 32000"])
def test_model_garbled_plan_line_fails(tmp_path, line):
    binary = model.build_model(str(tmp_path))
    plan = tmp_path / "plan.txt"
    plan.write_text(f"1 0 1000 10000 12000 20000\n{line}\n")
    result = subprocess.run(["vvp", "-n", binary, f"+model_params={IDEAL}", f"+plan={plan}"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "garbled plan line" in result.stdout + result.stderr


def test_model_delay_adds_four_td(tmp_path):
    binary = model.build_model(str(tmp_path))
    parameters = scaled_parameters(tmp_path, "delay.txt")
    with open(parameters) as handle:
        text = handle.read().replace("td_up_ns 0", "td_up_ns 5").replace("td_down_ns 0", "td_down_ns 5")
    with open(parameters, "w") as handle:
        handle.write(text)
    full, = model.run_model(str(tmp_path), binary, parameters, [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6)], "delay")
    assert full == pytest.approx(1 / (1e-6 + 4 * 5e-9), rel=1e-5)


@pytest.mark.parametrize("scale, sign", [(0.98, 1), (1.02, -1)])
def test_model_too_fast_and_too_slow(tmp_path, monkeypatch, scale, sign):
    # transistors at exactly 1 MHz and 500 kHz; a model whose C1 is 2% off reads about 2% the other way
    write_whole(tmp_path, 1e6, 5e5)
    full, half = model.transistor_frequencies(str(tmp_path))
    assert full == pytest.approx(1e6, rel=1e-4)
    assert half == pytest.approx(5e5, rel=1e-4)

    binary = model.build_model(str(tmp_path))
    parameters = scaled_parameters(tmp_path, "scaled.txt", c1_fixed_pf=scale)
    model_full, model_half = model.run_model(str(tmp_path), binary, parameters, model.comparison_plan(0), "scaled")
    expected = 100 * (1 / scale - 1)
    assert sign * model.error_pct(model_full, full) > 1.5
    assert model.error_pct(model_full, full) == pytest.approx(expected, abs=0.05)
    assert model.error_pct(model_half, half) == pytest.approx(expected, abs=0.05)


def test_model_missing_or_garbled_parameters_fail(tmp_path):
    binary = model.build_model(str(tmp_path))
    plan = [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6)]
    missing = tmp_path / "missing.txt"
    missing.write_text("".join(line for line in open(IDEAL) if not line.startswith("c2_pf")))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(open(IDEAL).read().replace("c2_pf 20", "c2_pf"))
    for path in (str(missing), str(garbled), str(tmp_path / "none.txt")):
        with pytest.raises(MeasurementError):
            model.run_model(str(tmp_path), binary, path, plan, "bad")


@pytest.mark.parametrize("full, half", [(1.02e6, 0.49e6), (0.49e6, 1.02e6)])
def test_transistor_frequencies_from_their_windows(tmp_path, full, half):
    write_whole(tmp_path, full, half)
    assert model.transistor_frequencies(str(tmp_path)) == pytest.approx([full, half], rel=1e-4)


def test_transistor_frequency_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.transistor_frequencies(str(tmp_path))


def test_transistor_frequency_short_run_fails(tmp_path):
    write_whole(tmp_path, 1e6, 5e5, stop=model.WHOLE_HALF_S[0] + 1e-6)
    with pytest.raises(MeasurementError):
        model.transistor_frequencies(str(tmp_path))


# block parameters from synthetic runs

VDD = 3.3


def triangle(times, rise, fall, upper, lower, td_up, td_down):
    """Triangle that reverses td past each threshold, from its trough at time 0."""
    peak, trough = upper + rise * td_up, lower - fall * td_down
    up, down = (peak - trough) / rise, (peak - trough) / fall
    phase = times % (up + down)
    return np.where(phase < up, trough + rise * phase, peak - fall * (phase - up))


def write_oscillator_runs(folder, c1_fixed=1.75e-12, c1_unit=0.041e-12, r1=50e3, ve_slope=-1.2):
    times = np.arange(0, 7e-6, 0.5e-9)
    drive = 0.4
    runs = {"code0": (0, 1.0, 1.23), "code31": (31, 1.0, 1.23), "code14": (14, 1.0, 1.23),
            "half": (14, 0.5, 1.23), "ve": (14, 1.0, 1.33), "floor": (14, 1.0, 2.4)}
    for name, (code, fraction, ve) in runs.items():
        c1 = c1_fixed + c1_unit * code
        fall = fraction * drive / (r1 * c1)
        rise = 0.97 * fall
        centre = 1.70 + ve_slope * (ve - 1.23) if name != "floor" else 1.35
        tri = triangle(times, rise, fall, centre + 0.825, centre - 0.825, 3e-9, 0.5e-9)
        falling = np.gradient(tri, times) < 0
        ramp_in = np.where(falling, 2.4 + fraction * drive, 2.0)
        vneg = np.full_like(times, 2.4)
        flat = np.ones_like(times)
        write_wrdata(folder / f"osc_{name}.txt", times,
                     [tri, ramp_in, vneg, VDD * flat, -flat / r1, ve * flat])


def test_oscillator_parameters_known(tmp_path):
    write_oscillator_runs(tmp_path)
    values, notes = model.oscillator_parameters(str(tmp_path))
    assert values["r1_kohm"] == pytest.approx(50.0)
    assert values["c1_fixed_pf"] == pytest.approx(1.75, rel=2e-3)
    assert values["c1_unit_pf"] == pytest.approx(0.041, rel=2e-3)
    assert values["td_up_ns"] == pytest.approx(3.0, abs=0.05)
    assert values["td_down_ns"] == pytest.approx(0.5, abs=0.05)
    assert values["hysteresis_ratio"] == pytest.approx(1.65 / VDD, rel=1e-3)
    assert values["centre_v"] == pytest.approx(1.70, abs=1e-3)
    assert values["centre_ve_slope"] == pytest.approx(-1.2, rel=1e-2)
    assert values["centre_min_v"] == pytest.approx(1.35, abs=2e-3)
    assert values["up_gain"] == pytest.approx(0.97 * 0.4 / (VDD / 8), rel=2e-3)
    assert values["down_gain"] == pytest.approx(0.4 / (VDD / 8), rel=2e-3)
    assert values["down_offset_mv"] == pytest.approx(0.0, abs=0.2)
    assert notes["slope_mismatch_pct"] == pytest.approx(100 * -0.03 / 0.985, rel=1e-2)


def test_oscillator_parameters_missing_run_fails(tmp_path):
    write_oscillator_runs(tmp_path)
    os.remove(tmp_path / "osc_half.txt")
    with pytest.raises(MeasurementError):
        model.oscillator_parameters(str(tmp_path))


def write_compensation_runs(folder, fast=2.1e-6, slow=10e-9, c2=20e-12, gain=-0.69, hold=1.82, stage=200e3):
    mid = VDD / 2
    times = np.arange(0, 80e-6, 10e-9)
    tri = np.where((times < 5e-6) | (times >= 40e-6), mid + 0.3, mid - 0.3)
    force = np.select([times < 9e-6, times < 40e-6], [np.where(tri > mid, -fast, fast), slow], -slow)
    vd = np.select([(times >= 2e-6) & (times < 3e-6), (times >= 3e-6) & (times < 4e-6)], [mid - 0.2, mid + 0.2], mid)
    ve = 1.33 + gain * (vd - mid) + np.where((times >= 6e-6) & (times < 7e-6), stage * 1e-6, 0.0)
    flat = np.ones_like(times)
    write_wrdata(folder / "comp_held.txt", times, [tri, mid * flat, vd, ve, force, VDD * flat])

    free_times = np.arange(0, 16e-6, 10e-9)
    free_vd = np.minimum(np.where(free_times < 4e-6, mid - fast / c2 * free_times,
                                  mid - fast / c2 * 4e-6 + fast / c2 * (free_times - 4e-6)), hold)
    flat = np.ones_like(free_times)
    write_wrdata(folder / "comp_free.txt", free_times,
                 [mid * flat, mid * flat, free_vd, 1.33 + gain * (free_vd - mid), 0 * flat, VDD * flat])


def test_compensation_parameters_known(tmp_path):
    write_compensation_runs(tmp_path)
    values, notes = model.compensation_parameters(str(tmp_path))
    assert values["ota_fast_na"] == pytest.approx(2100)
    assert values["ota_slow_na"] == pytest.approx(10)
    assert values["c2_pf"] == pytest.approx(20, rel=1e-3)
    assert values["ve_mid_v"] == pytest.approx(1.33)
    assert values["ve_gain"] == pytest.approx(-0.69)
    assert values["vd_hold_v"] == pytest.approx(1.82)
    assert notes["ve_stage_kohm"] == pytest.approx(200)


def test_compensation_wrong_sign_fails(tmp_path):
    write_compensation_runs(tmp_path, fast=-2.1e-6)
    with pytest.raises(MeasurementError):
        model.compensation_parameters(str(tmp_path))
