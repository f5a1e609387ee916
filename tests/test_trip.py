"""Trip-point measurement tests"""

from pathlib import Path

import pytest

from fujrel import trip

CASES = Path(__file__).parent / "cases"
END = 4e-3


def measured(name, end=END):
    return trip.measure(trip.read(CASES / name, end))


def test_known_ramp():
    result = measured("known_ramp.txt")
    assert result.fall_v == pytest.approx(1.080, abs=1e-4)
    assert result.rise_v == pytest.approx(1.125, abs=1e-4)
    assert result.hyst_mv == pytest.approx(45.0, abs=0.2)
    assert result.chatter == 0


def test_negative_hysteresis_keeps_its_sign():
    result = measured("negative_hysteresis.txt")
    assert result.fall_v == pytest.approx(1.100, abs=1e-4)
    assert result.rise_v == pytest.approx(1.060, abs=1e-4)
    assert result.hyst_mv == pytest.approx(-40.0, abs=0.2)


def test_swapped_edge_fails():
    with pytest.raises(trip.RecordError, match="swapped"):
        measured("swapped_edge.txt")


def test_chatter_takes_first_assert_and_last_release():
    result = measured("chatter.txt")
    assert result.fall_v == pytest.approx(1.090, abs=1e-4)
    assert result.rise_v == pytest.approx(1.125, abs=1e-4)
    assert result.chatter == 4


@pytest.mark.parametrize("name, message", [
    ("truncated_row.txt", "2 values"),
    ("truncated_end.txt", "truncated"),
    ("garbled.txt", "not a number"),
])
def test_broken_record_fails(name, message):
    with pytest.raises(trip.RecordError, match=message):
        measured(name)


def test_truncated_end_fails_without_its_end_time():
    with pytest.raises(trip.RecordError, match="BAD is high at the end"):
        measured("truncated_end.txt", end=None)


def test_missing_record_fails(tmp_path):
    with pytest.raises(trip.RecordError, match="no such record"):
        trip.read(tmp_path / "absent.txt")


def test_empty_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(trip.RecordError, match="empty"):
        trip.read(path)


def test_command_prints_figures(capsys):
    assert trip.main([str(CASES / "known_ramp.txt"), str(END)]) == 0
    printed = capsys.readouterr().out
    assert "fall_v = 1.080000" in printed
    assert "hyst_mv = 45.0000" in printed


def test_command_fails_on_garbled_record(capsys):
    assert trip.main([str(CASES / "garbled.txt")]) == 1
    assert "not a number" in capsys.readouterr().err
