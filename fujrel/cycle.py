"""Power-cycle and slow-ramp measurement"""

import os
import sys
from dataclasses import dataclass

from .record import RecordError, crossing, crossings, read, value_at

NAMES = ("time", "rail", "nrst", "bad", "bias", "bias_ok", "cap")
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
    end: float             # end of the judged cycle
    trip_ramp: tuple       # (start, end) of the slow rise after it that finds the rising trip point

    def low_from(self, ramp, supply):
        """When NRST must be low on a ramp: from the rail's crossing of LOW_FROM, or from the ramp's start."""
        return ramp.time_at(LOW_FROM, supply) if ramp.low < LOW_FROM else ramp.start

    def following(self, ramp):
        """The start of the first drop after a ramp, or the end of the cycle."""
        return min([start for start, _ in self.steps if start > ramp.start] + [self.end])

    def required(self, supply):
        """(start, end, high) windows in which NRST has a required level."""
        windows = []
        for ramp in self.ramps:
            windows.append((self.low_from(ramp, supply), ramp.time_at(RISE_LOW, supply) + RELEASE_MIN, False))
            windows.append((ramp.time_at(RISE_HIGH, supply) + RELEASE_MAX, self.following(ramp), True))
        for start, end in self.steps:
            windows.append((start + ASSERT_MAX, end, False))
        return windows


CYCLE = Schedule(
    ramps=[Ramp(0, 10 * US), Ramp(200 * US, 1 * US, low=1.0), Ramp(331 * US, 10 * US)],
    settle=[140 * US, None, 450 * US],
    steps=[(150 * US, 200 * US), (320 * US, 321 * US)],
    end=460 * US,
    trip_ramp=(492 * US, 752 * US),
)
SLOWRAMP = Schedule(ramps=[Ramp(0, 1000 * US)], settle=[1140 * US], steps=[], end=1150 * US,
                    trip_ramp=(1182 * US, 1442 * US))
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


@dataclass
class Release:
    passed: float | None   # the rail's crossing of the rising trip point
    delay: float | None    # release after that crossing
    peak: float | None     # highest NRST in % of the rail, ramps from 0 V only
    lag: float | None      # BAD's fall after that crossing


def rising_trip(record, schedule):
    """Rail at which BAD falls through half the rail on the slow rise after the cycle, or None.

    BAD must still read BAD where that rise starts, or the trip lay below it and is not measured.
    """
    time, half = record["time"], _half(record)
    start, end = schedule.trip_ramp
    if value_at(time, record["bad"], start) < value_at(time, half, start):
        raise RecordError(f"BAD already reads GOOD at {start / US:g} us, below the slow rise")
    when = crossing(time, record["bad"], half, rising=False, after=start, before=end)
    return value_at(time, record["rail"], when) if when is not None else None


def releases(record, schedule, supply, rise):
    """For each ramp: the rail's crossing of the rising trip point rise, the release after it,
    the peak of NRST from LOW_FROM up to the earliest allowed release, and the comparator's own lag.

    A ramp without a crossing or a release gives None in their place, so that the other ramps are still measured.
    """
    time, half = record["time"], _half(record)
    found = []
    for ramp in schedule.ramps:
        since, following = schedule.low_from(ramp, supply), schedule.following(ramp)
        passed = crossing(time, record["rail"], rise, rising=True, after=ramp.start, before=following)
        release = crossing(time, record["nrst"], half, rising=True, after=since, before=following)
        decision = crossing(time, record["bad"], half, rising=False, after=passed) if passed is not None else None
        peak = None
        if ramp.low < LOW_FROM:
            until = (passed if passed is not None else schedule.end) + RELEASE_MIN
            share = [100 * level / rail for when, level, rail in zip(time, record["nrst"], record["rail"]) if since <= when <= until]
            if not share:
                raise RecordError(f"no samples between {since / US:g} and {until / US:g} us")
            peak = max(share)
        delay = release - passed if passed is not None and release is not None else None
        lag = decision - passed if decision is not None else None
        found.append(Release(passed, delay, peak, lag))
    return found


def early_good_margins(record, schedule, supply, rise):
    """For each ramp from 0 V, the rail at which BIAS_OK rises for good, less the highest rail
    at which BAD read GOOD before the rail reached the rising trip point, in volts.

    Nothing is judged below LOW_FROM, so a ramp without an early GOOD reading counts from there.
    """
    time, rail, half = record["time"], record["rail"], _half(record)
    found = []
    for ramp in schedule.ramps:
        if ramp.low >= LOW_FROM:
            continue
        since = ramp.time_at(LOW_FROM, supply)
        passed = crossing(time, rail, rise, rising=True, after=ramp.start)
        if passed is None:
            found.append(None)
            continue
        early = any(since <= when < passed and bad < level for when, bad, level in zip(time, record["bad"], half))
        if not early:
            top = LOW_FROM
        elif value_at(time, record["bad"], passed) < value_at(time, half, passed):
            top = rise
        else:
            top = value_at(time, rail, list(crossings(time, record["bad"], half, True, since, passed))[-1])
        if value_at(time, record["bias_ok"], passed) > value_at(time, half, passed):
            good = (list(crossings(time, record["bias_ok"], half, True, since, passed)) or [since])[-1]
        else:
            good = crossing(time, record["bias_ok"], half, rising=True, after=passed)
        found.append(value_at(time, rail, good) - top if good is not None else None)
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
        record = read(arguments[1], NAMES, schedule.trip_ramp[1])
        rise = rising_trip(record, schedule)
        print(f"cycle: {len(record['time'])} samples read, supply {supply:g} V")
        figures = [("rise_v", rise)]
        figures += [("assert_us", value / US if value is not None else None) for value in assert_times(record, schedule)]
        if rise is None:
            print("cycle: BAD never falls on the slow rise, so no release can be counted from the rising trip")
            count = sum(ramp.low < LOW_FROM for ramp in schedule.ramps)
            figures += [("release_us", None)] * len(schedule.ramps) + [("nrst_peak_pct", None)] * count
            figures += [("early_good_margin_mv", None)] * count
        else:
            for ramp, found in zip(schedule.ramps, releases(record, schedule, supply, rise)):
                if found.passed is None or found.delay is None:
                    print(f"cycle: no {'release' if found.passed is not None else 'crossing of the rising trip'} after the ramp at {ramp.start / US:g} us")
                figures.append(("release_us", found.delay / US if found.delay is not None else None))
                figures.append(("decision_lag_us", found.lag / US if found.lag is not None else None))
                if found.peak is not None:
                    figures.append(("nrst_peak_pct", found.peak))
            figures += [("early_good_margin_mv", 1e3 * volts if volts is not None else None)
                        for volts in early_good_margins(record, schedule, supply, rise)]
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
