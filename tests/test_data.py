import pytest

from fenrampvfc.data import read_wrdata, report
from fenrampvfc.measure import MeasurementError


def test_reads_two_vectors(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 1.0 0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    scale, vectors = read_wrdata(str(path), ["a", "b"])
    assert list(scale) == [0, 1e-9]
    assert list(vectors["b"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", ["", "0 1.0 0\n", "0 1.0 0 x\n", "0 1 0 2\n1 1 2 2\n"])
def test_garbled_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(str(path), ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_report_refuses_nan(capsys):
    report("f_mhz", 1.0)
    assert capsys.readouterr().out == "f_mhz = 1\n"
    with pytest.raises(MeasurementError):
        report("f_mhz", float("nan"))
