"""Power-cycle and slow-ramp measurement"""

import os
import sys
from dataclasses import dataclass

from .record import RecordError, crossing, read, value_at

NAMES = ("time", "rail", "nrst", "bad", "bias")
US = 1e-6

# Window of the rising trip point that the falling trip and hysteresis limits allow
RISE_LOW, RISE_HIGH = 1.07, 1.18
# Release window after the rising trip
RELEASE_MIN, RELEASE_MAX = 20 * US, 80 * US
LOW_FROM = 0.4
ASSERT_MAX = 5 * US


@dataclass
class Ramp:
    """A rise of the rail from a low level to the supply, as a straight line."""

    start: float
    length: float
    low: float = 0.0

    def time_at(self, volts, supply):
        return self.start + self.length * (volts - self.low) / (supply - self.low)


@dataclass
class Schedule:
    ramps: list            # every rise that must end in a release
    settle: list           # for each ramp from 0 V, when the bias has settled
    steps: list            # (start, end) of each drop that must assert reset
    end: float

    def required(self, supply):
        """(start, end, high) windows in which NRST has a required level."""
        windows = []
        for ramp in self.ramps:
            low_from = ramp.time_at(LOW_FROM, supply) if ramp.low < LOW_FROM else ramp.start
            windows.append((low_from, ramp.time_at(RISE_LOW, supply) + RELEASE_MIN, False))
            following = min([start for start, _ in self.steps if start > ramp.start] + [self.end])
            windows.append((ramp.time_at(RISE_HIGH, supply) + RELEASE_MAX, following, True))
        for start, end in self.steps:
            windows.append((start + ASSERT_MAX, end, False))
        return windows


CYCLE = Schedule(
    ramps=[Ramp(0, 10 * US), Ramp(200 * US, 1 * US, low=1.0), Ramp(331 * US, 10 * US)],
    settle=[140 * US, None, 450 * US],
    steps=[(150 * US, 200 * US), (320 * US, 321 * US)],
    end=460 * US,
)
SLOWRAMP = Schedule(ramps=[Ramp(0, 1000 * US)], settle=[1140 * US], steps=[], end=1150 * US)
SCHEDULES = {"cycle": CYCLE, "slowramp": SLOWRAMP}
SAMPLE = 0.5 * US


def _half(record):
    return [volts / 2 for volts in record["rail"]]


def assert_times(record, schedule):
    """Delay from the start of the first drop to the fall of NRST through half the rail, or None."""
    found = []
    for start, _ in schedule.steps[:1]:
        fall = crossing(record["time"], record["nrst"], _half(record), rising=False, after=start)
        found.append(fall - start if fall is not None else None)
    return found


def releases(record, schedule, supply):
    """For each ramp: the rising decision (BAD falling), the release, and the peak of NRST before it.

    A ramp without a decision or a release gives None in their place, so that the other ramps are still measured.
    """
    time, half = record["time"], _half(record)
    found = []
    for ramp in schedule.ramps:
        armed = ramp.time_at(min(0.9, ramp.low + 0.5 * (supply - ramp.low)), supply) if ramp.low < 0.9 else ramp.start
        decision = crossing(time, record["bad"], half, rising=False, after=armed)
        release = crossing(time, record["nrst"], half, rising=True, after=decision) if decision is not None else None
        peak = None
        if ramp.low < LOW_FROM:
            since = ramp.time_at(LOW_FROM, supply)
            until = (decision if decision is not None else schedule.end) + RELEASE_MIN
            share = [100 * level / rail for when, level, rail in zip(time, record["nrst"], record["rail"]) if since <= when <= until]
            if not share:
                raise RecordError(f"no samples between {since / US:g} and {until / US:g} us")
            peak = max(share)
        found.append((decision, release - decision if release is not None else None, peak))
    return found


def bias_starts(record, schedule, supply):
    """Rail at which the bias current first reaches 90 % of its settled value, for each ramp from 0 V, or None."""
    time = record["time"]
    found = []
    for ramp, settle in zip(schedule.ramps, schedule.settle):
        if settle is None:
            continue
        settled = value_at(time, record["bias"], settle)
        when = crossing(time, record["bias"], 0.9 * settled, rising=True, after=ramp.start) if settled > 0 else None
        found.append(value_at(time, record["rail"], when) if when is not None and when <= settle else None)
    return found


def errors(record, schedule, supply):
    """Samples every SAMPLE seconds at which NRST is on the wrong side of half the rail."""
    time = record["time"]
    count = 0
    for start, end, high in schedule.required(supply):
        when = start
        while when <= min(end, time[-1]):
            nrst, rail = value_at(time, record["nrst"], when), value_at(time, record["rail"], when)
            count += (nrst > rail / 2) != high
            when += SAMPLE
    return count


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in SCHEDULES:
        print("usage: python3 -m fujrel.cycle cycle|slowramp RECORD", file=sys.stderr)
        return 2
    schedule = SCHEDULES[arguments[0]]
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("cycle: SIGNOFF_VDD is not set to the supply", file=sys.stderr)
        return 2
    try:
        record = read(arguments[1], NAMES, schedule.end)
        print(f"cycle: {len(record['time'])} samples read, supply {supply:g} V")
        figures = [("assert_us", value / US if value is not None else None) for value in assert_times(record, schedule)]
        for ramp, (decision, delay, peak) in zip(schedule.ramps, releases(record, schedule, supply)):
            if decision is None or delay is None:
                print(f"cycle: no {'release' if decision is not None else 'rising decision'} after the ramp at {ramp.start / US:g} us")
            figures.append(("release_us", delay / US if delay is not None else None))
            if peak is not None:
                figures.append(("nrst_peak_pct", peak))
        figures += [("bias_start_v", volts) for volts in bias_starts(record, schedule, supply)]
        if schedule.steps:
            figures.append(("errors", errors(record, schedule, supply)))
    except RecordError as error:
        print(f"cycle: {error}", file=sys.stderr)
        return 1
    # A figure that could not be found is printed as nan, so that its row fails rather than loses a value
    for name, value in figures:
        print(f"{name} = {value:.6g}" if value is not None else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
