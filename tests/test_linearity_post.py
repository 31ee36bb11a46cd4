import numpy as np
import pytest

from fenrampvfc import measure, post
from test_post import figures, write_wrdata


def linearity_waveforms(frequencies):
    times = np.arange(0, 153e-6, 2e-9)
    hz = np.full_like(times, frequencies[0])
    start = 0.0
    for (fraction, end), frequency in zip(post.LINEARITY_STEPS, frequencies):
        hz[(times >= start) & (times < end)] = frequency
        start = end
    phase = np.cumsum(hz) * 2e-9 % 1.0
    # smooth edges, so that an interpolated crossing is exact to well under a sample; a 2 ns square
    # edge moves each window's frequency by up to 0.05 %
    return times, [1.65 + 1.65 * np.cos(2 * np.pi * phase), 3.3 * np.ones_like(times)]


@pytest.mark.parametrize("bow", [0.0, 0.02, -0.02])
def test_linearity_known(tmp_path, monkeypatch, capsys, bow):
    fractions = np.array([fraction for fraction, _ in post.LINEARITY_STEPS])
    frequencies = 1e6 * fractions * (1 + bow * (1 - fractions))
    times, columns = linearity_waveforms(frequencies)
    write_wrdata(tmp_path / "linearity.txt", times, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "linearity"]) == 0
    got = figures(capsys.readouterr().out)
    assert got["freq_100_khz"] == pytest.approx(1000.0, rel=2e-3)
    assert got["freq_10_khz"] == pytest.approx(frequencies[-1] / 1e3, rel=2e-3)
    assert got["inl_pct"] == pytest.approx(measure.inl_pct(fractions, frequencies), abs=0.02)
    if bow:
        assert got["inl_pct"] > 0.15


def test_linearity_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "linearity"]) == 1
