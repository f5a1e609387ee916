"""Trim choice and divider string tests"""

import pytest

from fujrel import trim

GATE = """.subckt tap_gate VDD VSS A B C S TAP
XMN TAP SEL S VSS sg13_lv_nmos w=1u l=0.13u
XMP TAP SELB S VDD sg13_lv_pmos w=2u l=0.13u
.ends tap_gate"""


def _inputs(code):
    return " ".join(f"TRIM{bit}" if (code >> bit) & 1 else f"T{bit}B" for bit in (2, 1, 0))


@pytest.fixture(scope="module")
def string():
    return trim.read_string()


def snippet(drop=(), extra=(), first_unit="l=3u"):
    """A 13-unit divider with taps 3 to 10, a 2-unit segment and a fine half unit and unit at the top, listed out of
    order, with nodes named freely."""
    names = ["VSS", "N1", "HYST", "LOW", "N4", "N5", "N6", "N7", "N8", "N9", "N10", "N11"]
    units = [f"XR{index} {names[index]} {names[index - 1]} VSS rhigh w=0.5u {first_unit if index == 1 else 'l=3u'}"
             for index in range(11, 0, -1)]
    units += ["XR12A HALF N11 VSS rhigh w=0.5u l=3u", "XR12B N11 HALF VSS rhigh w=0.5u l=3u",
              "XR13A FINE HALF VSS rhigh w=0.5u l=3u", "XR13B FINE HALF VSS rhigh\n+ w=0.5u l=3u",
              "XR14 TOP FINE VSS rhigh w=0.5u l=3u"]
    switches = ["XMF3 FINE T3B HALF VDD sg13_lv_pmos w=30u l=0.13u ng=6", "XMF4 TOP T4B FINE VDD sg13_lv_pmos w=30u l=0.13u"]
    gates = [f"XG{code} VDD VSS {_inputs(code)} {names[3 + code]} TAP tap_gate ; code {code}" for code in range(8)]
    lines = [GATE, ".subckt fujrel_divider VDD VSS FORCE TEST_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BAD TAP", "* string"]
    lines += units + switches + gates + ["XMBYP HYST BAD VSS VSS sg13_lv_nmos w=2u l=0.13u", "Cw_TAP TAP VSS 5f"]
    lines = [line for line in lines if not line.split()[0] in drop] + list(extra)
    return "\n".join(lines + [".ends fujrel_divider", ""])


@pytest.mark.parametrize("trips, code, error", [
    ({3: 1.083, 4: 1.075}, 3, 3.0),
    ({3: 1.075, 4: 1.083}, 4, 3.0),
    ({0: 1.100, 1: 1.090, 2: 1.0795, 3: 1.070}, 2, -0.5),
    ({5: 1.0796, 6: 1.0805}, 5, -0.4),
    ({5: 1.0805, 6: 1.0796}, 6, -0.4),
    ({(3, 0): 1.0905, (3, 3): 1.0807, (4, 0): 1.0787}, (3, 3), 0.7),
])
def test_nearest_code_wins(trips, code, error):
    assert trim.best(trips) == (code, pytest.approx(error, abs=1e-9))


def test_tie_goes_to_the_lower_code():
    assert trim.best({6: 1.082, 2: 1.078})[0] == 2
    assert trim.best({(3, 2): 1.25, (3, 1): 0.75}, target=1.0)[0] == (3, 1)


def test_no_trip_fails():
    with pytest.raises(ValueError):
        trim.best({})


def test_known_snippet_is_read():
    found = trim.parse_string(snippet())
    assert found == trim.String(13, {code: 3 + code for code in range(8)}, 2, {3: 0.5, 4: 1.0})
    assert found.below == 3
    assert [found.shorted(fine) for fine in trim.FINES] == [0, 0.5, 1.0, 1.5]


