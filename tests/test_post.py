import numpy as np
import pytest

from fenrampvfc import post


def write_wrdata(path, times, columns):
    table = np.column_stack([part for column in columns for part in (times, column)])
    np.savetxt(path, table)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def square_from_phase(phase):
    """High over the first half of each cycle, with edges of a hundredth of a cycle."""
    inside = 0.25 - np.abs((phase + 0.25) % 1.0 - 0.5)
    return 3.3 * np.clip(0.5 + inside / 0.01, 0.0, 1.0)


def held_levels(times, free, holds, balance, gm=90e-9):
    """Triangle mean and held current about vdd/2: free outside the holds, and in each hold (start, end,
    read, level) the mean at level and the current gm (balance - level) over the hold's last read seconds."""
    mean = np.array(free, dtype=float)
    held = np.zeros_like(times)
    for start, end, read, level in holds:
        settling = (times >= start) & (times < end - read)
        reading = (times >= end - read) & (times < end)
        # off the line while the hold settles, so that a reading in the wrong place shows
        mean[settling] = level + 0.005
        held[settling] = gm * (balance - level) + 0.5e-9
        mean[reading] = level
        held[reading] = gm * (balance - level)
    return mean, held


def hold_waveforms(holds, balance, gm, stop):
    """Triangle, held current and output at 1 MHz about 1.65 V, the mean at zero outside the holds."""
    times = np.arange(0, stop, 2e-9)
    phase = times * 1e6 - 0.3
    shape = np.abs(2 * (phase % 1.0) - 1) - 0.5
    mean, held = held_levels(times, np.zeros_like(times), holds, balance, gm)
    # the held current carries the triangle's ripple, as the meter sees it
    held = held + 20e-9 * shape
    return times, 1.65 + mean + 1.65 * shape, held, square_from_phase(phase)


# first hold over 2 to 8 us, second over 8 to 24 us
HOLD_ENDS_S = (8e-6, 24e-6)


def balance_waveforms(first, second, balance, gm=90e-9):
    holds = [(2e-6, HOLD_ENDS_S[0], post.HELD_READ_S, first), (HOLD_ENDS_S[0], HOLD_ENDS_S[1], 5e-6, second)]
    return hold_waveforms(holds, balance, gm, 26e-6)


@pytest.mark.parametrize("first, second, balance", [
    (0.004, -0.004, 0.015), (0.004, -0.004, -0.012), (-0.003, 0.005, 0.011), (-0.003, 0.005, -0.009)])
def test_held_balance_known(first, second, balance):
    times, tri, held, fout_h = balance_waveforms(first, second, balance)
    mean, gm, current = post.held_balance(times, tri, held, fout_h, 1.65, *HOLD_ENDS_S)
    assert mean == pytest.approx(1.65 + balance, abs=2e-5)
    assert gm == pytest.approx(90e-9, rel=1e-3)
    assert current == pytest.approx(90e-9 * (balance - first), rel=2e-3)


def test_held_balance_rising_current_fails():
    times, tri, held, fout_h = balance_waveforms(0.004, -0.004, 0.015, gm=-90e-9)
    with pytest.raises(post.MeasurementError):
        post.held_balance(times, tri, held, fout_h, 1.65, *HOLD_ENDS_S)


def test_held_balance_close_levels_fail():
    times, tri, held, fout_h = balance_waveforms(0.004, 0.0055, 0.015)
    with pytest.raises(post.MeasurementError):
        post.held_balance(times, tri, held, fout_h, 1.65, *HOLD_ENDS_S)


def test_held_balance_stopped_output_fails():
    times, tri, held, fout_h = balance_waveforms(0.004, -0.004, 0.015)
    fout_h[times > 20e-6] = 0.0
    with pytest.raises(post.MeasurementError):
        post.held_balance(times, tri, held, fout_h, 1.65, *HOLD_ENDS_S)


# held over 2 to 10 us
ESTIMATE_END_S = 10e-6


def estimate_waveforms(level, settled):
    return hold_waveforms([(2e-6, ESTIMATE_END_S, post.HELD_READ_S, level)], settled, 88e-9, 12e-6)


