import re

import numpy as np
import pytest

from fenrampvfc import slow_start
from test_post import square_from_phase, write_wrdata


def settled_run(levels, early=None, stop=20e-6):
    """fout_h at 1 MHz and every node at its level, or at early before 10 us."""
    times = np.arange(0, stop, 2e-9)
    phase = times * 1e6 - 0.3
    columns = [square_from_phase(phase), 3.3 * np.ones_like(times)]
    for node in slow_start.NODES:
        column = np.full_like(times, levels[node])
        if early is not None:
            column[times < 10e-6] = early
        # a ripple at the output's rate, which whole periods average out
        columns.append(column + 0.002 * np.sin(2 * np.pi * phase))
    return times, columns


def levels_known():
    levels = {"trislow": 1.6605}
    levels.update({node: 3.3 - 0.02 * index for index, node in enumerate(slow_start.UP, 1)})
    levels.update({node: 0.015 * index for index, node in enumerate(slow_start.DOWN, 1)})
    return levels


def written(tmp_path, times, columns):
    source = tmp_path / "slow_start.txt"
    write_wrdata(source, times, columns)
    target = tmp_path / "slow_start.inc"
    assert slow_start.main(["slow_start", str(source), str(target)]) == 0
    return target.read_text()


def source_levels(text):
    """Each node's level from the written sources, evaluated at vdd = 3.3."""
    levels = {}
    for node, expression in re.findall(r"^Vstart_(\w+) start_\w+ 0 pwl\(0 0 1u (\S+)\)$", text, re.MULTILINE):
        levels[node] = eval(expression.strip("{}").replace("vdd", "3.3"))
    return levels


def test_slow_start_known(tmp_path):
    levels = levels_known()
    text = written(tmp_path, *settled_run(levels, early=0.0))
    got = source_levels(text)
    assert sorted(got) == sorted(slow_start.NODES)
    for node in slow_start.NODES:
        assert got[node] == pytest.approx(levels[node], abs=2e-5)
    # the stacks follow their own rail and the filter mid-rail
    assert "{vdd-0.02000}" in text
    assert "{vdd/2+0.01050}" in text
    assert "Rstart_trislow start_trislow xcore.xcompensation.trislow 100\n" in text
    assert "Rstart_down9 start_down9 xcore.xcompensation.down9 10000\n" in text


def test_slow_start_reads_the_end(tmp_path):
    # a run that had not settled before 10 us: only the last periods count
    levels = levels_known()
    got = source_levels(written(tmp_path, *settled_run(levels, early=1.0)))
    assert got["up5"] == pytest.approx(levels["up5"], abs=2e-5)
    assert got["down2"] == pytest.approx(levels["down2"], abs=2e-5)


def test_slow_start_missing_file_fails(tmp_path):
    assert slow_start.main(["slow_start", str(tmp_path / "none.txt"), str(tmp_path / "out.inc")]) == 1


def test_slow_start_missing_node_fails(tmp_path):
    times, columns = settled_run(levels_known())
    write_wrdata(tmp_path / "slow_start.txt", times, columns[:-1])
    assert slow_start.main(["slow_start", str(tmp_path / "slow_start.txt"), str(tmp_path / "out.inc")]) == 1


def test_slow_start_too_few_periods_fails(tmp_path):
    times, columns = settled_run(levels_known(), stop=3.5e-6)
    write_wrdata(tmp_path / "slow_start.txt", times, columns)
    assert slow_start.main(["slow_start", str(tmp_path / "slow_start.txt"), str(tmp_path / "out.inc")]) == 1
