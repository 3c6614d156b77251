from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import read_envelope, write_envelope

CASES = Path(__file__).parent / "cases"
STIMULUS = ("main_i", "main_q", "aux_i", "aux_q", "vcc")
RESPONSE = ("out_i", "out_q")
GOOD = "# out_i out_q\n2\n 1.0e-02 -2.0e-02\n 3.0e-02 4.0e-02\n"


def test_round_trip_is_exact(tmp_path):
    rng = np.random.default_rng(3)
    columns = {name: rng.normal(scale=1e-2, size=17) for name in STIMULUS}
    columns["vcc"] = np.full(17, 2.5)
    path = tmp_path / "stimulus.txt"
    write_envelope(path, columns)

    lines = path.read_text().splitlines()
    assert lines[0] == "# main_i main_q aux_i aux_q vcc"
    assert lines[1] == "17"
    assert len(lines) == 19

    read = read_envelope(path, STIMULUS)
    assert list(read) == list(STIMULUS)
    for name in STIMULUS:
        np.testing.assert_array_equal(read[name], columns[name])


@pytest.mark.parametrize(
    "name, names, message",
    [
        ("envelope_truncated.txt", STIMULUS, "truncated, 4 of 6 rows"),
        ("envelope_garbled.txt", RESPONSE, "line 5: out_i is '1.2247448713915890e-O1', not a finite number"),
        ("absent.txt", RESPONSE, "not found"),
    ],
)
def test_bad_case_names_file_and_fault(name, names, message):
    with pytest.raises(MeasureError) as error:
        read_envelope(CASES / name, names)
    assert str(CASES / name) in str(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n \n", "empty"),
        ("out_i out_q\n2\n 1.0 2.0\n 3.0 4.0\n", "not a '#' header"),
        ("# out_q out_i\n2\n 1.0 2.0\n 3.0 4.0\n", "header names out_q out_i, expected out_i out_q"),
        ("# out_i\n2\n 1.0\n 3.0\n", "header names out_i, expected out_i out_q"),
        ("# out_i out_q\n", "not a whole sample count"),
        ("# out_i out_q\n2.5\n 1.0 2.0\n 3.0 4.0\n", "line 2 is '2.5', not a whole sample count"),
        ("# out_i out_q\ntwo\n 1.0 2.0\n 3.0 4.0\n", "not a whole sample count"),
        ("# out_i out_q\n0\n", "not a whole sample count"),
        ("# out_i out_q\n2 2\n 1.0 2.0\n 3.0 4.0\n", "not a whole sample count"),
        ("# out_i out_q\n3\n 1.0 2.0\n 3.0 4.0\n", "truncated, 2 of 3 rows"),
        ("# out_i out_q\n1\n 1.0 2.0\n 3.0 4.0\n", "2 rows, the count says 1"),
        ("# out_i out_q\n2\n 1.0 2.0\n 3.0 4.0 5.0\n", "line 4 has 3 values, the header names 2 columns"),
        ("# out_i out_q\n2\n 1.0 2.0\n 3.0\n", "line 4 has 1 values"),
        ("# out_i out_q\n2\n 1.0 nan\n 3.0 4.0\n", "line 3: out_q is 'nan', not a finite number"),
        ("# out_i out_q\n2\n 1.0 2.0\n -inf 4.0\n", "line 4: out_i is '-inf'"),
    ],
)
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "response.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="response.txt") as error:
        read_envelope(path, RESPONSE)
    assert message in str(error.value)


def test_good_file_reads(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text(GOOD)
    read = read_envelope(path, RESPONSE)
    np.testing.assert_array_equal(read["out_i"], [1e-2, 3e-2])
    np.testing.assert_array_equal(read["out_q"], [-2e-2, 4e-2])


@pytest.mark.parametrize(
    "columns, message",
    [
        ({}, "no columns"),
        ({"out_i": [1.0, 2.0], "out_q": [1.0]}, "different lengths"),
        ({"out_i": [], "out_q": []}, "no samples"),
        ({"out_i": [1.0, np.nan], "out_q": [1.0, 2.0]}, "not a finite number"),
        ({"out_i": [1.0 + 1.0j], "out_q": [1.0]}, "real array"),
        ({"out i": [1.0], "out_q": [1.0]}, "cannot stand in a header"),
    ],
)
def test_bad_columns_are_not_written(tmp_path, columns, message):
    path = tmp_path / "stimulus.txt"
    with pytest.raises(MeasureError, match=message):
        write_envelope(path, columns)
    assert not path.exists()
