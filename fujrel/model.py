"""Model extraction and agreement bench"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .record import RecordError, crossing, crossings, read, value_at
from .trim import ROOT, TARGET, _bits, _circuit
from .trip import Record as TripRecord, measure as trip_measure

CODES = range(8)
FINES = range(4)
MID = 4
STATES = ("good", "bad")
SLOW = 0.25e3
RAIL_TOP = 1.32
US = 1e-6
MODEL = "fujrel_monitor"
RATIOS = "divider_ratios.txt"
MODEL_NETS = "vdd 0 vref force test_en trim4 trim3 trim2 trim1 trim0 nrst tout"
PARAMETERS = "model.spice"
FIRST_PARAMETERS = "model_first.spice"
LAG_LIMIT = 10e-3

# Falling ramp shared by the model and the transistors, across the whole untrimmed window
RAMP_START, RAMP_STOP, RAMP_TOP = 1.13, 1.03, 1.20

# Comparator ramps around VREF, beyond the offsets that the untrimmed window allows
TAP_SPAN = 12e-3

# Steps of the rail below the falling trip, each from the supply, for the speed of the divider, comparator and
# Schmitt trigger together. A step of the rail is slower than one of TAP alone, because the falling rail couples
# into the stack and pulls BAD low through the Schmitt trigger's hold capacitor.
STEP_DEPTHS = (5e-3, 10e-3, 20e-3, 50e-3, 200e-3)
STEP_START, STEP_HOLD, STEP_WAIT = 60 * US, 20 * US, 20 * US
STEP_EDGE = 20e-9
EXPONENTS = [index / 100 for index in range(30, 101)]

# Release bench: the rail rises slowly through the level where BIAS_OK rises, since on a 10 us ramp the detector
# lags by some 250 mV, then BAD falls and rises again through 10 kohm
RAIL_POINTS = ((0, 0), (5 * US, 0.6), (205 * US, 1.0), (210 * US, None))
BAD_FALL, BAD_RISE, DELAY_END = 240 * US, 370 * US, 380 * US

# The timing capacitor's drawn value, 32.6 um square at 1.5 fF/um2
# The supply current of the threshold inverter and the leakage at fast_hot hide the charge current, so the block
# gives the capacitor's charge rate alone, and the model's charge current is that rate on the drawn capacitance.
CAPACITANCE = 1.594e-12

CORE_NAMES = ("time", "rail", "tap", "vref", "bad", "current")
STEP_NAMES = ("time", "rail", "bad")
DELAY_NAMES = ("time", "rail", "bad", "cap", "nrst", "bias_ok", "current")
RAMP_NAMES = ("time", "rail", "bad")
RELEASE_NAMES = ("time", "rail", "bad", "nrst")


class ModelError(ValueError):
    """A block simulation or a log that gives no parameter."""


@dataclass(frozen=True)
class CoreSchedule:
    """Times of the comparator bench: a falling ramp of TAP at one rail, and a rising one at another."""

    fall_start: float
    fall_end: float
    rise_start: float
    rise_end: float


def core_schedule(ratio_good):
    ramp = 2 * TAP_SPAN / (ratio_good * SLOW)
    fall_start = 60 * US
    rise_start = fall_start + ramp + 30 * US
    return CoreSchedule(fall_start, fall_start + ramp, rise_start, rise_start + ramp)


# Divider

def ratio_name(state, code, fine=0):
    """The model's parameter for one ratio. Fine setting 0 keeps the names of the 3-bit trim."""
    return f"{state}{code}" if fine == 0 else f"{state}{code}_{fine}"


