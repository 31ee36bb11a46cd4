import numpy as np
import pytest

from fenrampvfc import post
from test_post import figures, held_levels, square_from_phase, write_wrdata


def startup_waveforms(done_at, full_hz, mid_hz, td, step=0.1, balance=0.015, level=-0.012, code=14, vfs_current=16e-6,
                      sel_falls=None):
    times = np.arange(0, 130e-6, 2e-9)
    vdd, vddl = 3.3, 1.2
    hz = np.where(times < 117e-6, full_hz, mid_hz)
    # rising edges clear of whole microseconds, where the windows start and end
    phase = np.cumsum(hz) * 2e-9 - 0.3
    period = 1 / hz
    amplitude = (vdd / 2) / (1 - 4 * td / period)
    # the mean settles from step after EN onto vdd/2, then vd is held from 92 us to 117 us
    free = step * np.exp(-np.clip(times - 2e-6, 0, None) / 5e-6)
    mean, held = held_levels(times, free, [(92e-6, 117e-6, post.HELD_READ_S, level)], balance, 88e-9)
    tri = vdd / 2 + mean + amplitude * (np.abs(phase % 1.0 - 0.5) * 2 - 0.5)
    fout_h = square_from_phase(phase)
    fout = fout_h * vddl / vdd
    flat = np.ones_like(times)
    done = np.where(times > done_at, vddl, 0.0)
    bits = [vddl * ((code >> bit) & 1) * flat for bit in range(5)]
    vd = 1.7 + 0.010 * ((times >= 92e-6) & (times < 117e-6))
    # sel falls at done; vfs carries vfs_current from 55.5 us, which the last eight periods lie after, and
    # 2.5 times that before
    sel_h = np.where(times < (done_at if sel_falls is None else sel_falls), vdd, 0.0)
    current = np.select([times < 55.5e-6, sel_h > 0], [2.5 * vfs_current, vfs_current], 0.0)
    vfs_source = (vdd / 2 + vdd / 4) * flat
    columns = [tri, fout_h, fout, done] + bits + [vdd * flat, vddl * flat, 1.3 * flat,
                                                  fout_h, vdd * flat, sel_h, 0 * flat, vd, held,
                                                  vfs_source, vfs_source - 1e3 * current]
    return times, columns


@pytest.mark.parametrize("full_hz, mid_hz, step, balance, level, vfs_current", [
    (1.0e6, 0.5e6, 0.1, 0.015, -0.012, 16e-6), (0.99e6, 0.51e6, 0.1, -0.015, 0.010, 8e-6),
    (1.0e6, 0.5e6, -0.1, 0.012, -0.012, -12e-6)])
def test_startup_known(tmp_path, monkeypatch, capsys, full_hz, mid_hz, step, balance, level, vfs_current):
    times, columns = startup_waveforms(64.5e-6, full_hz, mid_hz, 5e-9, step, balance, level,
                                       vfs_current=vfs_current)
    write_wrdata(tmp_path / "startup.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["done_us"] == pytest.approx(62.5, abs=0.01)
    assert got["fs_freq_mhz"] == pytest.approx(full_hz / 1e6, rel=1e-3)
    assert got["mid_error_pct"] == pytest.approx(100 * (mid_hz - 0.5e6) / 1e6, abs=0.05)
    assert got["td_ns"] == pytest.approx(5.0, abs=0.2)
    assert got["mean_final_mv"] == pytest.approx(1e3 * balance, abs=0.05)
    assert got["current_held_pa"] == pytest.approx(1e12 * 88e-9 * (balance - level), rel=2e-3)
    # within 20 mV of the held estimate, not of the free run's end, and read on the next whole period
    crossing = 5e-6 * np.log(abs(step) / (0.020 + np.sign(step) * balance))
    assert got["mean_settle_us"] == pytest.approx(1e6 * crossing + 0.5, abs=0.6)
    assert got["trim_code"] == 14
    assert got["vfs_current_ua"] == pytest.approx(1e6 * vfs_current, rel=1e-3)


def test_startup_without_done_fails(tmp_path, monkeypatch):
    times, columns = startup_waveforms(200e-6, 1e6, 0.5e6, 5e-9)
    write_wrdata(tmp_path / "startup.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def test_startup_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def test_startup_without_hold_fails(tmp_path, monkeypatch):
    times, columns = startup_waveforms(64.5e-6, 1e6, 0.5e6, 5e-9)
    write_wrdata(tmp_path / "startup.txt", times, columns[:-4] + columns[-2:])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def test_startup_garbled_held_current_fails(tmp_path, monkeypatch):
    times, columns = startup_waveforms(64.5e-6, 1e6, 0.5e6, 5e-9)
    columns[-3][(times > 115e-6) & (times < 116e-6)] = np.nan
    write_wrdata(tmp_path / "startup.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def test_startup_stopped_in_hold_fails(tmp_path, monkeypatch):
    times, columns = startup_waveforms(64.5e-6, 1e6, 0.5e6, 5e-9)
    columns[1][times > 115e-6] = 0.0
    write_wrdata(tmp_path / "startup.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1


def search_vectors(done_at=64.5e-6, sel_falls=None):
    times, columns = startup_waveforms(done_at, 1e6, 0.5e6, 5e-9, sel_falls=sel_falls)
    return times, dict(zip(post.STARTUP_VECTORS, columns))


@pytest.mark.parametrize("done_at", [64.5e-6, 64.2e-6])
def test_search_window_ends_before_done(capsys, done_at):
    # done just after an edge or just before one: the last period must end before done either way
    times, vectors = search_vectors(done_at)
    vectors["vfs"] = np.where((times > 63.3e-6) & (times < 64.3e-6), vectors["vfs_source"] - 0.1,
                              vectors["vfs"])
    post.search_load(times, vectors, 3.3, 1.2)
    got = figures(capsys.readouterr().out)
    if done_at > 64.3e-6:
        assert got["vfs_current_ua"] == pytest.approx((7 * 16 + 100) / 8, rel=1e-3)
    else:
        assert got["vfs_current_ua"] == pytest.approx((0.2 * 40 + 7.8 * 16) / 8, rel=1e-3)


def test_search_with_sel_low_fails():
    times, vectors = search_vectors(sel_falls=60e-6)
    with pytest.raises(post.MeasurementError):
        post.search_load(times, vectors, 3.3, 1.2)


def test_search_too_short_fails():
    times, vectors = search_vectors(done_at=6.5e-6)
    with pytest.raises(post.MeasurementError):
        post.search_load(times, vectors, 3.3, 1.2)


def test_startup_without_vfs_fails(tmp_path, monkeypatch):
    times, columns = startup_waveforms(64.5e-6, 1e6, 0.5e6, 5e-9)
    write_wrdata(tmp_path / "startup.txt", times, columns[:-2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "startup"]) == 1
