"""Reader for ngspice wrdata files."""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A simulator record that is missing, empty or garbled."""


def read_table(path):
    """Return the column names and a float array of rows from a wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two rows")
    names, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise RecordError(f"{path}: unparsed row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value is not finite")
    return names, data


def read_series(path, count):
    """Return the scale and count real vectors of a record, with repeated time points removed."""
    names, data = read_table(path)
    if len(names) != count + 1:
        raise RecordError(f"{path}: {len(names) - 1} vectors beside the scale, not {count}")
    scale = data[:, 0]
    if not np.all(np.diff(scale) >= 0):
        raise RecordError(f"{path}: the scale runs backwards")
    keep = np.concatenate(([True], np.diff(scale) > 0))
    return scale[keep], *(data[keep, column] for column in range(1, count + 1))


def read_columns(path):
    """Return the scale and the one vector of a real record."""
    return read_series(path, 1)


def read_complex(path):
    """Return the frequency and one complex vector of an AC record (real and imaginary columns)."""
    names, data = read_table(path)
    if len(names) < 3:
        raise RecordError(f"{path}: an AC record needs real and imaginary columns")
    frequency = data[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise RecordError(f"{path}: frequencies are not rising")
    return frequency, data[:, 1] + 1j * data[:, 2]