def divider_ratios(log):
    """Ratio of TAP to the rail for every coarse code, fine setting and state, keyed (state, code, fine), and the
    string current at mid code, from the divider deck's ratio file."""
    ratios, current = {}, None
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("divider "):
            continue
        match = re.fullmatch(r"divider (good|bad) (\d) fine (\d) ratio (\S+) current (\S+)", line)
        try:
            state, code, fine = match.group(1), int(match.group(2)), int(match.group(3))
            ratio, amps = float(match.group(4)), float(match.group(5))
        except (AttributeError, ValueError):
            raise ModelError(f"divider: unreadable line {line!r}") from None
        if code not in CODES or fine not in FINES:
            raise ModelError(f"divider: no code {code} with fine setting {fine}")
        if (state, code, fine) in ratios:
            raise ModelError(f"divider: two ratios for {state} {code} fine {fine}")
        if not 0 < ratio < 1:
            raise ModelError(f"divider: ratio {ratio} of code {code} fine {fine} ({state}) is not between 0 and 1")
        ratios[(state, code, fine)] = ratio
        if state == "good" and code == MID and fine == 0:
            current = amps
    missing = [f"{state} {code} fine {fine}" for state in STATES for code in CODES for fine in FINES
               if (state, code, fine) not in ratios]
    if missing:
        raise ModelError(f"divider: no ratio for {', '.join(missing)}")
    if current is None or current <= 0:
        raise ModelError("divider: no string current at mid code")
    for code in CODES:
        for fine in FINES:
            if ratios[("bad", code, fine)] >= ratios[("good", code, fine)]:
                raise ModelError(f"divider: code {code} fine {fine} does not step down when BAD bypasses the segment")

    # Check that TAP rises with the fine setting, which shortens the string by a further half unit at each step
    for state in STATES:
        for code in CODES:
            for fine in FINES[1:]:
                if ratios[(state, code, fine)] <= ratios[(state, code, fine - 1)]:
                    raise ModelError(f"divider: fine setting {fine} of code {code} ({state}) does not raise the ratio "
                                     f"above fine setting {fine - 1}")
    return ratios, current


# Comparator

def _first(found, what):
    if found is None:
        raise ModelError(what)
    return found


def comparator(record, schedule):
    """TAP minus VREF where BAD asserts on the falling ramp and releases on the rising one, and the idle current."""
    time, half = record["time"], [volts / 2 for volts in record["rail"]]

    def level(name, when):
        return value_at(time, record[name], when)

    if time[-1] < schedule.rise_end:
        raise ModelError(f"core: record ends at {time[-1]:.6g} s, before the rising ramp ends")
    for when, bad, where in ((schedule.fall_start, False, "before the falling ramp"),
                             (schedule.fall_end, True, "after the falling ramp"),
                             (schedule.rise_start, True, "before the rising ramp"),
                             (schedule.rise_end, False, "after the rising ramp")):
        if (level("bad", when) > level("rail", when) / 2) != bad:
            raise ModelError(f"core: BAD is {'low' if bad else 'high'} {where}, so the edge is swapped or missing")
    fall = _first(crossing(time, record["bad"], half, rising=True, after=schedule.fall_start, before=schedule.fall_end),
                  "core: BAD does not rise on the falling ramp")
    rise = _first(crossing(time, record["bad"], half, rising=False, after=schedule.rise_start, before=schedule.rise_end),
                  "core: BAD does not fall on the rising ramp")
    current = average(time, record["current"], schedule.fall_start - 20 * US, schedule.fall_start)
    return {
        "offset_fall": level("tap", fall) - level("vref", fall),
        "offset_rise": level("tap", rise) - level("vref", rise),
        "core_current": current,
    }


def average(time, values, start, end):
    """Mean of a sampled signal between two times, by the trapezoid rule."""
    if not time[0] <= start < end <= time[-1]:
        raise ModelError(f"no samples from {start:.6g} to {end:.6g} s")
    points = [start] + [when for when in time if start < when < end] + [end]
    samples = [value_at(time, values, when) for when in points]
    area = sum((b - a) * (u + v) / 2 for a, b, u, v in zip(points, points[1:], samples, samples[1:]))
    return area / (end - start)