@pytest.mark.parametrize("text, message", [
    (snippet().replace(".ends fujrel_divider", ""), "no complete subcircuit"),
    (snippet().replace("fujrel_divider", "fujrel_other"), "no complete subcircuit"),
    (snippet(first_unit="l=4u"), "differ in size"),
    (snippet(drop=["XR6"]), "branches or stops"),
    (snippet(extra=["XR15 N5 N7 VSS rhigh w=0.5u l=3u"]), "branches or stops"),
    (snippet(drop=["XG7"]), "expected 0 to 7"),
    (snippet(drop=["XG2"], extra=[f"XG2 VDD VSS {_inputs(3)} N9 TAP tap_gate"]), "two gates select code 3"),
    (snippet(drop=["XG2"], extra=["XG2 VDD VSS T2B TRIM1 TRIM1 N5 TAP tap_gate"]), "takes bit 1 twice"),
    (snippet(drop=["XG2"], extra=["XG2 VDD VSS T2B TRIM1 TEST_EN N5 TAP tap_gate"]), "decodes bits"),
    (snippet(drop=["XG0"], extra=[f"XG0 VDD VSS {_inputs(0)} SIDE TAP tap_gate"]), "reaches 0 nodes"),
    (snippet(drop=["XG0"], extra=[f"XG0 VDD VSS {_inputs(0)} N3 tap_gate"]), "tap_gate has 7 ports"),
    (snippet(drop=["XMBYP"]), "found 0"),
    (snippet(drop=["XMBYP"], extra=["XMBYP N11 BAD VSS VSS sg13_lv_nmos w=2u l=0.13u"]), "below every tap"),
    (snippet(drop=["XMF4"]), "expected TRIM3 and TRIM4"),
    (snippet(extra=["XMF5 FINE T3B HALF VDD sg13_lv_pmos w=30u l=0.13u"]), "two switches take TRIM3"),
    (snippet(drop=["XMF3"], extra=["XMF3 N6 T3B N5 VDD sg13_lv_pmos w=30u l=0.13u"]), "below a tap"),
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
    print(f"divider: {string.units} units, code 0 taps {string.below}, segment {string.segment}, fine {string.fine}")
    assert [string.taps[code] - string.below for code in trim.CODES] == list(trim.CODES)
    assert 0 < string.segment < string.below < string.units == 171
    assert string.fine == {3: 0.5, 4: 1.0}


def test_nominal_trip_points_follow_the_divider(string):
    assert trim.nominal(4, string) == pytest.approx(1.0800, abs=1e-4)
    assert trim.nominal(0, string) == pytest.approx(1.1275, abs=1e-4)
    assert trim.nominal(7, string) == pytest.approx(1.0469, abs=1e-4)
    assert trim.nominal(4, string, 1) == pytest.approx(1.0800 - 3.16e-3, abs=1e-5)
    assert trim.nominal(4, string, 2) == pytest.approx(1.0800 - 6.32e-3, abs=1e-5)


def test_the_32_codes_step_down_by_the_ratios(string):
    trips = [trim.nominal(code, string, fine) for code in trim.CODES for fine in trim.FINES]
    steps = [1e3 * (high - low) for high, low in zip(trips, trips[1:])]
    print(f"ratios: steps of {min(steps):.3f} to {max(steps):.3f} mV over the 32 codes")
    assert min(steps) == pytest.approx(1.515, abs=0.005)
    assert max(steps) == pytest.approx(3.297, abs=0.005)


@pytest.mark.parametrize("code, fine, hysteresis", [(0, 0, 43.96), (4, 0, 38.18), (7, 0, 34.38), (7, 3, 33.67)])
def test_hysteresis_by_ratio(string, code, fine, hysteresis):
    assert 1e3 * (trim.rising(code, string, fine) - trim.nominal(code, string, fine)) == \
        pytest.approx(hysteresis, abs=0.05)


def test_every_untrimmed_trip_reaches_the_target(string):
    untrimmed = [1.04 + 1e-5 * step for step in range(8001)]
    residuals = [(abs(trim.reach(trip, string)[1]), trip) for trip in untrimmed]
    worst, where = max(residuals)
    print(f"reach: worst coarse residual {worst:.2f} mV at an untrimmed trip of {where:.5f} V")
    assert worst <= 12
    assert worst == pytest.approx(5.90, abs=0.05)
    residuals = [(abs(trim.reach(trip, string, fine=True)[1]), trip) for trip in untrimmed]
    worst, where = max(residuals)
    print(f"reach: worst fine residual {worst:.2f} mV at an untrimmed trip of {where:.5f} V")
    assert worst == pytest.approx(1.59, abs=0.05)


@pytest.mark.parametrize("untrimmed, code, error", [(1.04, 0, 5.71), (1.08, 4, 0.0), (1.12, 7, 5.71)])
def test_reach_at_the_window_edges(string, untrimmed, code, error):
    assert trim.reach(untrimmed, string) == (code, pytest.approx(error, abs=0.01))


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


@pytest.mark.parametrize("trips, code", [
    ({3: 1.0903, 4: 1.0787}, 3),
    ({4: 1.0800, 5: 1.0690}, 4),
    ({2: 1.0950, 3: 1.0835, 4: 1.0720}, 3),
    ({6: 1.0790, 7: 1.0700}, 6),
])
def test_above_takes_the_lowest_trip_over_the_target(trips, code):
    assert trim.above(trips) == code


def test_the_nearest_fine_setting_is_always_a_candidate(string):
    for step in range(0, 1301):
        trip = 1.080 + step * 1e-5
        settings = {fine: trip * trim.fine_scale(fine, string) for fine in trim.FINES}
        nearest, _ = trim.best(settings)
        assert nearest == 0 or nearest in trim.fine_candidates(trip, string)
        assert len(trim.fine_candidates(trip, string)) <= 3


def test_deck_measures_mid_code_first_and_skips_by_the_bands(string):
    text = trim.deck("header.spice", "cells.spice", 1.2, string)
    assert text.index('echo "code 4 offset_uv $&offset"') < min(text.index(f'echo "code {code} offset_uv $&offset"')
                                                                for code in (0, 1, 2, 3, 5, 6, 7))
    for code in (0, 1, 2, 3, 5, 6, 7):
        assert f'echo "code {code} skipped"' in text
    for fine in (1, 2, 3):
        assert f'echo "fine {fine} skipped"' in text
    assert 'echo "code 4 skipped"' not in text
    assert f"lt {trim.BAND}" in text and f"lt {trim.FINE_BAND}" in text
    assert ".include cells.spice" in text
    assert "alter vtrim4_level dc = $&level" in text and "alter vtrim0_level dc = $&level" in text


def test_deck_runs_both_ends_of_the_temperature_range_last(string):
    text = trim.deck("header.spice", "cells.spice", 1.2, string)
    assert text.index('echo "final $best_code $best_fine"') < text.index("option temp=-20") < \
        text.index("option temp=85")
    assert text.count("tran 20n") == 3


@pytest.mark.parametrize("vdd", [1.2, 1.32])
def test_rail_reaches_the_top_before_each_ramp(string, vdd):
    text = trim.deck("header.spice", "cells.spice", vdd, string)
    assert f"PWL(0.000000e+00 0.000000 1.000000e-05 {vdd:.6f} 2.000000e-05 1.320000 4.000000e-05 1.320000" in text
    points = text.split("Vrail rail 0 PWL(")[1].split(")")[0].split()
    times, levels = [float(word) for word in points[::2]], [float(word) for word in points[1::2]]
    assert times == sorted(times) and len(times) == 6 + 4 * trim.SLOTS
    assert levels[6::4] == [1.32] * trim.SLOTS


def _log(mid=-1324, coarse=((3, 10247),), above=3, fines=((3, 677),), final=(3, 3), ends=(1000, -992)):
    lines = [f"code 4 offset_uv {mid}"]
    measured = dict(coarse)
    lines += [f"code {code} offset_uv {measured[code]}" if code in measured else f"code {code} skipped"
              for code in (0, 1, 2, 3, 5, 6, 7)]
    lines.append(f"above {above}")
    measured = dict(fines)
    lines += [f"fine {fine} offset_uv {measured[fine]}" if fine in measured else f"fine {fine} skipped"
              for fine in (1, 2, 3)]
    lines.append(f"final {final[0]} {final[1]}")
    lines += [f"cold -20 offset_uv {ends[0]}", f"hot 85 offset_uv {ends[1]}"]
    return "\n".join(lines) + "\n"


def test_known_log_is_read(string):
    trips, every, final, ends = trim.read_log(_log(), string)
    assert trips == {4: pytest.approx(1.078676), 3: pytest.approx(1.090247)}
    assert every[(3, 3)] == pytest.approx(1.080677)
    assert final == (3, 3)
    assert ends == {"cold": pytest.approx(1.081), "hot": pytest.approx(1.079008)}


@pytest.mark.parametrize("log, message", [
    (_log().replace("code 4 offset_uv -1324\n", ""), "mid code 4 was not measured"),
    (_log(coarse=()), "measured codes"),
    (_log(coarse=((3, 10247), (5, -12000))), "measured codes"),
    (_log(above=4), "code just above"),
    (_log(fines=()), "fine settings"),
    (_log(fines=((2, 3800), (3, 677))), "fine settings"),
    (_log(final=(4, 0)), "the search kept"),
    (_log().replace("hot 85 offset_uv -992\n", ""), "over temperature"),
])
def test_inconsistent_log_fails(string, log, message):
    with pytest.raises(ValueError, match=message):
        trim.read_log(log, string)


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
