"""Power-cycle measurement tests"""

from pathlib import Path

import pytest

from fujrel import cycle
from fujrel.record import RecordError, read

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2


def load(name):
    return read(CASES / name, cycle.NAMES, cycle.CYCLE.end)


def test_known_cycle():
    record = load("cycle_known.txt")
    assert cycle.assert_times(record, cycle.CYCLE) == [pytest.approx(0.7e-6, abs=0.2e-6)]
    found = cycle.releases(record, cycle.CYCLE, SUPPLY)
    assert [delay for _, delay, _ in found] == [pytest.approx(40.5e-6, abs=1e-6)] * 3
    assert [peak for _, _, peak in found] == [0, None, 0]
    assert cycle.bias_starts(record, cycle.CYCLE, SUPPLY) == [pytest.approx(0.68, abs=0.02)] * 2
    assert cycle.errors(record, cycle.CYCLE, SUPPLY) == 0


def test_early_release_counts_errors():
    record = load("cycle_early.txt")
    found = cycle.releases(record, cycle.CYCLE, SUPPLY)
    assert [delay for _, delay, _ in found] == [pytest.approx(10.3e-6, abs=1e-6)] * 3
    assert cycle.errors(record, cycle.CYCLE, SUPPLY) > 20


@pytest.mark.parametrize("name", ["cycle_glitch_small_first.txt", "cycle_glitch_large_first.txt"])
def test_peak_is_the_larger_glitch_in_either_order(name):
    found = cycle.releases(load(name), cycle.CYCLE, SUPPLY)
    assert found[0][2] == pytest.approx(30, abs=0.5)
    assert found[2][2] == 0


def test_truncated_cycle_fails():
    with pytest.raises(RecordError, match="truncated"):
        load("cycle_truncated.txt")


def test_command_prints_every_release(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    assert cycle.main(["cycle", str(CASES / "cycle_known.txt")]) == 0
    printed = capsys.readouterr().out
    assert printed.count("release_us = ") == 3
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
