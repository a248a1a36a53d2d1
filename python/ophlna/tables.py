import math
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_MEASURE = re.compile(r"^\s*(?:Error:\s*measure|\.?meas(?:ure)?\s+\w+)\s+(\w+)\b", re.IGNORECASE)


def figure_lines(text, names):
    """(name, value) for every printed line of the named figures, in order. A failed measure
    of one of them, a value that is not a number or one that is not finite raises."""
    wanted = {name.lower(): name for name in names}
    for line in text.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed and failed.group(1).lower() in wanted and (
                "failed" in line or line.lstrip().lower().startswith("error")):
            raise ValueError(f"measure {failed.group(1)} failed: {line.strip()}")

        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{name} is not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line.strip()}")
        yield name, value


def read_figures(text, names):
    values = {}
    for name, value in figure_lines(text, names):
        if name in values and values[name] != value:
            raise ValueError(f"{name} printed twice with different values "
                             f"({values[name]:g} and {value:g})")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError("not printed: " + ", ".join(missing))
    return values


def read_repeated(text, name, count):
    """Every printed value of a figure that a deck prints count times, in order."""
    values = [value for _, value in figure_lines(text, [name])]
    if len(values) != count:
        raise ValueError(f"{name} printed {len(values)} times, {count} expected")
    return values


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.replace(",", " ").split() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise ValueError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    columns = {}
    for name in names:
        count = header.count(name.lower())
        if count == 0:
            raise ValueError(f"{path}: no column {name} (header: {' '.join(lines[0])})")
        if count > 1:
            # wrdata writes a complex vector as two columns under one name
            raise ValueError(f"{path}: column {name} appears {count} times (complex vector?)")
        columns[name] = header.index(name.lower())

    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")
    for number, row in enumerate(rows, start=1):
        if len(row) != len(header):
            raise ValueError(f"{path} data row {number}: {len(row)} values under {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 1
        raise ValueError(f"{path} data row {row}: value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        row = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 2
        raise ValueError(f"{path} data row {row}: scale {lines[0][0]} is not increasing")

    return {name: data[:, column] for name, column in columns.items()}


def uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 3 or not np.all(np.isfinite(time)):
        raise ValueError("time must be a finite record of at least three samples")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("record is not uniformly sampled (linearize the transient)")
    return step
