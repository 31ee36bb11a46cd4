import os
import shutil

import numpy as np
import pytest

from fenrampvfc import measure, model
from fenrampvfc.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
IDEAL = os.path.join(CASES, "model_params_ideal.txt")

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def write_wrdata(path, times, columns):
    table = np.column_stack([part for column in columns for part in (times, column)])
    np.savetxt(path, table)


def square(times, frequency, high):
    return np.where((times * frequency) % 1.0 < 0.5, high, 0.0)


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

@needs_icarus
def test_model_ideal_part(tmp_path):
    binary = model.build_model(str(tmp_path))
    plan = [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6), (0.5, 0, 1e-6, 10e-6, 12e-6, 20e-6)]
    full, half = model.run_model(str(tmp_path), binary, IDEAL, plan, "ideal")
    assert full == pytest.approx(1e6, rel=1e-5)
    assert half == pytest.approx(5e5, rel=1e-5)


@needs_icarus
def test_model_delay_adds_four_td(tmp_path):
    binary = model.build_model(str(tmp_path))
    parameters = scaled_parameters(tmp_path, "delay.txt")
    with open(parameters) as handle:
        text = handle.read().replace("td_up_ns 0", "td_up_ns 5").replace("td_down_ns 0", "td_down_ns 5")
    with open(parameters, "w") as handle:
        handle.write(text)
    full, = model.run_model(str(tmp_path), binary, parameters, [(1.0, 0, 1e-6, 10e-6, 12e-6, 20e-6)], "delay")
    assert full == pytest.approx(1 / (1e-6 + 4 * 5e-9), rel=1e-5)


@needs_icarus
@pytest.mark.parametrize("scale, sign", [(0.98, 1), (1.02, -1)])
def test_model_too_fast_and_too_slow(tmp_path, monkeypatch, scale, sign):
    # transistors at exactly 1 MHz and 500 kHz; a model whose C1 is 2% off reads about 2% the other way
    times = np.linspace(0, model.WHOLE_STOP_S, 220001)
    for name, frequency in (("full", 1e6), ("half", 5e5)):
        write_wrdata(tmp_path / f"whole_{name}.txt", times,
                     [square(times, frequency, 1.2), 1.2 * np.ones_like(times), 0 * times, 0 * times])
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


@needs_icarus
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


def test_transistor_frequency_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.transistor_frequencies(str(tmp_path))