@pytest.mark.parametrize("level, settled", [(0.004, 0.015), (0.006, -0.009), (-0.003, -0.014)])
def test_held_estimate_known(level, settled):
    times, tri, held, fout_h = estimate_waveforms(level, settled)
    estimate, mean, current = post.held_estimate(times, tri, held, fout_h, 1.65, ESTIMATE_END_S)
    assert mean == pytest.approx(1.65 + level, abs=2e-5)
    assert current == pytest.approx(88e-9 * (settled - level), rel=2e-3)
    assert estimate == pytest.approx(1.65 + settled, abs=2e-5)


def test_held_estimate_stopped_output_fails():
    times, tri, held, fout_h = estimate_waveforms(0.004, 0.015)
    fout_h[times > 8e-6] = 0.0
    with pytest.raises(post.MeasurementError):
        post.held_estimate(times, tri, held, fout_h, 1.65, ESTIMATE_END_S)


def fullscale_waveforms(offset, duty, td, supply, balance, fast=-0.005, vin_current=16.5e-6, vmid_shift=0.008,
                        ibias=0.62):
    period = 1e-6
    # 1 ns steps up to the end of the measured window, 4 ns through the holds
    times = np.concatenate([np.linspace(0, 64e-6, 64001)[:-1], np.linspace(64e-6, 128e-6, 16001)])
    peak_to_peak = 1.65 / (1 - 4 * td / period)
    phase = (times / period) % 1.0
    # fast mode until done at 40 us, calibration settling until 50 us, vd held from 62 us
    free = np.select([times < 40e-6, times < 50e-6], [fast, offset + 0.010], offset)
    holds = [(62e-6, 92e-6, post.HELD_READ_S, offset), (92e-6, 127e-6, 5e-6, offset - 0.008)]
    mean, held = held_levels(times, free, holds, balance)
    tri = 1.65 + mean + peak_to_peak * (np.abs(phase - 0.5) * 2 - 0.5)
    # duty and supply other than given outside the window, so that a window in the wrong place shows
    inside = (times > 50e-6) & (times < 64e-6)
    high = np.where(inside, duty, 0.5)
    # edges of a hundredth of a period, which the edge search interpolates exactly
    cycle = ((times - 0.1e-6) / period) % 1.0
    distance = np.where(cycle < high, np.minimum(cycle, high - cycle), -np.minimum(cycle - high, 1 - cycle))
    fout = 1.2 * np.clip(0.5 + distance / 0.01, 0.0, 1.0)
    fout_h = fout * 3.3 / 1.2
    flat = np.ones_like(times)
    vd = 1.7 + 0.015 * (times >= 92e-6)
    # vmid vmid_shift high inside the window and 2 mV outside it, stepping 5 mV either way each half period
    # inside and twice that outside
    step = np.sign(np.sin(2 * np.pi * times / period))
    vmid = np.where(inside, 1.65 + vmid_shift + 0.005 * step, 1.652 + 0.010 * step)
    vin_source = 2.475 * flat
    vin = vin_source - 1e3 * np.where(inside, vin_current, 2 * vin_current)
    return times, [tri, fout_h, fout, 3.3 * flat, 1.2 * flat, vmid, np.where(inside, supply, 2 * supply),
                   vd, held, vin_source, vin, 1.65 * flat, np.where(inside, ibias, 0.9)]


@pytest.mark.parametrize("duty, balance, vin_current, vmid_shift, ibias", [
    (0.47, 0.020, 16.5e-6, 0.008, 0.62), (0.53, -0.006, 8.0e-6, -0.004, 0.31)])