def step_times():
    """Start of each step of the rail, with its depth below the falling trip."""
    return [(STEP_START + index * (STEP_HOLD + STEP_WAIT), depth) for index, depth in enumerate(STEP_DEPTHS)]


def step_delays(record):
    """Delay from the middle of each step of the rail to BAD crossing half the rail, with the step's depth."""
    time, half = record["time"], [volts / 2 for volts in record["rail"]]
    steps = step_times()
    if time[-1] < steps[-1][0] + STEP_HOLD:
        raise ModelError(f"step: record ends at {time[-1]:.6g} s, before the last step ends")
    found = []
    for start, overdrive in steps:
        if value_at(time, record["bad"], start) > value_at(time, record["rail"], start) / 2:
            raise ModelError(f"step: BAD is high before the {1e3 * overdrive:g} mV step, so the edge is swapped or missing")
        middle = start + STEP_EDGE / 2
        when = _first(crossing(time, record["bad"], half, rising=True, after=start, before=start + STEP_HOLD),
                      f"step: BAD does not rise within {STEP_HOLD / US:g} us of the {1e3 * overdrive:g} mV step")
        found.append((overdrive, when - middle))
    return found


def comparator_speed(delays):
    """Response time, knee and exponent of the model's relaxation that fit the step delays.

    The model's BAD reaches half way in ln 2 / rate, and its rate is (overdrive / (overdrive + knee)) ^ exponent
    / response. For one exponent, (delay / ln 2) ^ (1 / exponent) x overdrive is a straight line in the overdrive,
    whose slope is response ^ (1 / exponent) and whose intercept is the slope times the knee. The exponent with the
    least error in the logarithm of the delays is kept.
    """
    if len(delays) < 3 or len({overdrive for overdrive, _ in delays}) != len(delays):
        raise ModelError("speed: at least three steps of different overdrive are needed")
    if any(overdrive <= 0 or delay <= 0 for overdrive, delay in delays):
        raise ModelError("speed: every overdrive and delay must be positive")
    best = None
    for exponent in EXPONENTS:
        points = [(overdrive, (delay / math.log(2)) ** (1 / exponent) * overdrive) for overdrive, delay in delays]
        mean_x = sum(x for x, _ in points) / len(points)
        mean_y = sum(y for _, y in points) / len(points)
        slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
        intercept = mean_y - slope * mean_x
        if slope <= 0 or intercept <= 0:
            continue
        response, knee = slope ** exponent, intercept / slope
        error = sum((math.log(math.log(2) * response * ((overdrive + knee) / overdrive) ** exponent / delay)) ** 2
                    for overdrive, delay in delays)
        if best is None or error < best[0]:
            best = (error, response, knee, exponent)
    if best is None:
        raise ModelError(f"speed: the delays do not fall with overdrive ({delays})")
    return best[1:]


# Release delay

