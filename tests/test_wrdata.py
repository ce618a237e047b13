import numpy as np
import pytest

from trim.wrdata import RecordError, read_columns, read_complex, read_series


def write(path, text):
    path.write_text(text)
    return path


def test_real_record(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) v(b)\n 0 1 2\n 1e-6 3 4\n 1e-6 3 4\n 2e-6 5 -6\n")
    time, first, second = read_series(path, 2)
    assert list(time) == [0, 1e-6, 2e-6]
    assert list(first) == [1, 3, 5]
    assert list(second) == [2, 4, -6]


def test_complex_record(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency v(b) v(b)\n 10 1 -0.5\n 100 0.5 0.25\n")
    frequency, value = read_complex(path)
    assert list(frequency) == [10, 100]
    assert value[0] == 1 - 0.5j and value[1] == 0.5 + 0.25j


def test_wrong_vector_count_fails(tmp_path):
    path = write(tmp_path / "a.txt", " time v(a) v(b)\n 0 1 2\n 1 3 4\n")
    with pytest.raises(RecordError):
        read_columns(path)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 1\n",
    " time v(a)\n 0 1\n 1 nan\n",
    " time v(a)\n 0 1\n 1 garbled\n",
    " time v(a)\n 0 1\n 1\n",
    " time v(a)\n 1 1\n 0 2\n",
])
def test_garbled_record_fails(tmp_path, text):
    with pytest.raises(RecordError):
        read_columns(write(tmp_path / "a.txt", text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_columns(tmp_path / "none.txt")


def test_falling_frequency_fails(tmp_path):
    with pytest.raises(RecordError):
        read_complex(write(tmp_path / "ac.txt", " frequency v(b) v(b)\n 100 1 0\n 10 1 0\n"))
