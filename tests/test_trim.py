"""Trim choice and divider string tests"""

import pytest

from fujrel import trim


@pytest.fixture(scope="module")
def string():
    return trim.read_string()


def snippet(drop=(), extra=(), first_unit="l=3u"):
    """A 12-unit divider with taps 3 to 10 and a 2-unit segment, listed out of order, with nodes named freely."""
    names = ["VSS", "N1", "HYST", "LOW", "N4", "N5", "N6", "N7", "N8", "N9", "N10", "N11", "TOP"]
    units = [f"XR{index} {names[index]} {names[index - 1]} VSS rhigh w=0.5u {first_unit if index == 1 else 'l=3u'}"
             for index in range(12, 0, -1)]
    gates = []
    for code in range(8):
        gates += [f"XMG{code}N TAP SEL{code} {names[3 + code]} VSS sg13_lv_nmos w=1u l=0.13u ; code {code}",
                  f"XMG{code}P {names[3 + code]} SELB{code}\n+ TAP VDD sg13_lv_pmos w=2u l=0.13u"]
    lines = [".subckt fujrel_divider VDD VSS FORCE TEST_EN TRIM2 TRIM1 TRIM0 BAD TAP", "* string"]
    lines += units + gates + ["XMBYP HYST BAD VSS VSS sg13_lv_nmos w=2u l=0.13u", "Cw_TAP TAP VSS 5f"]
    lines = [line for line in lines if not line.split()[0] in drop] + list(extra)
    return "\n".join(lines + [".ends fujrel_divider", ""])


@pytest.mark.parametrize("trips, code, error", [
    ({3: 1.083, 4: 1.075}, 3, 3.0),
    ({3: 1.075, 4: 1.083}, 4, 3.0),
    ({0: 1.100, 1: 1.090, 2: 1.0795, 3: 1.070}, 2, -0.5),
    ({5: 1.0796, 6: 1.0805}, 5, -0.4),
    ({5: 1.0805, 6: 1.0796}, 6, -0.4),
])
def test_nearest_code_wins(trips, code, error):
    assert trim.best(trips) == (code, pytest.approx(error, abs=1e-9))


def test_tie_goes_to_the_lower_code():
    assert trim.best({6: 1.082, 2: 1.078})[0] == 2


def test_no_trip_fails():
    with pytest.raises(ValueError):
        trim.best({})


def test_known_snippet_is_read():
    found = trim.parse_string(snippet())
    assert found == trim.String(12, {code: 3 + code for code in range(8)}, 2)
    assert found.below == 3