def delay(record, capacitance=CAPACITANCE):
    """Charge current, threshold, clear current and idle current of the release delay on its capacitor."""
    time, rail = record["time"], record["rail"]
    half = [volts / 2 for volts in rail]

    def level(name, when):
        return value_at(time, record[name], when)

    if time[-1] < DELAY_END * (1 - 1e-6):
        raise ModelError(f"delay: record ends at {time[-1]:.6g} s, before {DELAY_END:.6g} s")
    ok = _first(crossing(time, record["bias_ok"], half, rising=True, before=BAD_FALL),
                "delay: BIAS_OK does not rise on the ramp")
    fall = _first(crossing(time, record["bad"], half, rising=False, after=BAD_FALL - US, before=BAD_RISE),
                  "delay: BAD does not fall")
    release = _first(crossing(time, record["nrst"], half, rising=True, after=fall, before=BAD_RISE),
                     "delay: NRST does not rise after BAD falls")
    if crossing(time, record["nrst"], half, rising=True, after=BAD_FALL / 2, before=fall) is not None:
        raise ModelError("delay: NRST rises before BAD falls, so the edges are swapped")

    # The charge current that brings the capacitor to the threshold in the block's own release time
    threshold = level("cap", release) / level("rail", release)
    current = capacitance * level("cap", release) / (release - fall)

    # Clear: the capacitor falls from its level at the BAD edge to the threshold against the charge current
    assertion = _first(crossing(time, record["bad"], half, rising=True, after=BAD_RISE - US),
                       "delay: BAD does not rise again")
    reset = _first(crossing(time, record["nrst"], half, rising=False, after=assertion),
                   "delay: NRST does not fall after BAD rises")
    drop = level("cap", assertion) - threshold * level("rail", reset)
    if drop <= 0:
        raise ModelError("delay: the capacitor is below the threshold when BAD rises")
    clear = capacitance * drop / (reset - assertion) + current

    # Idle current once released, less what still charges the capacitor
    start, end = BAD_RISE - 10 * US, BAD_RISE - US
    idle = average(time, record["current"], start, end) - capacitance * (level("cap", end) - level("cap", start)) / (end - start)
    return {
        "charge_current": current,
        "capacitance": capacitance,
        "slope": current / capacitance,
        "threshold": threshold,
        "clear_current": clear,
        "bias_ok_rail": level("rail", ok),
        "delay_current": idle,
        "release": release - fall,
    }


# Parameters of the model

def parameters(ratios, string_current, rail, core, timing):
    """The model's parameters from the block figures."""
    values = {ratio_name(state, code, fine): ratios[(state, code, fine)]
              for fine in FINES for state in STATES for code in CODES}
    values["string_resistance"] = rail / string_current
    values["offset_fall"] = core["offset_fall"]
    values["offset_rise"] = core["offset_rise"]
    values["response"] = core["response"]
    values["overdrive"] = core["overdrive"]
    values["exponent"] = core["exponent"]
    for name in ("capacitance", "charge_current", "clear_current", "threshold", "bias_ok_rail"):
        values[name] = timing[name]
    values["quiescent_current"] = max(core["core_current"] + timing["delay_current"], 0.0)
    return values


def model_card(values, corner, name=MODEL):
    lines = [f"* Fujrel model parameters at {corner}, written by fujrel/model.py", f".model {name} fujrel"]
    lines += [f"+ {key}={value:.9g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def without_lag(values, vref, fall, rise):
    """Offsets less the model's own lag on the ramp, which the offsets measured on the same ramp already hold.

    The model's falling and rising trips at mid code are compared with the rails at which the tap meets VREF plus
    each measured offset, and each offset moves by the difference times the tap ratio.
    """
    good, bad = values[ratio_name("good", MID)], values[ratio_name("bad", MID)]
    fall_lag = (vref + values["offset_fall"]) / good - fall
    rise_lag = rise - (vref + values["offset_rise"]) / bad
    if max(abs(fall_lag), abs(rise_lag)) > LAG_LIMIT:
        raise ModelError(f"lag: the model trips {1e3 * fall_lag:.2f} mV late falling and {1e3 * rise_lag:.2f} mV late rising")
    corrected = dict(values)
    corrected["offset_fall"] = values["offset_fall"] + fall_lag * good
    corrected["offset_rise"] = values["offset_rise"] - rise_lag * bad
    return corrected, fall_lag, rise_lag


# Falling trip on a ramp

def falling_trip(record, start):
    """Rail at which BAD first rises through half the rail after the start of the falling ramp."""
    time, rail, bad = record["time"], record["rail"], record["bad"]
    if value_at(time, bad, start) > value_at(time, rail, start) / 2:
        raise ModelError("BAD is high at the start of the falling ramp, so the edge is swapped or missing")
    when = crossing(time, bad, [volts / 2 for volts in rail], rising=True, after=start)
    if when is None:
        raise ModelError("BAD does not rise on the falling ramp")
    return value_at(time, rail, when)


def model_release(record):
    """Delay from the last fall of BAD to the first rise of NRST on the ramp from 0 V."""
    time, half = record["time"], [volts / 2 for volts in record["rail"]]
    release = crossing(time, record["nrst"], half, rising=True)
    if release is None:
        raise ModelError("model: NRST never rises")
    falls = [when for when in crossings(time, record["bad"], half, rising=False) if when < release]
    if not falls:
        raise ModelError("model: NRST rises before BAD falls")
    return release - falls[-1]


# Decks

def _head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}"]


