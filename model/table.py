from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header of vector names")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path} is empty or has ragged rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has time running backwards or values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times at which signal rises through threshold, interpolated between samples."""
    above = signal > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    share = (threshold - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])
