import os

import numpy as np
import pytest

from measure.records import RecordError, read_wrdata
from synthetic import write_record

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
COLUMNS = ["v(frame)", "iload", "rl"]


def test_round_trip(tmp_path):
    path = tmp_path / "record.dat"
    time = np.linspace(0, 1e-6, 11)
    write_record(path, {"time": time, "v(frame)": time * 2, "iload": time * 3, "rl": time + 4e6})
    record = read_wrdata(path, COLUMNS)
    assert record["iload"] == pytest.approx(time * 3)
    assert record["rl"][-1] == pytest.approx(4e6 + 1e-6)


@pytest.mark.parametrize(
    "name", ["garbled_record.dat", "short_row_record.dat", "header_only_record.dat", "no_header_record.dat"]
)
def test_bad_records_fail(name):
    with pytest.raises(RecordError):
        read_wrdata(os.path.join(CASES, name), COLUMNS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "absent.dat", COLUMNS)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "record.dat"
    time = np.linspace(0, 1e-6, 11)
    write_record(path, {"time": time, "v(frame)": time, "iload": time})
    with pytest.raises(RecordError, match="rl"):
        read_wrdata(path, COLUMNS)


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "record.dat"
    time = np.array([0.0, 2.0, 1.0, 3.0])
    write_record(path, {"time": time, "v(frame)": time, "iload": time, "rl": time})
    with pytest.raises(RecordError, match="backwards"):
        read_wrdata(path, COLUMNS)
