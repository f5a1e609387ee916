"""Simulation record reader"""

import math
from pathlib import Path

MINIMUM_ROWS = 20


class RecordError(ValueError):
    """A record that cannot be measured."""


def read(path, names, end=None):
    """Read a wrdata record with its header line into one list a column, in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise RecordError(f"{path}: empty record")
    header = lines[0].split()
    if len(header) != len(names) or not header[0].lower().startswith("time"):
        raise RecordError(f"{path}: header {lines[0]!r} does not hold {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise RecordError(f"{path}:{number}: value is not finite")
        if rows and values[0] <= rows[-1][0]:
            raise RecordError(f"{path}:{number}: time does not increase")
        rows.append(values)
    if len(rows) < MINIMUM_ROWS:
        raise RecordError(f"{path}: {len(rows)} rows, a record needs at least {MINIMUM_ROWS}")
    if end is not None and rows[-1][0] < end * (1 - 1e-6):
        raise RecordError(f"{path}: record ends at {rows[-1][0]:.6g} s before {end:.6g} s, so it is truncated")
    return {name: list(column) for name, column in zip(names, zip(*rows))}


def crossings(time, values, level, rising, after=-math.inf, before=math.inf):
    """Every time, within the samples that reach past after and before, at which values cross a level, a number or a list."""
    for index in range(len(time) - 1):
        if time[index + 1] <= after or time[index] >= before:
            continue
        a, b = values[index] - _at(level, index), values[index + 1] - _at(level, index + 1)
        if (a < 0 <= b) if rising else (a > 0 >= b):
            share = a / (a - b)
            yield time[index] + share * (time[index + 1] - time[index])


def crossing(time, values, level, rising, after=-math.inf, before=math.inf):
    """First time after a given time at which values cross a level, or None."""
    return next(crossings(time, values, level, rising, after, before), None)


def _at(level, index):
    return level[index] if isinstance(level, list) else level


def value_at(time, values, when):
    """Linear interpolation of values at one time."""
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"time {when:.6g} s lies outside the record")
    for index in range(len(time) - 1):
        if time[index] <= when <= time[index + 1]:
            share = (when - time[index]) / (time[index + 1] - time[index])
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]