def divider_deck(header, netlist, rail):
    lines = _head("Fujrel model, divider ratios", header, netlist) + [
        f"Vrail vdd 0 {{{rail:.6f} + 0}}",
        "Vforce force_source 0 0",
        "Rforce force_source force 10k",
        "Vtest test_source 0 0",
        "Rtest test_source test_en 1k",
        "Vbad bad_source 0 0",
        "Rbad bad_source bad 1k",
        "Vtrim4 trim4_source 0 0",
        "Rtrim4 trim4_source trim4 1k",
        "Vtrim3 trim3_source 0 0",
        "Rtrim3 trim3_source trim3 1k",
        "Vtrim2 trim2_source 0 0",
        "Rtrim2 trim2_source trim2 1k",
        "Vtrim1 trim1_source 0 0",
        "Rtrim1 trim1_source trim1 1k",
        "Vtrim0 trim0_source 0 0",
        "Rtrim0 trim0_source trim0 1k",
        "XDIV vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider",

        # the pair's input gate on the tap
        "Ctap tap 0 20f",
        ".control",

        # Write the ratios to a file of their own, because a note that ngspice prints on stderr during an op can land
        # inside a line of the log
        f'echo "Fujrel divider ratios" > {RATIOS}',
    ]
    for state in STATES:
        lines.append(f"alter vbad dc = {rail if state == 'bad' else 0:.6f}")
        for code in CODES:
            for fine in FINES:
                lines += [f"alter v{name} dc = {bit * rail:.6f}" for name, bit in _bits(code, fine).items()]
                lines += ["op", "let ratio = v(tap) / v(vdd)", "let current = -i(vrail)",
                          f'echo "divider {state} {code} fine {fine} ratio $&ratio current $&current" >> {RATIOS}']
    return "\n".join(lines + [".endc", ".end", ""])


