"""Model extraction and Verilog-A model tests"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fujrel import model
from fujrel.record import RecordError, crossings, read
from fujrel.trim import _bits

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
US = 1e-6


def case(name, names):
    return read(CASES / name, names)


# Divider ratios

def test_divider_log_gives_every_ratio():
    ratios, current = model.divider_ratios((CASES / "model_divider_known.txt").read_text())
    assert len(ratios) == 64
    assert ratios[("good", 4, 0)] == pytest.approx(95 / 171, abs=1e-6)
    assert ratios[("bad", 4, 0)] == pytest.approx(88 / 164, abs=1e-6)
    assert ratios[("good", 0, 0)] == pytest.approx(91 / 171, abs=1e-6)
    assert ratios[("bad", 7, 0)] == pytest.approx(91 / 164, abs=1e-6)
    assert ratios[("good", 4, 1)] == pytest.approx(95 / 170.5, abs=1e-6)
    assert ratios[("good", 0, 2)] == pytest.approx(91 / 170, abs=1e-6)
    assert ratios[("bad", 7, 3)] == pytest.approx(91 / 162.5, abs=1e-6)
    assert ratios[("bad", 2, 2)] == pytest.approx(86 / 163, abs=1e-6)
    assert current == pytest.approx(0.45e-6, rel=1e-6)


@pytest.mark.parametrize("code", model.CODES)
def test_divider_unit_moves_the_trip_twice_as_far_as_the_half_unit(code):
    ratios, _ = model.divider_ratios((CASES / "model_divider_known.txt").read_text())
    falls = [0.6 / ratios[("good", code, fine)] for fine in model.FINES]
    half, unit = falls[0] - falls[1], falls[0] - falls[2]
    assert half == pytest.approx(0.6 * 0.5 / (91 + code), abs=5e-6)
    assert unit == pytest.approx(2 * half, abs=5e-6)
    assert falls[0] - falls[3] == pytest.approx(3 * half, abs=5e-6)


@pytest.mark.parametrize("name, message", [
    ("model_divider_missing.txt", "no ratio for bad 5 fine 0$"),
    ("model_divider_garbled.txt", "unreadable line 'divider good 4 fine 0 "),
    ("model_divider_swapped.txt", "code 3 fine 0 does not step down"),
    ("model_divider_fine_missing.txt", "no ratio for bad 5 fine 3$"),
    ("model_divider_fine_garbled.txt", "unreadable line 'divider good 4 fine 2 "),
    ("model_divider_fine_swapped.txt", "code 6 fine 1 does not step down"),
    ("model_divider_fine_order.txt", "fine setting 2 of code 2 \\(good\\) does not raise"),
    ("model_divider_coarse_only.txt", "unreadable line 'divider good 0 ratio"),
])
def test_broken_divider_log_fails(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.divider_ratios((CASES / name).read_text())


def test_empty_divider_log_fails():
    with pytest.raises(model.ModelError, match="no ratio"):
        model.divider_ratios("")


def test_divider_log_with_a_ratio_twice_fails():
    text = (CASES / "model_divider_known.txt").read_text()
    line = next(line for line in text.splitlines() if line.startswith("divider good 1 fine 3 "))
    with pytest.raises(model.ModelError, match="two ratios for good 1 fine 3"):
        model.divider_ratios(text + line + "\n")


def test_divider_line_broken_by_a_note_fails():
    text = (CASES / "model_divider_known.txt").read_text().replace(
        "divider good 5 fine 2 ratio 0.564706", "divider good 5 fine 2 ratio 0.5Note: Starting dynamic gmin stepping")
    with pytest.raises(model.ModelError, match="unreadable line 'divider good 5 fine 2 "):
        model.divider_ratios(text)


def test_divider_deck_writes_every_ratio_to_its_file():
    lines = model.divider_deck("header.spice", "cells.spice", 1.08).splitlines()
    writes = [line for line in lines if line.startswith("echo ")]
    assert writes[0] == f'echo "Fujrel divider ratios" > {model.RATIOS}'
    assert len(writes) == 65 and all(line.endswith(f" >> {model.RATIOS}") for line in writes[1:])
    assert "XDIV vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider" in lines


def test_ratio_names_keep_the_coarse_names_at_fine_zero():
    assert model.ratio_name("good", 4) == "good4"
    assert model.ratio_name("bad", 7, 0) == "bad7"
    assert model.ratio_name("good", 0, 3) == "good0_3"


# Comparator

def test_comparator_offsets_known():
    found = model.comparator(case("model_core_known.txt", model.CORE_NAMES), model.core_schedule(0.5555))
    assert found["offset_fall"] == pytest.approx(-0.8e-3, abs=2e-6)
    assert found["offset_rise"] == pytest.approx(1.5e-3, abs=2e-6)
    assert found["core_current"] == pytest.approx(1.0e-6, rel=1e-6)


def test_comparator_swapped_edge_fails():
    with pytest.raises(model.ModelError, match="swapped"):
        model.comparator(case("model_core_swapped.txt", model.CORE_NAMES), model.core_schedule(0.5555))


def test_comparator_schedule_follows_the_ratio():
    schedule = model.core_schedule(0.5)
    assert schedule.fall_end - schedule.fall_start == pytest.approx(2 * model.TAP_SPAN / (0.5 * model.SLOW))
    assert schedule.rise_start > schedule.fall_end


def test_comparator_wrong_schedule_fails():
    with pytest.raises(model.ModelError):
        model.comparator(case("model_core_known.txt", model.CORE_NAMES), model.core_schedule(0.25))


def delay_of(overdrive, response=0.42 * US, knee=0.15, exponent=0.65):
    return math.log(2) * response * ((overdrive + knee) / overdrive) ** exponent


def test_step_delays_known():
    found = model.step_delays(case("model_step_known.txt", model.STEP_NAMES))
    assert [depth for depth, _ in found] == list(model.STEP_DEPTHS)
    for depth, delay in found:
        assert delay == pytest.approx(delay_of(depth), abs=2e-9)


def test_step_swapped_edge_fails():
    with pytest.raises(model.ModelError, match="swapped"):
        model.step_delays(case("model_step_swapped.txt", model.STEP_NAMES))


def test_comparator_speed_known():
    response, knee, exponent = model.comparator_speed(model.step_delays(case("model_step_known.txt", model.STEP_NAMES)))
    assert response == pytest.approx(0.42 * US, rel=1e-2)
    assert knee == pytest.approx(0.15, rel=1e-2)
    assert exponent == pytest.approx(0.65)


@pytest.mark.parametrize("exponent", [0.5, 1.0])
def test_comparator_speed_doubles_with_the_delays(exponent):
    delays = [(overdrive, 2 * delay_of(overdrive, 0.6 * US, 25e-3, exponent)) for overdrive in (2e-3, 5e-3, 20e-3, 0.1)]
    response, knee, found = model.comparator_speed(delays)
    assert response == pytest.approx(1.2 * US, rel=1e-6)
    assert knee == pytest.approx(25e-3, rel=1e-6)
    assert found == pytest.approx(exponent)


@pytest.mark.parametrize("delays, message", [
    ([(5e-3, 1e-6), (50e-3, 0.5e-6)], "at least three"),
    ([(5e-3, 1e-6), (5e-3, 2e-6), (50e-3, 0.5e-6)], "at least three"),
    ([(5e-3, -1e-6), (20e-3, 1e-6), (50e-3, 1e-6)], "positive"),
    ([(5e-3, 1e-6), (20e-3, 4e-6), (50e-3, 10e-6)], "do not fall"),
])
def test_comparator_speed_rejects_bad_delays(delays, message):
    with pytest.raises(model.ModelError, match=message):
        model.comparator_speed(delays)


# Release delay

def test_delay_known():
    found = model.delay(case("model_delay_known.txt", model.DELAY_NAMES))
    print(f"delay: {found}")
    assert found["release"] == pytest.approx(0.6 / (25e-9 / model.CAPACITANCE), rel=1e-4)
    assert found["charge_current"] == pytest.approx(25e-9, rel=1e-4)
    assert found["threshold"] == pytest.approx(0.5, abs=1e-4)
    assert found["clear_current"] == pytest.approx(model.CAPACITANCE * 12e6 + 25e-9, rel=1e-3)
    assert found["bias_ok_rail"] == pytest.approx(0.9, abs=1e-4)
    assert found["delay_current"] == pytest.approx(3e-9, rel=1e-3)


def test_delay_current_scales_with_the_capacitor():
    found = model.delay(case("model_delay_known.txt", model.DELAY_NAMES), capacitance=2 * model.CAPACITANCE)
    assert found["charge_current"] == pytest.approx(50e-9, rel=1e-4)
    assert found["slope"] == pytest.approx(25e-9 / model.CAPACITANCE, rel=1e-4)


def test_delay_swapped_edge_fails():
    with pytest.raises(model.ModelError, match="swapped"):
        model.delay(case("model_delay_swapped.txt", model.DELAY_NAMES))


@pytest.mark.parametrize("name, error, message", [
    ("model_delay_garbled.txt", RecordError, "not a number"),
    ("model_delay_truncated.txt", model.ModelError, "record ends"),
])
def test_broken_delay_record_fails(name, error, message):
    with pytest.raises(error, match=message):
        model.delay(case(name, model.DELAY_NAMES))


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read(tmp_path / "delay.txt", model.DELAY_NAMES)


# Ramps

def test_falling_trip_known():
    assert model.falling_trip(case("model_ramp_known.txt", model.RAMP_NAMES), 50 * US) == pytest.approx(1.0784, abs=1e-5)


def test_falling_trip_swapped_edge_fails():
    with pytest.raises(model.ModelError, match="swapped"):
        model.falling_trip(case("model_ramp_swapped.txt", model.RAMP_NAMES), 50 * US)


def test_every_crossing_in_each_direction():
    time, values = [0, 1, 2, 3, 4, 5, 6], [1, -1, 1, -1, 1, -1, 3]
    assert list(crossings(time, values, 0, rising=False)) == [0.5, 2.5, 4.5]
    assert list(crossings(time, values, 0, rising=True)) == [1.5, 3.5, 5.25]
    assert list(crossings(time, values, [2] * 7, rising=True)) == [5.75]


def test_release_counts_from_the_last_fall_of_bad():
    assert model.model_release(case("model_release_known.txt", model.RELEASE_NAMES)) == pytest.approx(37.2 * US, abs=0.01 * US)


# Parameters

def test_parameters_from_block_figures():
    ratios, current = model.divider_ratios((CASES / "model_divider_known.txt").read_text())
    core = {"offset_fall": -0.8e-3, "offset_rise": 1.5e-3, "core_current": 1.0e-6, "response": 0.6e-6, "overdrive": 25e-3,
            "exponent": 0.65}
    timing = {"capacitance": 1.594e-12, "charge_current": 24e-9, "clear_current": 10e-6, "threshold": 0.47,
              "bias_ok_rail": 1.03, "delay_current": 5e-9}
    values = model.parameters(ratios, current, 1.08, core, timing)
    assert values["string_resistance"] == pytest.approx(2.4e6, rel=1e-6)
    assert values["quiescent_current"] == pytest.approx(1.005e-6, rel=1e-6)
    assert values["offset_rise"] == 1.5e-3 and values["good4"] == pytest.approx(95 / 171, abs=1e-6)
    assert values["good4_2"] == pytest.approx(95 / 170, abs=1e-6) and values["bad0_1"] == pytest.approx(84 / 163.5, abs=1e-6)
    assert sum(1 for name in values if re.fullmatch(r"(good|bad)\d(_\d)?", name)) == 64
    assert values["response"] == 0.6e-6 and values["overdrive"] == 25e-3 and values["exponent"] == 0.65
    card = model.model_card(values, "tt")
    assert f".model {model.MODEL} fujrel" in card
    assert "+ bad4=0.536585" in card
    assert "+ bad4_3=0.541538" in card


def test_lag_comes_off_the_offsets():
    values = {"good4": 0.5, "bad4": 0.4, "offset_fall": -1e-3, "offset_rise": 2e-3}
    corrected, fall_lag, rise_lag = model.without_lag(values, 0.6, 1.196, 1.508)
    assert fall_lag == pytest.approx(2e-3) and rise_lag == pytest.approx(3e-3)
    assert corrected["offset_fall"] == pytest.approx(0)
    assert corrected["offset_rise"] == pytest.approx(0.8e-3)
    assert values["offset_fall"] == -1e-3


def test_lag_beyond_its_limit_fails():
    values = {"good4": 0.5, "bad4": 0.4, "offset_fall": 0.0, "offset_rise": 0.0}
    with pytest.raises(model.ModelError, match="late"):
        model.without_lag(values, 0.6, 1.17, 1.5)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 2


# The Verilog-A model itself, with its default parameters

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("model")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "fujrel.va"), "-o", str(folder / "fujrel.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def simulate(folder, name, lines, measures):
    """Run a deck around the model and return its measures, failing on any missing one."""
    deck = [f"Fujrel model test {name}", ".model monitor fujrel", f"NDUT {model.MODEL_NETS} monitor",
            "Rref vref_source vref 10k", "Cnrst nrst 0 1p", "Ctout tout 0 1p"] + lines
    deck += [".control", f"pre_osdi {folder / 'fujrel.osdi'}", "run"] + [line for line, _ in measures]
    deck += [f'echo "result {key} $&{key}"' for _, key in measures] + [".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"(?m)^result (\w+) (\S+)$", result.stdout))
    assert result.returncode == 0 and len(found) == len(measures), result.stdout[-2000:] + result.stderr[-2000:]
    print(f"model {name}: {found}")
    return {key: float(value) for key, value in found.items()}


def trims(code, fine=0, rail="v(vdd)"):
    lines = []
    for name, level in _bits(code, fine).items():
        lines += [f"B{name} {name}_source 0 V = {level} * {rail}", f"R{name} {name}_source {name} 1k"]
    return lines


def ramp_trips(folder, code, fine):
    ramp = ["Vrail vdd 0 PWL(0 0 10u 1.32 40u 1.32 {40u + 0.35 / 250} 0.97 {40u + 0.7 / 250} 1.32)",
            "Vref vref_source 0 0.6", "Vtest test_en 0 0", "Vforce force 0 0", ".tran 20n {40u + 0.7 / 250} 0 100n"]
    return simulate(folder, f"ramp{code}_{fine}", ramp + trims(code, fine), [
        ("meas tran fall find v(vdd) when v(ndut#bad)=0.5 rise=1 td=40u", "fall"),
        ("meas tran rise find v(vdd) when v(ndut#bad)=0.5 fall=1 td=40u", "rise"),
    ])


# The defaults hold the offsets less the model's own lag, so on a ramp of 250 V/s it trips where the comparator's
# offsets measured on that ramp (-0.78 and 1.45 mV at typical) put it. The fine settings shorten both strings.
@pytest.mark.parametrize("code, fine", [(0, 0), (4, 0), (7, 0), (0, 3), (4, 1), (4, 2), (7, 3)])
def test_model_trips_follow_its_ratios(compiled, code, fine):
    found = ramp_trips(compiled, code, fine)
    assert found["fall"] == pytest.approx((0.6 - 0.78e-3) * (171 - fine / 2) / (91 + code), abs=0.3e-3)
    assert found["rise"] == pytest.approx((0.6 + 1.45e-3) * (164 - fine / 2) / (84 + code), abs=0.3e-3)


def test_model_unit_moves_the_trip_twice_as_far_as_the_half_unit(compiled):
    falls = [ramp_trips(compiled, 4, fine)["fall"] for fine in (0, 1, 2)]
    half, unit = falls[0] - falls[1], falls[0] - falls[2]
    assert half == pytest.approx(0.6 * 0.5 / 95, abs=0.1e-3)
    assert unit == pytest.approx(2 * half, abs=0.05e-3)


def test_model_release_and_low_rail(compiled):
    lines = ["Vrail vdd 0 PWL(0 0 10u 1.2 100u 1.2 101u 0.5 130u 0.5 131u 1.2 200u 1.2)",
             "Vref vref_source 0 0.6", "Vtest test_en 0 0", "Vforce force 0 0", ".tran 20n 200u 0 100n"]
    found = simulate(compiled, "release", lines + trims(4), [
        ("meas tran good when v(ndut#bad)=0.5 fall=1", "good"),
        ("meas tran released when v(nrst)=0.6 rise=1", "released"),
        ("meas tran low max v(nrst) from=102u to=130u", "low"),
        ("meas tran again when v(nrst)=0.6 rise=2", "again"),
    ])
    assert found["released"] - found["good"] == pytest.approx(1.594e-12 * 0.467 * 1.2 / 24e-9, rel=0.01)
    assert found["low"] < 0.05
    assert found["again"] > 131e-6 + 30e-6


def test_model_test_mode(compiled):
    # Rail held at 1.2 V while FORCE sweeps through the trip point in test mode
    lines = ["Vrail vdd 0 PWL(0 0 10u 1.2)", "Vref vref_source 0 0.6",
             "Btest test_en_source 0 V = v(vdd) * (time > 80u ? 1 : 0)", "Rtest test_en_source test_en 1k",
             "Vforce force_source 0 PWL(0 1.2 100u 1.2 {100u + 0.2 / 250} 1.0 {100u + 0.4 / 250} 1.2)",
             "Rforce force_source force 10k", ".tran 20n {100u + 0.4 / 250} 0 100n"]
    found = simulate(compiled, "testmode", lines + trims(4), [
        ("meas tran tout_before max v(tout) from=20u to=79u", "tout_before"),
        ("meas tran fall find v(force) when v(tout)=0.6 fall=1", "fall"),
        ("meas tran nrst_low min v(nrst) from=80u to=900u", "nrst_low"),
        ("meas tran tout_high find v(tout) at=99u", "tout_high"),
    ])
    assert found["tout_before"] < 0.05
    assert found["tout_high"] > 1.15
    assert found["fall"] == pytest.approx((0.6 - 0.78e-3) * 171 / 95, abs=1e-3)
    assert found["nrst_low"] > 1.15
