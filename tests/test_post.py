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


def fullscale_waveforms(offset, duty, td, supply):
    period = 1e-6
    times = np.linspace(0, 40e-6, 160001)
    peak_to_peak = 1.65 / (1 - 4 * td / period)
    phase = (times / period) % 1.0
    tri = 1.65 + offset + peak_to_peak * (np.abs(phase - 0.5) * 2 - 0.5)
    fout = np.where(((times - 0.1e-6) / period) % 1.0 < duty, 1.2, 0.0)
    fout_h = fout * 3.3 / 1.2
    flat = np.ones_like(times)
    return times, [tri, fout_h, fout, 3.3 * flat, 1.2 * flat, 1.65 * flat, supply * flat]


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_fullscale_known(tmp_path, monkeypatch, capsys, duty):
    times, columns = fullscale_waveforms(0.012, duty, 3e-9, 0.4e-3)
    write_wrdata(tmp_path / "fullscale.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "fullscale"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["freq_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert got["duty_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert got["supply_ma"] == pytest.approx(0.4, rel=1e-3)
    assert got["mean_offset_mv"] == pytest.approx(12.0, abs=0.2)
    assert got["td_ns"] == pytest.approx(3.0, abs=0.1)
    assert got["slope_mismatch_pct"] == pytest.approx(0.0, abs=0.2)


def test_fullscale_missing_file_fails(tmp_path, monkeypatch):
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
    expected = math.sqrt(ramp ** 2 + 2 * (spot / 0.6673) ** 2) / 3.3e6
    assert got["jitter_ps"] == pytest.approx(expected * 1e12, rel=0.02)
    assert got["jitter_start_shift_pct"] < 2


def test_jitter_missing_sweep_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "jitter_tri.txt", np.logspace(2, 10, 81), [np.ones(81) * 1e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "jitter"]) == 1


LOW_INPUT_FRACTIONS = [step[0] for step in post.LOW_INPUT_STEPS]


def square_from_phase(phase):
    """High over the first half of each cycle, with edges of a hundredth of a cycle."""
    inside = 0.25 - np.abs((phase + 0.25) % 1.0 - 0.5)
    return 3.3 * np.clip(0.5 + inside / 0.01, 0.0, 1.0)


def low_input_waveforms(bends, ripple):
    """Output steps of post.LOW_INPUT_STEPS, each reading fraction * 1 MHz * (1 + bend)."""
    times = np.arange(0, 661e-6, 5e-9)
    frequency = np.full_like(times, 1e6)
    for fraction, start, stop, _ in post.LOW_INPUT_STEPS:
        inside = (times >= start) & (times < stop)
        frequency[inside] = fraction * 1e6 * (1 + bends.get(fraction, 0.0))
    phase = np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(times))))
    shape = np.abs(2 * (phase % 1.0) - 1) - 0.5
    # a larger ripple outside the lowest step catches a window in the wrong place
    size = np.where(times >= post.LOW_INPUT_STEPS[-1][1], ripple, 10 * ripple)
    flat = np.ones_like(times)
    return times, [square_from_phase(phase), 1.3 + size * shape, 3.3 * flat, 1.65 + 2 * size * shape]