def core_deck(header, netlist, ratio_good, ratio_bad, vref, thevenin, schedule):
    fall_rail, rise_rail = vref / ratio_good, vref / ratio_bad
    high, low = vref + TAP_SPAN, vref - TAP_SPAN
    rail = (f"PWL(0 0 10u {{{fall_rail:.6f} + 0}} {schedule.fall_end + 5 * US:.6e} {{{fall_rail:.6f} + 0}} "
            f"{schedule.fall_end + 25 * US:.6e} {{{rise_rail:.6f} + 0}})")
    tap = (f"PWL(0 0 10u {high:.6f} {schedule.fall_start:.6e} {high:.6f} {schedule.fall_end:.6e} {low:.6f} "
           f"{schedule.rise_start:.6e} {low:.6f} {schedule.rise_end:.6e} {high:.6f})")
    lines = _head("Fujrel model, comparator threshold", header, netlist) + [
        _circuit("fujrel_core.spice"),

        # rail at the trip point of each ramp, through the monitor's source impedance
        f"Vrail rail 0 {rail}",
        "Rrail rail vdd 1",
        "Crail vdd 0 1n",

        # reference as in the monitor, following the rail up to vref
        "Bref vref_source 0 V = v(rail) - 0.01 * ln(1 + exp((v(rail) - vref) / 0.01))",
        "Rref vref_source vref 10k",
        "Cpin_vref vref 0 1p",

        # tap ramp through the divider's own source resistance
        f"Vtap tap_source 0 {tap}",
        f"Rtap tap_source tap {thevenin:.6g}",
        "Vtest test_source 0 0",
        "Rtest test_source test_en 1k",
        "Cpin_test test_en 0 1p",

        # comparator and Schmitt trigger, BAD loaded by the bypass switch and the delay's gate
        "Vcore vdd core_vdd 0",
        "XCORE core_vdd 0 tap vref out2 nbias pbias bias_ok fujrel_core",
        "XSCHMITT core_vdd 0 out2 test_en bad tout fujrel_schmitt",
        "Cbad bad 0 8f",
        "Ctout tout 0 1p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(tap) v(vref) v(bad) i(vcore)",
        f"tran 20n {schedule.rise_end + 5 * US:.6e} 0 100n",
        "wrdata core.txt v(vdd) v(tap) v(vref) v(bad) i(vcore)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_deck(header, netlist, fall):
    points = [(0, "0"), (10 * US, "{vdd}")]
    for start, depth in step_times():
        points += [(start, "{vdd}"), (start + STEP_EDGE, f"{fall - depth:.6f}"), (start + STEP_HOLD, f"{fall - depth:.6f}"),
                   (start + STEP_HOLD + STEP_EDGE, "{vdd}")]
    end = points[-1][0] + STEP_WAIT
    rail = " ".join(f"{when:.9e} {volts}" for when, volts in points)
    lines = _head("Fujrel model, steps of the rail", header, netlist) + [
        _circuit("fujrel_core.spice"),
        f".include {ROOT / 'benches' / 'stimulus.spice'}",
    ] + _controls() + [
        f"Vrail rail 0 PWL({rail})",

        # divider, comparator and Schmitt trigger as in the monitor, BAD loaded by the delay's gate
        "XDIV vdd 0 force test_en trim4 trim3 trim2 trim1 trim0 bad tap fujrel_divider",
        "XCORE vdd 0 tap vref out2 nbias pbias bias_ok fujrel_core",
        "XSCHMITT vdd 0 out2 test_en bad tout fujrel_schmitt",
        "Cbad bad 0 4f",
        "Ctout tout 0 1p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(bad)",
        f"tran 1n {end:.6e} 0 100n",
        "wrdata step.txt v(vdd) v(bad)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def delay_deck(header, netlist):
    lines = _head("Fujrel model, release delay", header, netlist) + [
        "Vrail rail 0 PWL(" + " ".join(f"{when:.6e} {'{vdd}' if volts is None else volts}" for when, volts in RAIL_POINTS) + ")",
        "Rrail rail vdd 1",
        "Crail vdd 0 1n",

        # BAD follows the rail, falls, and rises again
        "Bbad bad_follow 0 V = v(rail) * v(bad_level)",
        f"Vbad bad_level 0 PWL(0 1 {BAD_FALL:.6e} 1 {BAD_FALL + 0.1 * US:.6e} 0 {BAD_RISE:.6e} 0 {BAD_RISE + 0.1 * US:.6e} 1)",
        "Rbad bad_follow bad 10k",
        "Cbad bad 0 10f",
        "Vtest test_source 0 0",
        "Rtest test_source test_en 1k",

        # the bias that feeds the mirror, and the delay with its NRST pad
        "XBIAS vdd 0 nbias pbias bias_ok fujrel_bias",
        "Vdelay vdd delay_vdd 0",
        "XDELAY delay_vdd 0 bad test_en bias_ok pbias nrst fujrel_delay",
        "Cnrst nrst 0 1p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(bad) v(xdelay.cap) v(nrst) v(bias_ok) i(vdelay)",
        f"tran 20n {DELAY_END:.6e} 0 100n",
        "wrdata delay.txt v(vdd) v(bad) v(xdelay.cap) v(nrst) v(bias_ok) i(vdelay)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def ramp_source():
    """The rail: up to the top of the regulated range, then the slow falling ramp, and for the model back up."""
    fall_end = 50 * US + (RAMP_START - RAMP_STOP) / SLOW
    rise_end = fall_end + (RAMP_TOP - RAMP_STOP) / SLOW
    top = f"{{max(vdd, {RAIL_TOP})}}"
    source = (f"Vrail rail 0 PWL(0 0 10u {{vdd}} 20u {top} 40u {top} 50u {RAMP_START} {fall_end:.6e} {RAMP_STOP} "
              f"{rise_end:.6e} {RAMP_TOP} {rise_end + 10 * US:.6e} {top} {rise_end + 20 * US:.6e} {top})")
    return source, fall_end, rise_end + 20 * US


def _controls():
    return [".param " + " ".join(f"{name}={value}" for name, value in _bits(MID).items()),
            "Vtest test_level 0 0", "Vforce force_source 0 0"]


def transistor_deck(header, netlist):
    source, fall_end, _ = ramp_source()
    lines = _head("Fujrel model, transistors on the falling ramp", header, netlist) + [
        _circuit("fujrel_core.spice"),
        _circuit("fujrel_top.spice"),
        f".include {ROOT / 'benches' / 'monitor.spice'}",
    ] + _controls() + [
        source,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(xdut.bad)",
        f"tran 20n {fall_end:.6e} 40u 100n",
        "wrdata transistors.txt v(vdd) v(xdut.bad)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def model_deck(header, vdd, parameters=PARAMETERS, prefix="model"):
    source, _, end = ramp_source()
    lines = ["Fujrel model on the falling and rising ramp", f".include {header}", f".include {parameters}",
             f".include {ROOT / 'benches' / 'stimulus.spice'}",
             f"NDUT {MODEL_NETS} {MODEL}",
             "Cnrst nrst 0 1p",
             "Ctout tout 0 1p"] + _controls() + [
        source,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vdd) v(ndut#bad) v(nrst)",
        f"tran 20n {end:.6e} 40u 100n",
        "let bad = v(ndut#bad) * v(vdd)",
        f"wrdata {prefix}_ramp.txt v(vdd) bad",

        # release on a 10 us ramp to the supply
        f"alter @vrail[pwl] = [ 0 0 10u {vdd} 200u {vdd} ]",
        "tran 20n 200u 0 100n",
        "let bad = v(ndut#bad) * v(vdd)",
        f"wrdata {prefix}_release.txt v(vdd) bad v(nrst)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Running

def start_run(folder, name, text, environment=None):
    """Write a deck and start ngspice on it in the background, logging beside it."""
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               env=environment)
    return process, log


def finish_run(folder, name, job):
    """Wait for a run that start_run began, and fail on any ngspice error in its log."""
    process, log = job
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or re.search(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted", text):
        raise ModelError(f"{name}: ngspice failed (exit {code}), see {name}.log")
    return text


def _simulate(folder, name, text):
    print(f"model: simulating {name}", flush=True)
    return finish_run(folder, name, start_run(folder, name, text))


def run(folder, header, netlist, vdd, vref, corner):
    # The transistors' ramp is the longest run, so it starts first and runs beside the block benches
    print("model: simulating the transistors on the falling ramp", flush=True)
    transistors = start_run(folder, "transistors", transistor_deck(header, netlist))
    try:
        # The ratios are read at the target trip point, so that the switches sit as they do at the trip
        rail = TARGET
        _simulate(folder, "divider", divider_deck(header, netlist, rail))
        if not (folder / RATIOS).is_file():
            raise ModelError(f"divider: ngspice wrote no {RATIOS}")
        ratios, string_current = divider_ratios((folder / RATIOS).read_text(errors="replace"))
        for code in CODES:
            for state in STATES:
                print(f"model: code {code} {state}, ratio at fine 0 to 3 "
                      + " ".join(f"{ratios[(state, code, fine)]:.6f}" for fine in FINES))

        ratio_good, ratio_bad = ratios[("good", MID, 0)], ratios[("bad", MID, 0)]
        thevenin = rail / string_current * ratio_good * (1 - ratio_good)
        schedule = core_schedule(ratio_good)
        _simulate(folder, "core", core_deck(header, netlist, ratio_good, ratio_bad, vref, thevenin, schedule))
        core = comparator(read(folder / "core.txt", CORE_NAMES), schedule)
        print(f"model: comparator offset {1e3 * core['offset_fall']:.3f} mV falling, "
              f"{1e3 * core['offset_rise']:.3f} mV rising")

        # The model's overdrive is at TAP, the depth times the ratio, from the falling trip that the offset gives
        fall = (vref + core["offset_fall"]) / ratio_good
        _simulate(folder, "step", step_deck(header, netlist, fall))
        delays = step_delays(read(folder / "step.txt", STEP_NAMES))
        core["response"], core["overdrive"], core["exponent"] = comparator_speed(
            [(depth * ratio_good, delay) for depth, delay in delays])
        print("model: BAD delay " + ", ".join(f"{delay / US:.3f} us at {1e3 * depth:g} mV" for depth, delay in delays)
              + f", response {core['response'] / US:.3f} us, knee {1e3 * core['overdrive']:.3f} mV, "
              f"exponent {core['exponent']:.2f}")

        _simulate(folder, "delay", delay_deck(header, netlist))
        timing = delay(read(folder / "delay.txt", DELAY_NAMES))
        print(f"model: charge {timing['slope'] * US * 1e3:.3f} mV/us, {1e9 * timing['charge_current']:.3f} nA into "
              f"{1e12 * timing['capacitance']:.4f} pF, "
              f"threshold {timing['threshold']:.4f} of the rail, release {timing['release'] / US:.3f} us")

        values = parameters(ratios, string_current, rail, core, timing)
        (folder / FIRST_PARAMETERS).write_text(model_card(values, corner))
        _simulate(folder, "model_first", model_deck(header, vdd, FIRST_PARAMETERS, "model_first"))
        first = trip_measure(TripRecord(**read(folder / "model_first_ramp.txt", RAMP_NAMES)))
        values, fall_lag, rise_lag = without_lag(values, vref, first.fall_v, first.rise_v)
        print(f"model: own lag on the ramp {1e3 * fall_lag:.3f} mV falling, {1e3 * rise_lag:.3f} mV rising, "
              "taken off the offsets")
        (folder / PARAMETERS).write_text(model_card(values, corner))
        print(f"model: parameters written to {folder / PARAMETERS}", flush=True)

        _simulate(folder, "model", model_deck(header, vdd))
    except BaseException:
        transistors[0].kill()
        transistors[0].wait()
        transistors[1].close()
        raise
    if transistors[0].poll() is None:
        print("model: waiting for the transistors", flush=True)
    finish_run(folder, "transistors", transistors)

    ramp_start = 50 * US
    model_record = read(folder / "model_ramp.txt", RAMP_NAMES)
    transistor_fall = falling_trip(read(folder / "transistors.txt", RAMP_NAMES), ramp_start)
    model_fall = falling_trip(model_record, ramp_start)
    trip = trip_measure(TripRecord(**model_record))
    release = model_release(read(folder / "model_release.txt", RELEASE_NAMES))
    return {
        "trip_error_mv": 1e3 * (model_fall - transistor_fall),
        "fall_v": model_fall,
        "rise_v": trip.rise_v,
        "hyst_mv": 1e3 * (trip.rise_v - model_fall),
        "release_us": release / US,
        "transistor_fall_v": transistor_fall,
        "block_release_us": timing["release"] / US,
        "offset_fall_mv": 1e3 * core["offset_fall"],
    }


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        figures = run(Path(folder), header, netlist, vdd, vref, corner)
    except (ModelError, RecordError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
