"""Trim choice tests"""

import pytest

from fujrel import trim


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


def test_deck_sets_every_code():
    text = trim.deck("header.spice", "cells.spice", 1.2)
    for code in range(8):
        assert f'echo "code {code} trip $&trip"' in text
    assert "alterparam trim2 = 1" in text and "alterparam trim0 = 1" in text
    assert ".include cells.spice" in text


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert trim.main() == 2


def test_nominal_trip_points_follow_the_divider():
    assert trim.nominal(4) == pytest.approx(1.080, abs=0.001)
    assert trim.nominal(0) == pytest.approx(1.112, abs=0.001)
    assert trim.nominal(7) == pytest.approx(1.057, abs=0.001)


def test_each_code_ramps_through_its_own_window():
    text = trim.deck("header.spice", "cells.spice", 1.2)
    assert f"alterparam start = {trim.nominal(0) + trim.SPAN:.4f}" in text
    assert f"alterparam stop = {trim.nominal(7) - trim.SPAN:.4f}" in text