@pytest.mark.parametrize("text, message", [
    (snippet().replace(".ends fujrel_divider", ""), "no complete subcircuit"),
    (snippet().replace("fujrel_divider", "fujrel_other"), "no complete subcircuit"),
    (snippet(first_unit="l=4u"), "differ in size"),
    (snippet(drop=["XR6"]), "branches or stops"),
    (snippet(extra=["XR13 N5 N7 VSS rhigh w=0.5u l=3u"]), "branches or stops"),
    (snippet(drop=["XMG7N", "XMG7P"]), "expected 0 to 7"),
    (snippet(drop=["XMG2N"], extra=["XMG2N TAP SEL2 N9 VSS sg13_lv_nmos w=1u l=0.13u"]), "different taps"),
    (snippet(drop=["XMBYP"]), "found 0"),
    (snippet(drop=["XMBYP"], extra=["XMBYP N11 BAD VSS VSS sg13_lv_nmos w=2u l=0.13u"]), "below every tap"),
    (snippet(drop=["XMG0N"], extra=["XMG0N TAP SEL0 SIDE VSS sg13_lv_nmos w=1u l=0.13u"]), "not on the rhigh string"),
    ("XR1 S1 VSS VSS rhigh\n.ends\n", "no complete subcircuit"),
    (".subckt fujrel_divider A B\nXR1 S1 VSS rhigh w=0.5u\n.ends\n", "has 2 nodes"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(trim.NetlistError, match=message):
        trim.parse_string(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(trim.NetlistError, match="no such netlist"):
        trim.read_string(tmp_path / "absent.spice")


def test_divider_counts_come_from_the_netlist(string):
    print(f"divider: {string.units} units, code 0 taps {string.below}, segment {string.segment}")
    assert [string.taps[code] - string.below for code in trim.CODES] == list(trim.CODES)
    assert 0 < string.segment < string.below < string.units


def test_nominal_trip_points_follow_the_divider(string):
    assert trim.nominal(4, string) == pytest.approx(1.0800, abs=1e-4)
    assert trim.nominal(0, string) == pytest.approx(1.1275, abs=1e-4)
    assert trim.nominal(7, string) == pytest.approx(1.0469, abs=1e-4)


@pytest.mark.parametrize("code, hysteresis", [(0, 43.96), (4, 38.18), (7, 34.38)])
def test_hysteresis_by_ratio(string, code, hysteresis):
    assert 1e3 * (trim.rising(code, string) - trim.nominal(code, string)) == pytest.approx(hysteresis, abs=0.05)


def test_every_untrimmed_trip_reaches_the_target(string):
    untrimmed = [1.04 + 1e-5 * step for step in range(8001)]
    residuals = [(abs(trim.reach(trip, string)[1]), trip) for trip in untrimmed]
    worst, where = max(residuals)
    print(f"reach: worst residual {worst:.2f} mV at an untrimmed trip of {where:.5f} V")
    assert worst <= 12
    assert worst == pytest.approx(5.90, abs=0.05)


@pytest.mark.parametrize("untrimmed, code, error", [(1.04, 0, 5.71), (1.08, 4, 0.0), (1.12, 7, 5.71)])
def test_reach_at_the_window_edges(string, untrimmed, code, error):
    assert trim.reach(untrimmed, string) == (code, pytest.approx(error, abs=0.01))


def test_deck_sets_every_code(string):
    text = trim.deck("header.spice", "cells.spice", 1.2, string)
    for code in range(8):
        assert f'echo "code {code} trip $&trip"' in text
    assert "alterparam trim2 = 1" in text and "alterparam trim0 = 1" in text
    assert ".include cells.spice" in text


def test_deck_measures_mid_code_first_and_skips_by_the_band(string):
    text = trim.deck("header.spice", "cells.spice", 1.2, string)
    assert text.index('echo "code 4 trip $&trip"') < min(text.index(f'echo "code {code} trip $&trip"')
                                                         for code in (0, 1, 2, 3, 5, 6, 7))
    for code in (0, 1, 2, 3, 5, 6, 7):
        assert f'echo "code {code} skipped"' in text
    assert 'echo "code 4 skipped"' not in text
    assert f"lt {trim.BAND}" in text


@pytest.mark.parametrize("trip_mid, codes", [
    (1.080, [3, 5]),
    (1.100, [5, 6]),
    (1.060, [2, 3]),
    (1.12, [7]),
    (1.2, []),
])
def test_candidates_lie_within_a_step_of_the_target(string, trip_mid, codes):
    assert trim.candidates(trip_mid, string) == codes


def test_the_nearest_code_is_always_a_candidate(string):
    for step in range(-400, 401):
        trip_mid = 1.080 + step * 1e-4
        trips = {code: trip_mid * trim.nominal(code, string) / trim.nominal(4, string) for code in trim.CODES}
        nearest, _ = trim.best(trips)
        assert nearest in [4, *trim.candidates(trip_mid, string)]


@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_rail_reaches_the_top_before_each_ramp(string, vdd):
    text = trim.deck("header.spice", "cells.spice", vdd, string)
    assert f"PWL(0 0 10u {vdd} 20u 1.32 40u 1.32 50u {{start}}" in text


def test_each_code_ramps_through_its_own_window(string):
    text = trim.deck("header.spice", "cells.spice", 1.2, string)
    assert "alterparam start = 1.1745" in text and "alterparam stop = 1.0805" in text
    assert "alterparam start = 1.0906" in text and "alterparam stop = 1.0033" in text
    for code in trim.CODES:
        start, stop = trim.window(code, string)
        assert start > 1.12 * trim.nominal(code, string) / 1.08 > trim.nominal(code, string)
        assert stop < 1.04 * trim.nominal(code, string) / 1.08


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 2


def test_unreadable_netlist_stops_the_search(monkeypatch, tmp_path, capsys):
    path = tmp_path / "fujrel_divider.spice"
    path.write_text(snippet(drop=["XMBYP"]))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(trim, "DIVIDER", path)
    assert trim.main() == 2
    assert "bypass switch" in capsys.readouterr().err
    assert not (tmp_path / "trim.sp").exists()
