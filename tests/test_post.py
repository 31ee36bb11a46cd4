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


def low_input_waveforms(hz, ve_low, ve_high):
    times = np.linspace(0, 650e-6, 130001)
    fout_h = np.where((times * hz) % 1.0 < 0.5, 3.3, 0.0)
    ve = ve_low + (ve_high - ve_low) * np.where(times > 300e-6, (times * hz) % 1.0, 0.5)
    return times, [fout_h, ve, 3.3 * np.ones_like(times)]


@pytest.mark.parametrize("hz", [9.99e3, 12e3])
def test_low_input_known(tmp_path, monkeypatch, capsys, hz):
    times, columns = low_input_waveforms(hz, 0.5, 2.2)
    write_wrdata(tmp_path / "low_input.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["freq_khz"] == pytest.approx(hz / 1e3, rel=1e-3)
    assert got["ve_min_v"] == pytest.approx(0.5, abs=0.01)
    assert got["ve_max_v"] == pytest.approx(2.2, abs=0.01)


def test_low_input_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "low_input"]) == 1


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
