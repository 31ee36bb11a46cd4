import numpy as np
import pytest

from fenrampvfc import post
from test_post import figures, write_wrdata


def startup_waveforms(done_at, full_hz, mid_hz, td, code=14):
    times = np.arange(0, 105e-6, 2e-9)
    vdd, vddl = 3.3, 1.2
    hz = np.where(times < 92e-6, full_hz, mid_hz)
    phase = np.cumsum(hz) * 2e-9 % 1.0
    period = 1 / hz
    amplitude = (vdd / 2) / (1 - 4 * td / period)
    offset = 0.1 * np.exp(-np.clip(times - 2e-6, 0, None) / 5e-6)
    tri = vdd / 2 + offset + amplitude * (np.abs(phase - 0.5) * 2 - 0.5)
    fout = np.where(phase < 0.5, vddl, 0.0)
    flat = np.ones_like(times)
    done = np.where(times > done_at, vddl, 0.0)
    bits = [vddl * ((code >> bit) & 1) * flat for bit in range(5)]
    columns = [tri, fout * vdd / vddl, fout, done] + bits + [vdd * flat, vddl * flat, 1.3 * flat,
                                                             fout * vdd / vddl, vdd * flat, 0 * flat, 0 * flat]
    return times, columns


@pytest.mark.parametrize("full_hz, mid_hz", [(1.0e6, 0.5e6), (0.99e6, 0.51e6)])
def test_startup_known(tmp_path, monkeypatch, capsys, full_hz, mid_hz):
    times, columns = startup_waveforms(64.5e-6, full_hz, mid_hz, 5e-9)
    write_wrdata(tmp_path / "startup.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["done_us"] == pytest.approx(62.5, abs=0.01)
    assert got["fs_freq_mhz"] == pytest.approx(full_hz / 1e6, rel=1e-3)
    assert got["mid_error_pct"] == pytest.approx(100 * (mid_hz - 0.5e6) / 1e6, abs=0.05)
    assert got["td_ns"] == pytest.approx(5.0, abs=0.2)
    assert got["mean_settle_us"] == pytest.approx(8.05, abs=1.1)
    assert got["trim_code"] == 14


def test_startup_without_done_fails(tmp_path, monkeypatch):
    times, columns = startup_waveforms(200e-6, 1e6, 0.5e6, 5e-9)
    write_wrdata(tmp_path / "startup.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def test_startup_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1
