"""Waveform tables written by ngspice."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read_table(path):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")

    text = path.read_text()
    if not text:
        raise MeasurementError(f"{path}: empty waveform file")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: ends in the middle of a line, so the run was cut short")
    lines = text.splitlines()

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasurementError(f"{path}: header does not start with time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two time points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    """One named column, with a clear error when the run did not save it."""
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"waveform has no column {name}")
    return table[key]


def write_table(path, columns):
    """Write columns in the wrdata layout (used for test cases and records)."""
    names = list(columns)
    if names[0] != "time":
        raise ValueError("the first column must be time")
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as file:
        file.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            file.write(" ".join(f"{value: .8e}" for value in row) + "\n")