def run_low_input(tmp_path, monkeypatch, capsys, bends, ripple):
    times, columns = low_input_waveforms(bends, ripple)
    write_wrdata(tmp_path / "low_input.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 0
    return figures(capsys.readouterr().out)


def test_low_input_straight(tmp_path, monkeypatch, capsys):
    got = run_low_input(tmp_path, monkeypatch, capsys, {}, 0.02)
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
    got = run_low_input(tmp_path, monkeypatch, capsys, bends, 0.02)
    frequencies = [fraction_ * 1e6 * (1 + bends.get(fraction_, 0.0)) for fraction_ in LOW_INPUT_FRACTIONS]
    expected = post.measure.inl_pct(LOW_INPUT_FRACTIONS, frequencies)
    assert expected > 0.15
    assert got["inl_pct"] == pytest.approx(expected, rel=0.05)


def test_low_input_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 1


def test_low_input_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "low_input.txt").write_text("0 1 0 2 0 3 0 4\n1e-6 x 1e-6 2 1e-6 3 1e-6 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 1


def test_low_input_stalled_output_fails(tmp_path, monkeypatch):
    times, columns = low_input_waveforms({}, 0.02)
    columns[0][times > 500e-6] = 0.0
    write_wrdata(tmp_path / "low_input.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 1


ZERO_START_S = 70e-6


def zero_return_waveforms(delay, error, high, low, before=500e3):
    times = np.arange(0, 367e-6, 5e-9)
    start = post.RETURN_S + delay
    after = before * (1 + error)
    # the zero input starts 35 periods in, on a rising edge; the output then rests low
    phase = np.where(times < ZERO_START_S, times * before, 0.75)
    phase = np.where(times >= start, (times - start) * after, phase)
    fout_h = square_from_phase(phase)
    triangle = low + (high - low) * (1 - np.abs(2 * (phase % 1.0) - 1))
    tri = np.where((times >= ZERO_START_S) & (times < start), low + 0.3, triangle)
    flat = np.ones_like(times)
    return times, [fout_h, tri, 1.0 * flat, 3.3 * flat, 2.0 * flat]


def write_settled(path, frequency=500e3):
    times = np.arange(0, 62e-6, 5e-9)
    write_wrdata(path / "zero_return_settled.txt", times, [square_from_phase(times * frequency), 3.3 * np.ones_like(times)])


def run_zero_return(tmp_path, monkeypatch, capsys, *arguments):
    times, columns = zero_return_waveforms(*arguments)
    write_wrdata(tmp_path / "zero_return.txt", times, columns)
    write_settled(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "zero_return"]) == 0
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("delay, error", [(1.2e-6, -0.003), (2.4e-6, 0.006)])
def test_zero_return_known(tmp_path, monkeypatch, capsys, delay, error):
    got = run_zero_return(tmp_path, monkeypatch, capsys, delay, error, 2.7, 0.55)
    assert got["first_edge_us"] == pytest.approx(delay * 1e6, abs=0.02)
    assert got["freq_settled_khz"] == pytest.approx(500.0, rel=1e-4)
    assert got["freq_error_pct"] == pytest.approx(100 * error, abs=0.01)
    assert got["tri_high_v"] == pytest.approx(2.7, abs=0.01)
    assert got["tri_low_v"] == pytest.approx(0.55, abs=0.01)
    assert got["ve_hold_v"] == pytest.approx(1.0)
    assert got["vd_hold_v"] == pytest.approx(2.0)


@pytest.mark.parametrize("high, low, margin", [(2.7, 0.55, 0.15), (2.85, 0.6, 0.05), (3.1, 0.6, -0.2)])
def test_zero_return_worse_threshold(tmp_path, monkeypatch, capsys, high, low, margin):
    got = run_zero_return(tmp_path, monkeypatch, capsys, 1.2e-6, 0.0, high, low)
    assert got["swing_margin_v"] == pytest.approx(margin, abs=0.01)


def test_zero_return_no_restart_fails(tmp_path, monkeypatch):
    times, columns = zero_return_waveforms(1.2e-6, 0.0, 2.7, 0.55)
    columns[0][times > post.RETURN_S] = 0.0
    write_wrdata(tmp_path / "zero_return.txt", times, columns)
    write_settled(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "zero_return"]) == 1


def test_zero_return_missing_settled_run_fails(tmp_path, monkeypatch):
    times, columns = zero_return_waveforms(1.2e-6, 0.0, 2.7, 0.55)
    write_wrdata(tmp_path / "zero_return.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "zero_return"]) == 1


def test_zero_return_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "zero_return"]) == 1


