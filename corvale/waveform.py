"""Reading ngspice wrdata files and finding level crossings."""

import re
from pathlib import Path

import numpy as np

from corvale.errors import MeasurementError

__all__ = ["MeasurementError", "read_wrdata", "crossings"]

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_EDGES = ("rise", "fall", "both")


def _is_number(token):
    return _NUMBER.fullmatch(token) is not None


def read_wrdata(path):
    """Return the vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read wrdata file ({error.strerror})") from None
    except UnicodeDecodeError:
        raise MeasurementError(f"{path}: not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasurementError(f"{path}: empty wrdata file")

    # header
    header_line, names = lines[0]
    if all(_is_number(name) for name in names):
        raise MeasurementError(
            f"{path}: line {header_line} holds numbers, not vector names "
            "(write the file with 'set wr_vecnames')"
        )
    if len(names) < 2:
        raise MeasurementError(f"{path}: header names a scale but no vector")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: vector named twice in header: {', '.join(repeated)}")

    # rows
    rows = []
    row_lines = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(tokens)} values, header has {len(names)} names"
            )
        for token in tokens:
            if token.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                raise MeasurementError(f"{path}: line {number} holds {token!r}")
            if not _is_number(token):
                raise MeasurementError(f"{path}: line {number} has non-numeric value {token!r}")
        rows.append([float(token) for token in tokens])
        row_lines.append(number)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, need at least 2")
    data = np.array(rows, dtype=float)
    row_lines = np.array(row_lines)

    # ngspice can write a breakpoint twice, so exact repeats are dropped
    keep = np.concatenate(([True], np.any(data[1:] != data[:-1], axis=1)))
    data = data[keep]
    row_lines = row_lines[keep]
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than 2 distinct time points")

    scale = data[:, 0]
    backward = np.flatnonzero(np.diff(scale) <= 0)
    if len(backward):
        bad = backward[0]
        raise MeasurementError(
            f"{path}: {names[0]} is not strictly increasing at line {row_lines[bad + 1]} "
            f"({scale[bad]:.9g} then {scale[bad + 1]:.9g})"
        )

    return {name: data[:, column].copy() for column, name in enumerate(names)}


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise MeasurementError(f"time has {len(time)} points but value has {len(value)}")
    if len(time) < 2:
        raise MeasurementError(f"{len(time)} points, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time or value holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Return the interpolated times at which value crosses level."""
    if edge not in _EDGES:
        raise MeasurementError(f"edge must be one of {', '.join(_EDGES)}, not {edge!r}")
    level = float(level)
    if not np.isfinite(level):
        raise MeasurementError(f"level {level} is not finite")
    time, value = _waveform(time, value)

    before, after = value[:-1], value[1:]
    below_before = before < level
    below_after = after < level
    rising = below_before & ~below_after
    falling = ~below_before & below_after
    if edge == "rise":
        step = rising
    elif edge == "fall":
        step = falling
    else:
        step = rising | falling

    index = np.flatnonzero(step)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])
