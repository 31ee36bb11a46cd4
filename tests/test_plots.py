import numpy as np
import pytest

from fenrampvfc import plots
from fenrampvfc.measure import MeasurementError


def test_trim_code_weights_each_bit():
    low, high = 0.0, 1.2
    vectors = {f"trim{bit}": np.array([low, low]) for bit in range(5)}
    vectors["trim0"] = np.array([high, low])
    vectors["trim4"] = np.array([low, high])
    vectors["trim2"] = np.array([high, high])
    assert plots.trim_code(vectors, 0.6).tolist() == [5, 20]


def test_csv_reads_columns(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c,fs_mhz\n-40,1.01\n125,0.99\n")
    data = plots.read_csv(str(path), ["temp_c", "fs_mhz"])
    assert data["temp_c"].tolist() == [-40.0, 125.0]
    assert data["fs_mhz"].tolist() == [1.01, 0.99]


def test_csv_missing_column_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c\n-40\n")
    with pytest.raises(MeasurementError):
        plots.read_csv(str(path), ["temp_c", "fs_mhz"])


def test_csv_garbled_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("temp_c,fs_mhz\n-40,fast\n")
    with pytest.raises(MeasurementError):
        plots.read_csv(str(path), ["temp_c", "fs_mhz"])


def test_csv_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plots.read_csv(str(tmp_path / "none.csv"), ["temp_c"])
