import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"

# the script needs KLayout's Python module, which $PYTHON_EXE has
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

spec = importlib.util.spec_from_file_location("rule_cases", ROOT / "tests" / "cases" / "rule_cases.py")
rule_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rule_cases)

VIOLATION = re.compile(r"^(\S+) (\S+) \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um: ")
COUNT = re.compile(r"^(\S+): (\d+) violations$")


def run(*arguments):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return rule_cases.write_all(tmp_path_factory.mktemp("rule_cases"))


def params():
    return [
        pytest.param(case, id=case.name, marks=[pytest.mark.xfail(reason=case.miss, strict=True)] if case.miss else [])
        for case in rule_cases.CASES
    ]


@pytest.mark.parametrize("case", params())
def test_case(cases, case):
    result = run(cases[case.name])
    lines = result.stdout.splitlines()
    reported = {match.group(1) for match in map(VIOLATION.match, lines) if match}
    counted = {match.group(1) for match in map(COUNT.match, lines) if match and match.group(2) != "0"}

    assert result.returncode == (1 if case.fails else 0), result.stdout + result.stderr
    assert reported == case.fails
    assert counted == case.fails
    for value in case.values:
        assert value in result.stdout


def test_every_rule_has_a_closing_line(cases):
    result = run(cases["clean"])
    assert result.returncode == 0, result.stdout + result.stderr
    closed = {line.split(":")[0] for line in result.stdout.splitlines() if COUNT.match(line)}
    assert closed == {"LU.b", "TM2.bR"} | {f"M{n}.{kind}" for n in range(1, 6) for kind in "ef"}


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(path).returncode == 2


def test_top_cell_not_found_fails(cases):
    result = run(cases["clean"], "--top", "vfc_oscillator")
    assert result.returncode == 2
    assert "no cell vfc_oscillator" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    import gdstk

    library = gdstk.Library()
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    assert run(path).returncode == 2
    assert run(path, "--top", "second").returncode == 0
