"""Tester procedure bench tests"""

import pytest

from fujrel import tester, trim


@pytest.fixture(scope="module")
def string():
    return trim.read_string()


def _bits(word, count):
    return [word >> bit & 1 for bit in range(count)]


def test_bursts_shift_the_key_then_five_code_bits():
    first, _, _, exit_key = tester.bursts()
    assert _bits(first[1], 21) == [1, 1, 0, 0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 0]
    assert exit_key[1:] == (0x5A3C, 16)
    assert tester.code_word(3, 2) == 0b10011


def test_code_levels_point_at_each_code_bit():
    tck, tdi, levels = tester.clock_and_data()
    values = [level for _, level in tdi]
    for burst in (1, 2):
        assert len(levels[burst]) == 5
        for bit, indices in enumerate(levels[burst]):
            assert len(indices) == 2
            assert all(index % 2 == 1 for index in indices)
            assert {values[(index - 1) // 2] for index in indices} == {tester.TESTER * (4 >> bit & 1)}
    times = [time for time, _ in tdi]
    assert times == sorted(times)
    assert [time for time, _ in tck] == sorted(time for time, _ in tck)


def test_fuse_expression_gives_the_coarse_code_xor_100():
    for code in range(8):
        assert code - 4 * (code // 4) + 4 * (1 - code // 4) == code ^ 4


def test_deck_sweeps_three_codes_and_fuses_the_chosen_one(string):
    text = tester.deck("header.spice", "cells.spice", 1.2, string, "standard.spice")
    assert text.count("resume") == 3
    assert all(f"alter vfuse{bit} dc = $&level" in text for bit in range(5))
    assert ".include standard.spice" in text
    assert f"- {tester.FORCE_OFFSET}" in text


def _log(first=-1600, coarse=3, second=9900, fine=3, third=380, chosen="3 3", drop=()):
    figures = {"first_offset_uv": first, "second_coarse": coarse, "second_offset_uv": second, "third_fine": fine,
               "third_offset_uv": third, "rail_trip": 1.08067, "powerup_nrst_pct": 0.0033, "steps_failed": 0,
               "exit_edges": 0, "error_mv": 0.772, "final_error_mv": 0.671}
    lines = [f"{name} = {value}" for name, value in figures.items() if name not in drop]
    return "\n".join(lines + [f"chosen = {chosen}", ""])


def test_known_log_is_read(string):
    found, chosen = tester.read_log(_log(), string)
    assert chosen == (3, 3)
    assert found["first_trip"] == pytest.approx(1.0784)
    assert found["final_error_mv"] == pytest.approx(0.671)


@pytest.mark.parametrize("log, message", [
    (_log(drop=("error_mv",)), "holds no error_mv"),
    (_log(coarse=2), "chose coarse 2"),
    (_log(fine=2), "chose fine 2"),
    (_log(chosen="4 0"), "kept"),
    (_log(chosen="3 0"), "kept"),
])
def test_inconsistent_log_fails(string, log, message):
    with pytest.raises(ValueError, match=message):
        tester.read_log(log, string)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tester.main() == 2
