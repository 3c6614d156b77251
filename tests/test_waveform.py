from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import read_waveform
from synthetic import write_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name(tmp_path):
    path = tmp_path / "good.txt"
    time = np.array([0.0, 1e-12, 3e-12, 4e-12])
    write_wrdata(path, time, {"v_out": [1.0, -2.0, 3.5, 0.0], "i_vcc": [1e-3, 2e-3, 3e-3, 4e-3]})

    read_time, columns = read_waveform(path, ["i_vcc"])

    np.testing.assert_array_equal(read_time, time)
    assert list(columns) == ["v_out", "i_vcc"]
    np.testing.assert_array_equal(columns["v_out"], [1.0, -2.0, 3.5, 0.0])
    np.testing.assert_array_equal(columns["i_vcc"], [1e-3, 2e-3, 3e-3, 4e-3])


@pytest.mark.parametrize(
    "name, columns, message",
    [
        ("garbled.txt", (), "line 8: i_vcc is '1.900088260876249e-O2', not a finite number"),
        ("truncated.txt", (), "line 18 has 7 values, the header names 12 columns"),
        ("not_finite.txt", (), "line 11: v_out is 'nan', not a finite number"),
        ("time_repeat.txt", (), "line 7: time"),
        ("missing_column.txt", ("v_out", "v_src"), "missing column(s) v_src"),
        ("no_header.txt", (), "no header"),
        ("empty.txt", (), "empty"),
        ("absent.txt", (), "not found"),
    ],
)
def test_bad_file_names_file_and_fault(name, columns, message):
    with pytest.raises(MeasureError) as error:
        read_waveform(CASES / name, columns)
    assert str(CASES / name) in str(error.value)
    assert message in str(error.value)


def test_too_few_rows(tmp_path):
    path = tmp_path / "one_row.txt"
    path.write_text("time v_out\n 0.0 1.0\n")
    with pytest.raises(MeasureError, match="1 data row"):
        read_waveform(path)


def test_first_column_must_be_time(tmp_path):
    path = tmp_path / "no_scale.txt"
    path.write_text("v_out v_src\n 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(MeasureError, match="expected 'time'"):
        read_waveform(path)