def test_zero_return_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "zero_return.txt").write_text("0 1 0 2 0 3 0 4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "zero_return"]) == 1


def mismatch_waveforms(fast, slow, fast_shift, slow_shift, gm=2.6e-6):
    """Fast window: the mean settles exponentially onto fast, with vd's slope set by gm.
    Slow window: the mean sits at slow, and vd's slope implies slow_shift more at the slow gm."""
    times = np.arange(0, 60e-6, 2e-9)
    phase = times * 1e6
    shape = np.abs(2 * ((phase + 0.25) % 1.0) - 1) - 0.5
    settle = 8e-6
    # fast_shift is the distance still to go at 30 us, the middle of the fast window
    amplitude = -fast_shift * np.exp(30e-6 / settle)
    fast_mean = fast + amplitude * np.exp(-times / settle)
    centre = np.where(times < 40e-6, fast_mean, slow)
    tri = 1.65 + centre + 1.65 * shape
    fast_vd = gm * amplitude * settle / post.C2_F * np.exp(-times / settle)
    slow_slope = slow_shift * post.SLOW_GM_S / post.C2_F
    vd = 1.7 + np.where(times < 40e-6, fast_vd, fast_vd[times < 40e-6][-1] + slow_slope * (times - 40e-6))
    return times, [tri, square_from_phase(phase), vd, 3.3 * np.ones_like(times)]


def run_mismatch(tmp_path, monkeypatch, capsys, *arguments):
    times, columns = mismatch_waveforms(*arguments)
    write_wrdata(tmp_path / "mismatch.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 0
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("fast, slow, fast_shift, slow_shift, worst", [
    (0.003, -0.004, 0.002, -0.008, -0.012),
    (-0.009, 0.004, -0.003, 0.002, -0.012),
    (0.002, 0.001, 0.004, 0.001, 0.006)])
def test_mismatch_both_modes(tmp_path, monkeypatch, capsys, fast, slow, fast_shift, slow_shift, worst):
    got = run_mismatch(tmp_path, monkeypatch, capsys, fast + fast_shift, slow, fast_shift, slow_shift)
    assert got["mean_fast_mv"] == pytest.approx(1e3 * (fast + fast_shift), abs=0.1)
    assert got["gm_fast_us"] == pytest.approx(2.6, rel=0.02)
    assert got["mean_slow_mv"] == pytest.approx(1e3 * (slow + slow_shift), abs=0.1)
    assert got["mean_offset_mv"] == pytest.approx(1e3 * worst, abs=0.1)


def test_mismatch_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def test_mismatch_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "mismatch.txt").write_text("0 1 0 2 0 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def test_mismatch_stopped_output_fails(tmp_path, monkeypatch):
    times, columns = mismatch_waveforms(0.0, 0.0, 0.0, 0.0)
    columns[1][times > 45e-6] = 0.0
    write_wrdata(tmp_path / "mismatch.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "mismatch"]) == 1


def test_zero_return_reference_from_settled_run(tmp_path, monkeypatch, capsys):
    # the second run's half scale before the zero input runs 2% slow, as in the fast mode
    times, columns = zero_return_waveforms(1.2e-6, 0.02, 2.7, 0.55)
    write_wrdata(tmp_path / "zero_return.txt", times, columns)
    write_settled(tmp_path, 510e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "zero_return"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["freq_settled_khz"] == pytest.approx(510.0, rel=1e-4)
    assert got["freq_error_pct"] == pytest.approx(0.0, abs=0.01)


def sequencing_waveforms(mean_step, tau, done_at):
    times = np.arange(0, 105e-6, 5e-9)
    running = times >= 11e-6
    hz = np.where(times < 92e-6, 1e6, 0.5e6) * running
    phase = np.concatenate(([0.0], np.cumsum(np.diff(times) * hz[1:])))
    cycle = phase % 1.0
    mean = 1.65 + mean_step * np.exp(-(times - 11e-6) / tau) * running
    tri = np.where(running, mean + 1.65 * (np.abs(cycle - 0.5) * 2 - 0.5), 0.0)
    # steep sine edges, so the edge search interpolates them to well under a sample
    fout = 1.2 * np.clip(0.5 + 20 * np.sin(2 * np.pi * phase), 0, 1) * running
    flat = np.ones_like(times)
    done = np.where(times > done_at, 1.2, 0.0)
    code = [1.2 * flat if (14 >> bit) & 1 else 0 * flat for bit in range(5)]
    vdd = 3.3 * np.clip((times - 10e-6) / 1e-6, 0, 1)
    return times, [tri, fout * 3.3 / 1.2, fout, done, *code, vdd, 1.2 * flat, 1.3 * flat, 0 * flat]


@pytest.mark.parametrize("mean_step", [-0.1, 0.1])
def test_sequencing_known(tmp_path, monkeypatch, capsys, mean_step):
    tau = 10e-6
    times, columns = sequencing_waveforms(mean_step, tau, 71.1e-6)
    write_wrdata(tmp_path / "sequencing.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "sequencing"]) == 0
    got = figures(capsys.readouterr().out)
    # the mean leaves 20 mV at 11 us + tau ln 5, and is read on the next whole period
    assert got["mean_settle_us"] == pytest.approx(9 + tau * np.log(5) * 1e6, abs=1.0)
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
