"""Power-cycle measurement tests"""

from pathlib import Path

import pytest

from fujrel import cycle
from fujrel.record import RecordError, read

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2


RISE = 1.125


def load(name):
    return read(CASES / name, cycle.NAMES, cycle.CYCLE.trip_ramp[1])


def test_known_rising_trip():
    # BAD falls 4 us after the rail passes 1.125 V on the 0.5 mV/us rise
    assert cycle.rising_trip(load("cycle_known.txt"), cycle.CYCLE) == pytest.approx(RISE + 2e-3, abs=0.5e-3)


def test_rising_trip_below_the_slow_rise_fails():
    with pytest.raises(RecordError, match="already reads GOOD"):
        cycle.rising_trip(load("cycle_low_trip.txt"), cycle.CYCLE)


def test_dead_part_has_no_rising_trip():
    assert cycle.rising_trip(load("cycle_dead_second_ramp.txt"), cycle.CYCLE) is None


def test_known_cycle():
    record = load("cycle_known.txt")
    assert cycle.assert_times(record, cycle.CYCLE) == [pytest.approx(0.7e-6, abs=0.2e-6)]
    found = cycle.releases(record, cycle.CYCLE, SUPPLY, RISE)
    # BAD falls 4 us after the rail passes the trip and NRST rises 40 us after BAD,
    # so a release counted from BAD's edge would read 40 us
    assert [release.delay for release in found] == [pytest.approx(44.5e-6, abs=0.8e-6)] * 3
    assert [release.lag for release in found] == [pytest.approx(4.25e-6, abs=0.8e-6)] * 3
    assert [release.peak for release in found] == [0, None, 0]
    assert cycle.bias_starts(record, cycle.CYCLE, SUPPLY) == [pytest.approx(0.68, abs=0.02)] * 2
    assert cycle.errors(record, cycle.CYCLE, SUPPLY) == 0


def test_early_release_counts_errors():
    record = load("cycle_early.txt")
    found = cycle.releases(record, cycle.CYCLE, SUPPLY, RISE)
    assert [release.delay for release in found] == [pytest.approx(14.5e-6, abs=0.8e-6)] * 3
    assert cycle.errors(record, cycle.CYCLE, SUPPLY) > 20


def test_release_moves_with_the_rising_trip():
    record = load("cycle_known.txt")
    lower = cycle.releases(record, cycle.CYCLE, SUPPLY, RISE - 0.06)
    # the first ramp rises at 0.12 V/us, so a trip 60 mV lower is passed 0.5 us earlier
    assert lower[0].delay == pytest.approx(45.0e-6, abs=0.6e-6)


@pytest.mark.parametrize("name", ["cycle_glitch_small_first.txt", "cycle_glitch_large_first.txt"])
def test_peak_is_the_larger_glitch_in_either_order(name):
    found = cycle.releases(load(name), cycle.CYCLE, SUPPLY, RISE)
    assert found[0].peak == pytest.approx(30, abs=0.5)
    assert found[2].peak == 0


def test_margin_without_early_good_counts_from_the_judged_rail():
    margins = cycle.early_good_margins(load("cycle_known.txt"), cycle.CYCLE, SUPPLY, RISE)
    assert margins == [pytest.approx(0.4, abs=0.01)] * 2


def test_margin_above_an_early_good_band():
    margins = cycle.early_good_margins(load("cycle_early_good.txt"), cycle.CYCLE, SUPPLY, RISE)
    assert margins == [pytest.approx(0.05, abs=0.01)] * 2


def test_bias_ok_inside_the_early_good_band_is_negative():
    margins = cycle.early_good_margins(load("cycle_early_good_late_bias.txt"), cycle.CYCLE, SUPPLY, RISE)
    assert margins == [pytest.approx(-0.05, abs=0.01)] * 2


def test_truncated_cycle_fails():
    with pytest.raises(RecordError, match="truncated"):
        load("cycle_truncated.txt")


def test_command_prints_every_release(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert cycle.main(["cycle", str(CASES / "cycle_known.txt")]) == 0
    printed = capsys.readouterr().out
    assert printed.count("release_us = ") == 3
    assert "rise_v = 1.127" in printed
    assert "errors = 0" in printed


def test_command_needs_the_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert cycle.main(["cycle", str(CASES / "cycle_known.txt")]) == 2


def test_command_fails_on_missing_record(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert cycle.main(["cycle", str(tmp_path / "absent.txt")]) == 1


def test_dead_second_ramp_is_printed_as_nan_and_counted(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert cycle.main(["cycle", str(CASES / "cycle_dead_second_ramp.txt")]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if line.startswith("release_us")][-1] == "release_us = nan"
    assert [line for line in printed if line.startswith("bias_start_v")][-1] == "bias_start_v = nan"
    errors = int(next(line for line in printed if line.startswith("errors")).split("=")[1])
    assert errors > 50
