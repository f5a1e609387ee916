"""Trip-point measurement"""

import sys
from dataclasses import dataclass

from .record import RecordError, read as read_columns

NAMES = ("time", "rail", "bad")


@dataclass
class Record:
    time: list
    rail: list
    bad: list


@dataclass
class Trip:
    fall_v: float
    rise_v: float
    chatter: int

    @property
    def hyst_mv(self):
        return 1e3 * (self.rise_v - self.fall_v)


def read(path, end=None):
    """Read a wrdata record of time, rail and BAD, with its header of vector names."""
    return Record(**read_columns(path, NAMES, end))


def _edges(record, start, stop):
    """Rail voltages where BAD crosses half the rail between two samples, with the edge's sign."""
    found = []
    for index in range(start, stop):
        before = record.bad[index] - record.rail[index] / 2
        after = record.bad[index + 1] - record.rail[index + 1] / 2
        if (before <= 0) != (after <= 0):
            share = before / (before - after)
            rail = record.rail[index] + share * (record.rail[index + 1] - record.rail[index])
            found.append((rail, 1 if after > 0 else -1))
    return found


def measure(record):
    """Falling and rising trip points of one ramp down and back up, starting and ending GOOD."""
    lowest = min(range(len(record.rail)), key=record.rail.__getitem__)
    if lowest in (0, len(record.rail) - 1):
        raise RecordError("the rail does not fall and rise again")
    for index, where in ((0, "start"), (-1, "end"), (lowest, "bottom")):
        bad = record.bad[index] > record.rail[index] / 2
        if bad != (where == "bottom"):
            raise RecordError(f"BAD is {'high' if bad else 'low'} at the {where} of the ramp, so the edges are swapped or missing")
    falling = _edges(record, 0, lowest)
    rising = _edges(record, lowest, len(record.rail) - 1)

    # Take the first assert going down and the last release going up, since either bounds the band where reset can be seen
    fall = next(rail for rail, sign in falling if sign > 0)
    rise = next(rail for rail, sign in reversed(rising) if sign < 0)
    return Trip(fall, rise, len(falling) + len(rising) - 2)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 -m fujrel.trip RECORD [END_SECONDS]", file=sys.stderr)
        return 2
    try:
        trip = measure(read(arguments[0], float(arguments[1]) if len(arguments) > 1 else None))
    except RecordError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print(f"fall_v = {trip.fall_v:.6f}")
    print(f"rise_v = {trip.rise_v:.6f}")
    print(f"hyst_mv = {trip.hyst_mv:.4f}")
    print(f"chatter = {trip.chatter}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