def test_fullscale_known(tmp_path, monkeypatch, capsys, duty, balance, vin_current, vmid_shift, ibias):
    times, columns = fullscale_waveforms(0.012, duty, 3e-9, 0.4e-3, balance, vin_current=vin_current,
                                         vmid_shift=vmid_shift, ibias=ibias)
    write_wrdata(tmp_path / "fullscale.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["freq_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert got["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert got["supply_ma"] == pytest.approx(0.4, rel=1e-3)
    assert got["mean_offset_mv"] == pytest.approx(12.0, abs=0.2)
    assert got["vmid_offset_mv"] == pytest.approx(1e3 * vmid_shift, abs=0.05)
    # a pin above its source takes current out of the pin, which reads negative
    assert got["vin_current_ua"] == pytest.approx(1e6 * vin_current, rel=1e-4)
    vin_above_vmid = 2.475 - 1e3 * vin_current - 1.65 - vmid_shift
    assert got["vin_resistance_kohm"] == pytest.approx(1e-3 * vin_above_vmid / vin_current, rel=1e-4)
    assert got["vmid_current_ua"] == pytest.approx(-1e6 * vmid_shift / 500, abs=0.02)
    assert got["vmid_current_pp_ua"] == pytest.approx(20.0, rel=1e-3)
    assert got["ibias_v"] == pytest.approx(ibias, rel=1e-6)
    assert got["td_ns"] == pytest.approx(3.0, abs=0.1)
    assert got["slope_mismatch_pct"] == pytest.approx(0.0, abs=0.2)
    assert got["mean_fast_mv"] == pytest.approx(-5.0, abs=0.2)
    assert got["mean_slow_mv"] == pytest.approx(1e3 * balance, abs=0.05)
    assert got["gm_slow_ns"] == pytest.approx(90.0, rel=2e-3)
    # vd steps 15 mV up as the mean steps 8 mV down, so its balance lies on that line
    assert got["vd_slow_mv"] == pytest.approx(50.0 - 1.875e3 * (balance - 0.012), abs=0.1)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_supply_known(tmp_path, monkeypatch, capsys, duty):
    times, columns = fullscale_waveforms(0.012, duty, 3e-9, 0.4e-3, 0.020)
    write_wrdata(tmp_path / "fullscale.txt", times, columns[:7])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "supply"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["freq_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert got["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert got["supply_ma"] == pytest.approx(0.4, rel=1e-3)
    assert got["mean_offset_mv"] == pytest.approx(12.0, abs=0.2)
    assert "mean_slow_mv" not in got


def test_supply_with_hold_columns_fails(tmp_path, monkeypatch):
    times, columns = fullscale_waveforms(0.012, 0.5, 3e-9, 0.4e-3, 0.020)
    write_wrdata(tmp_path / "fullscale.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "supply"]) == 1


def check_waveforms(start, drift, bump=0.0, stop=262e-6):
    """Free mean from start, drifting linearly by drift over 60 to 260 us, with a bump of bump at 150 us."""
    times = np.arange(0, stop, 4e-9)
    phase = times * 1e6 - 0.3
    shape = np.abs(2 * (phase % 1.0) - 1) - 0.5
    ramp = np.clip((times - 60e-6) / 200e-6, 0.0, 1.0)
    mean = start + drift * ramp + bump * (np.abs(times - 150e-6) < 2e-6)
    tri = 1.65 + mean + 1.65 * shape
    flat = np.ones_like(times)
    return times, [tri, square_from_phase(phase), 3.3 * flat, 1.7 * flat]


@pytest.mark.parametrize("start, drift", [(0.009, 0.002), (0.007, -0.003)])
def test_balance_check_known(tmp_path, monkeypatch, capsys, start, drift):
    times, columns = check_waveforms(start, drift, bump=0.004)
    write_wrdata(tmp_path / "balance_check.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "balance_check"]) == 0
    got = figures(capsys.readouterr().out)
    # the 10 us windows sit on the drift's first and last 5%
    assert got["mean_start_mv"] == pytest.approx(1e3 * (start + 0.025 * drift), abs=0.05)
    assert got["mean_end_mv"] == pytest.approx(1e3 * (start + 0.975 * drift), abs=0.05)
    assert got["drift_mv"] == pytest.approx(1e3 * 0.95 * drift, abs=0.05)
    # the larger of the bump, on a drift 42.5% of the way from the start window, and the end
    deviation = max(abs(0.004 + 0.425 * drift), abs(0.95 * drift))
    assert got["deviation_max_mv"] == pytest.approx(1e3 * deviation, abs=0.1)


def test_balance_check_short_run_fails(tmp_path, monkeypatch):
    times, columns = check_waveforms(0.009, 0.002, stop=200e-6)
    write_wrdata(tmp_path / "balance_check.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "balance_check"]) == 1


def test_fullscale_rising_current_fails(tmp_path, monkeypatch):
    times, columns = fullscale_waveforms(0.012, 0.5, 3e-9, 0.4e-3, 0.020)
    columns[8] = -columns[8]
    write_wrdata(tmp_path / "fullscale.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 1


def test_fullscale_without_hold_fails(tmp_path, monkeypatch):
    times, columns = fullscale_waveforms(0.012, 0.5, 3e-9, 0.4e-3, 0.020)
    write_wrdata(tmp_path / "fullscale.txt", times, columns[:7] + columns[9:])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 1


def test_fullscale_without_pins_fails(tmp_path, monkeypatch):
    times, columns = fullscale_waveforms(0.012, 0.5, 3e-9, 0.4e-3, 0.020)
    write_wrdata(tmp_path / "fullscale.txt", times, columns[:9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 1


def test_fullscale_vin_feeding_its_source_fails(tmp_path, monkeypatch, capsys):
    times, columns = fullscale_waveforms(0.012, 0.5, 3e-9, 0.4e-3, 0.020, vin_current=-5e-6)
    write_wrdata(tmp_path / "fullscale.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 1
    assert "vin_resistance_kohm" not in capsys.readouterr().out


def test_fullscale_garbled_pin_fails(tmp_path, monkeypatch):
    times, columns = fullscale_waveforms(0.012, 0.5, 3e-9, 0.4e-3, 0.020)
    columns[11][(times > 55e-6) & (times < 56e-6)] = np.nan
    write_wrdata(tmp_path / "fullscale.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 1


def test_fullscale_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "fullscale.txt").write_text("0 1 0 2\nnan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 1


def test_unknown_bench_fails():
    assert post.main(["post", "nobench"]) == 2


def test_jitter_known(tmp_path, monkeypatch, capsys):
    import math
    frequencies = np.logspace(2, 10, 8 * 200 + 1)
    capacitance = 2.5e-12
    current = 4e-25
    tri = np.sqrt(current) / (2 * math.pi * frequencies * capacitance)
    node_white = 1e-16
    node = np.sqrt(node_white * (frequencies < 1e8) + 0.6673 ** 2 * tri ** 2)
    write_wrdata(tmp_path / "jitter_tri.txt", frequencies, [tri])
    write_wrdata(tmp_path / "jitter_node.txt", frequencies, [node])
    write_wrdata(tmp_path / "jitter_vdd.txt", np.array([0.0]), [np.array([3.3])])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "jitter"]) == 0
    got = figures(capsys.readouterr().out)
    ramp = math.sqrt(current * 1e-6 / 2) / capacitance
    spot = math.sqrt(node_white * (1e8 - 100))
    assert got["ramp_noise_mv"] == pytest.approx(ramp * 1e3, rel=0.02)
    assert got["node_coupling"] == pytest.approx(0.6673, rel=1e-3)
    assert got["node_noise_mv"] == pytest.approx(spot / 0.6673 * 1e3, rel=0.02)
    # the random walk of white current into C1 and independent noise of node X at three reversals
    expected = math.sqrt(ramp ** 2 + 6 * (spot / 0.6673) ** 2) / 3.3e6
    assert got["jitter_ps"] == pytest.approx(expected * 1e12, rel=0.02)
    assert got["jitter_start_shift_pct"] < 2


def test_jitter_missing_sweep_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "jitter_tri.txt", np.logspace(2, 10, 81), [np.ones(81) * 1e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "jitter"]) == 1


LOW_INPUT_FRACTIONS = [step[0] for step in post.LOW_INPUT_STEPS]


def low_input_waveforms(bends=None, ripple=0.02, delay=1.2e-6, error=0.0, high=2.7, low=0.55,
                        reference=500e3, fast=490e3):
    """Output steps of post.LOW_INPUT_STEPS, each reading fraction * 1 MHz * (1 + bend), then half scale
    at reference in the slow mode and at fast in the fast mode, the zero input, and the return to
    reference * (1 + error) delay after post.RETURN_S."""
    bends = bends or {}
    # coarse where the slowest steps run and the output rests, so that the file stays small
    times = np.concatenate((np.arange(0, 100e-6, 5e-9), np.arange(100e-6, 651e-6, 50e-9),
                            np.arange(651e-6, 720e-6, 5e-9), np.arange(720e-6, 970e-6, 50e-9),
                            np.arange(970e-6, 1013e-6, 5e-9)))
    frequency = np.full_like(times, 1e6)
    for fraction, start, stop, _ in post.LOW_INPUT_STEPS:
        inside = (times >= start) & (times < stop)
        frequency[inside] = fraction * 1e6 * (1 + bends.get(fraction, 0.0))
    frequency[times >= 651e-6] = reference
    frequency[times >= post.DONE_LOW_S] = fast
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(times))))

    # the output rests low from the zero input on, and restarts on a rising edge
    restart = post.RETURN_S + delay
    zero = (times >= post.ZERO_START_S) & (times < restart)
    phase[zero] = 0.75
    phase = np.where(times >= restart, (times - restart) * reference * (1 + error), phase)
    shape = np.abs(2 * (phase % 1.0) - 1) - 0.5
    triangle = low + (high - low) * (1 - np.abs(2 * (phase % 1.0) - 1))
    tri = np.where(zero, low + 0.3, triangle)

    # a larger ripple outside the lowest step catches a window in the wrong place
    size = np.where((times >= post.LOW_INPUT_STEPS[-1][1]) & (times < 651e-6), ripple, 10 * ripple)
    ve = 1.3 + size * shape
    vd = 1.65 + 2 * size * shape
    ve[zero], vd[zero] = 0.9, 3.2
    holding = (times >= post.DONE_HIGH_S) & (times < restart)
    ve[holding], vd[holding] = 1.0, 2.0

    # slow mode from the first edge after done, fast from the first edge after done falls
    slow = 3.3 * (((times > 40.6e-6) & (times < post.DONE_LOW_S + 1e-6)) | (times > restart + 0.2e-6))
    flat = np.ones_like(times)
    return times, [square_from_phase(phase), tri, ve, 3.3 * flat, vd, slow]


def run_low_input(tmp_path, monkeypatch, capsys, **arguments):
    times, columns = low_input_waveforms(**arguments)
    write_wrdata(tmp_path / "low_input.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 0
    return figures(capsys.readouterr().out)


def low_input_fails(tmp_path, monkeypatch, times, columns):
    write_wrdata(tmp_path / "low_input.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return post.main(["post", "low_input"]) == 1


def test_low_input_straight(tmp_path, monkeypatch, capsys):
    got = run_low_input(tmp_path, monkeypatch, capsys)
    assert got["freq_1_khz"] == pytest.approx(10.0, rel=1e-3)
    assert got["freq_2p5_khz"] == pytest.approx(25.0, rel=1e-3)
    assert got["freq_100_khz"] == pytest.approx(1000.0, rel=2e-3)
    assert got["inl_pct"] < 0.05
    assert got["ve_ripple_mv"] == pytest.approx(20.0, rel=0.03)
    assert got["vd_ripple_mv"] == pytest.approx(40.0, rel=0.03)


@pytest.mark.parametrize("fraction", [0.01, 1.0])
def test_low_input_bend(tmp_path, monkeypatch, capsys, fraction):
    # a bend at either end of the transfer, against the shared best-fit code
    bends = {fraction: 0.2 if fraction == 0.01 else -0.01}
    got = run_low_input(tmp_path, monkeypatch, capsys, bends=bends)
    frequencies = [fraction_ * 1e6 * (1 + bends.get(fraction_, 0.0)) for fraction_ in LOW_INPUT_FRACTIONS]
    expected = post.measure.inl_pct(LOW_INPUT_FRACTIONS, frequencies)
    assert expected > 0.15
    assert got["inl_pct"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("delay, error", [(1.2e-6, -0.003), (2.4e-6, 0.006)])
def test_zero_return_known(tmp_path, monkeypatch, capsys, delay, error):
    got = run_low_input(tmp_path, monkeypatch, capsys, delay=delay, error=error)
    assert got["first_edge_us"] == pytest.approx(delay * 1e6, abs=0.02)
    assert got["freq_settled_khz"] == pytest.approx(500.0, rel=1e-4)
    assert got["freq_error_pct"] == pytest.approx(100 * error, abs=0.01)
    assert got["tri_high_v"] == pytest.approx(2.7, abs=0.01)
    assert got["tri_low_v"] == pytest.approx(0.55, abs=0.01)
    assert got["vd_zero_v"] == pytest.approx(3.2)
    assert got["ve_hold_v"] == pytest.approx(1.0)
    assert got["vd_hold_v"] == pytest.approx(2.0)


@pytest.mark.parametrize("high, low, margin", [(2.7, 0.55, 0.15), (2.85, 0.6, 0.05), (3.1, 0.6, -0.2)])
def test_zero_return_worse_threshold(tmp_path, monkeypatch, capsys, high, low, margin):
    got = run_low_input(tmp_path, monkeypatch, capsys, high=high, low=low)
    assert got["swing_margin_v"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("reference, fast", [(510e3, 500e3), (500e3, 510e3)])
def test_zero_return_reference_in_the_slow_mode(tmp_path, monkeypatch, capsys, reference, fast):
    # the half scale in the fast mode before the zero input runs 2% apart from the slow mode's
    got = run_low_input(tmp_path, monkeypatch, capsys, reference=reference, fast=fast)
    assert got["freq_settled_khz"] == pytest.approx(reference / 1e3, rel=1e-4)
    assert got["freq_error_pct"] == pytest.approx(0.0, abs=0.01)


def test_low_input_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "low_input.txt").write_text("0 1 0 2 0 3 0 4 0 5 0 6\n1e-6 x 1e-6 2 1e-6 3 1e-6 4 1e-6 5 1e-6 6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 1


def test_low_input_without_mode_fails(tmp_path, monkeypatch):
    # the four columns of the deck before the zero return was added
    times, columns = low_input_waveforms()
    assert low_input_fails(tmp_path, monkeypatch, times, [columns[0], columns[2], columns[3], columns[4]])


def test_low_input_stalled_output_fails(tmp_path, monkeypatch):
    times, columns = low_input_waveforms()
    columns[0][(times > 351e-6) & (times < 651e-6)] = 0.0
    assert low_input_fails(tmp_path, monkeypatch, times, columns)


def test_zero_return_no_restart_fails(tmp_path, monkeypatch):
    times, columns = low_input_waveforms()
    columns[0][times > post.RETURN_S] = 0.0
    assert low_input_fails(tmp_path, monkeypatch, times, columns)


def test_zero_return_short_run_fails(tmp_path, monkeypatch):
    times, columns = low_input_waveforms()
    kept = times < post.RETURN_S + 15e-6
    assert low_input_fails(tmp_path, monkeypatch, times[kept], [column[kept] for column in columns])


def test_zero_return_left_in_the_slow_mode_fails(tmp_path, monkeypatch):
    # done never lowered, so the zero input would meet the slow loop
    times, columns = low_input_waveforms()
    columns[5][times > 40.6e-6] = 3.3
    assert low_input_fails(tmp_path, monkeypatch, times, columns)


def test_low_input_fast_mode_at_the_reference_fails(tmp_path, monkeypatch):
    times, columns = low_input_waveforms()
    columns[5][(times > 660e-6) & (times < 670e-6)] = 0.0
    assert low_input_fails(tmp_path, monkeypatch, times, columns)


def mismatch_waveforms(level, settled):
    """vd held from the start to the deck's end, the mean at level and the current 88 nS (settled - level)."""
    end = post.MISMATCH_END_S
    times = np.arange(0, end + 3e-6, 2e-9)
    phase = times * 1e6 - 0.3
    shape = np.abs(2 * (phase % 1.0) - 1) - 0.5
    mean, held = held_levels(times, np.zeros_like(times), [(0.0, end, post.HELD_READ_S, level)], settled, 88e-9)
    held = held + 20e-9 * shape
    return times, [1.65 + mean + 1.65 * shape, square_from_phase(phase), 3.3 * np.ones_like(times), held]


def run_mismatch(tmp_path, monkeypatch, capsys, *arguments):
    times, columns = mismatch_waveforms(*arguments)
    write_wrdata(tmp_path / "mismatch.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 0
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("level, settled", [(0.002, -0.004), (-0.007, 0.007), (0.010, 0.001)])
def test_mismatch_known(tmp_path, monkeypatch, capsys, level, settled):
    got = run_mismatch(tmp_path, monkeypatch, capsys, level, settled)
    assert got["mean_held_mv"] == pytest.approx(1e3 * level, abs=0.02)
    assert got["current_held_pa"] == pytest.approx(1e12 * 88e-9 * (settled - level), rel=2e-3)
    assert got["mean_offset_mv"] == pytest.approx(1e3 * settled, abs=0.05)
    assert got["hold_distance_mv"] == pytest.approx(1e3 * (settled - level), abs=0.05)


def test_mismatch_with_vd_fails(tmp_path, monkeypatch):
    # the earlier layout, with vd between fout_h and vdd
    times, columns = mismatch_waveforms(0.002, -0.004)
    columns.insert(2, 1.7 * np.ones_like(times))
    write_wrdata(tmp_path / "mismatch.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def test_mismatch_without_hold_fails(tmp_path, monkeypatch):
    times, columns = mismatch_waveforms(0.002, -0.004)
    write_wrdata(tmp_path / "mismatch.txt", times, columns[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def test_mismatch_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "mismatch.txt").write_text("0 1 0 2 0 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def test_mismatch_stopped_output_fails(tmp_path, monkeypatch):
    times, columns = mismatch_waveforms(0.002, -0.004)
    columns[1][times > post.MISMATCH_END_S - 2e-6] = 0.0
    write_wrdata(tmp_path / "mismatch.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def sequencing_waveforms(mean_step, tau, done_at, balance=0.012, level=-0.010):
    times = np.arange(0, 130e-6, 5e-9)
    running = times >= 11e-6
    hz = np.where(times < 117e-6, 1e6, 0.5e6) * running
    # rising edges 0.3 us clear of whole microseconds, where the windows start and end
    phase = np.concatenate(([0.0], np.cumsum(np.diff(times) * hz[1:]))) - 0.3
    cycle = phase % 1.0
    free = mean_step * np.exp(-(times - 11e-6) / tau) * running
    mean, held = held_levels(times, free, [(92e-6, 117e-6, post.HELD_READ_S, level)], balance, 88e-9)
    tri = np.where(running, 1.65 + mean + 1.65 * (np.abs(cycle - 0.5) * 2 - 0.5), 0.0)
    # steep sine edges, so the edge search interpolates them to well under a sample
    fout = 1.2 * np.clip(0.5 + 20 * np.sin(2 * np.pi * phase), 0, 1) * running
    flat = np.ones_like(times)
    done = np.where(times > done_at, 1.2, 0.0)
    code = [1.2 * flat if (14 >> bit) & 1 else 0 * flat for bit in range(5)]
    vdd = 3.3 * np.clip((times - 10e-6) / 1e-6, 0, 1)
    vd = 1.7 + 0.010 * ((times >= 92e-6) & (times < 117e-6))
    return times, [tri, fout * 3.3 / 1.2, fout, done, *code, vdd, 1.2 * flat, 1.3 * flat, 0 * flat, vd, held]


@pytest.mark.parametrize("mean_step", [-0.1, 0.1])
def test_sequencing_known(tmp_path, monkeypatch, capsys, mean_step):
    tau = 10e-6
    times, columns = sequencing_waveforms(mean_step, tau, 71.1e-6)
    write_wrdata(tmp_path / "sequencing.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sequencing"]) == 0
    got = figures(capsys.readouterr().out)
    # within 20 mV of the held estimate, 12 mV above the free run's end, and read on the next whole period
    crossing = 9e-6 + tau * np.log(abs(mean_step) / (0.020 + np.sign(mean_step) * 0.012))
    assert got["mean_settle_us"] == pytest.approx(1e6 * crossing + 0.5, abs=0.6)
    assert got["mean_final_mv"] == pytest.approx(12.0, abs=0.05)
    assert got["current_held_pa"] == pytest.approx(1e12 * 88e-9 * 0.022, rel=2e-3)
    assert got["done_us"] == pytest.approx(69.1, abs=0.01)
    assert got["fs_freq_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert got["mid_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert got["trim_code"] == 14


def test_sequencing_without_done_fails(tmp_path, monkeypatch):
    times, columns = sequencing_waveforms(0.1, 10e-6, 1.0)
    write_wrdata(tmp_path / "sequencing.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sequencing"]) == 1


def test_sequencing_missing_column_fails(tmp_path, monkeypatch):
    times, columns = sequencing_waveforms(0.1, 10e-6, 71.1e-6)
    write_wrdata(tmp_path / "sequencing.txt", times, columns[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sequencing"]) == 1


@pytest.mark.parametrize("bench", ["balance_check", "fullscale", "low_input", "mismatch"])
def test_missing_file_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", bench]) == 1
