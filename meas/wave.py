import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasError(ValueError):
    """Input that a measurement cannot use."""


STEP_TOLERANCE = 1e-3  # relative; wrdata prints nine significant digits of time


@dataclass
class Wave:
    time: np.ndarray
    signals: list  # one array a signal column
    step: float
    path: str


def _parse_line(path, number, line):
    try:
        return [float(field) for field in line.split()]
    except ValueError:
        raise MeasError(f"{path}:{number}: not a numeric line: {line.strip()[:60]!r}") from None


def check_sweep(sweep, values, names, min_points, kind=float):
    """Check a rising sweep and the values along it, and return both as arrays.

    names gives the two words for the messages, such as ("time", "values").
    """
    sweep_name, value_name = names
    sweep = np.asarray(sweep, dtype=float)
    values = np.asarray(values, dtype=kind)
    if sweep.ndim != 1 or sweep.shape != values.shape:
        raise MeasError(f"{sweep_name} and {value_name} must be one-dimensional and of equal length")
    if len(sweep) < min_points:
        raise MeasError(f"{len(sweep)} points, at least {min_points} needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(values))):
        raise MeasError(f"{sweep_name} or {value_name} hold NaN or infinite values")
    if np.any(np.diff(sweep) <= 0):
        number = int(np.argmax(np.diff(sweep) <= 0)) + 1
        raise MeasError(f"{sweep_name} does not increase at point {number}")
    return sweep, values


def read_table(path, group, names, min_points):
    """Read whitespace columns in groups of `group`, each group led by the same sweep column.

    names gives the sweep and the group's words for the messages, such as ("time", "time and value
    pairs"). Returns the table as a float array, checked for shape, numbers and a shared sweep.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    sweep, expected = names

    rows = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = _parse_line(path, number, line)
            if width is None:
                width = len(fields)
                if width < group or width % group:
                    raise MeasError(f"{path}:{number}: {width} columns, expected {expected}")
            elif len(fields) != width:
                raise MeasError(f"{path}:{number}: {len(fields)} columns, the first row has {width}")
            rows.append(fields)

    if not rows:
        raise MeasError(f"{path}: empty file")
    if len(rows) < min_points:
        raise MeasError(f"{path}: {len(rows)} points, at least {min_points} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        number = int(np.argwhere(~np.isfinite(table))[0][0]) + 1
        raise MeasError(f"{path}: NaN or infinite value in data row {number}")

    for column in range(group, width, group):
        if not np.array_equal(table[:, column], table[:, 0]):
            raise MeasError(f"{path}: {sweep} column {column + 1} differs from the first")
    if np.any(np.diff(table[:, 0]) <= 0):
        number = int(np.argmax(np.diff(table[:, 0]) <= 0)) + 2
        raise MeasError(f"{path}: {sweep} does not increase at data row {number}")
    return table


def read_wrdata(path, min_points=16):
    """Read a wrdata file written after linearize: time and value pairs, one row a time point."""
    table = read_table(path, 2, ("time", "time and value pairs"), min_points)
    width = table.shape[1]
    time = table[:, 0]

    # Uniform step
    differences = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    worst = np.max(np.abs(differences - step)) / step
    if worst > STEP_TOLERANCE:
        raise MeasError(f"{path}: time step not uniform (deviation {worst:.2e} of the step); "
                        "linearize before wrdata")

    signals = [table[:, column] for column in range(1, width, 2)]
    return Wave(time=time, signals=signals, step=step, path=str(Path(path)))


def read_params(path, required=(), optional=(), text=()):
    """Read `name = value` lines into a dict. Values are numbers, except those of the keys in text."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")

    known = set(required) | set(optional)
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            content = line.split("#", 1)[0].strip()
            if not content:
                continue
            name, equals, value = content.partition("=")
            name, value = name.strip(), value.strip()
            if not equals or not name or not value:
                raise MeasError(f"{path}:{number}: expected `name = value`, got {line.strip()!r}")
            if name not in known:
                raise MeasError(f"{path}:{number}: unknown key {name!r}")
            if name in params:
                raise MeasError(f"{path}:{number}: {name!r} given twice")
            if name in text:
                params[name] = value
                continue
            try:
                params[name] = float(value)
            except ValueError:
                raise MeasError(f"{path}:{number}: {name} is not a number: {value!r}") from None
            if not math.isfinite(params[name]):
                raise MeasError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in required if name not in params]
    if missing:
        raise MeasError(f"{path}: missing {', '.join(missing)}")
    return params
