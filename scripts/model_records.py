"""Long records on the Fujrel model"""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fujrel import model, trim  # noqa: E402
from fujrel.record import RecordError, crossings, read  # noqa: E402
from fujrel.trip import Record as TripRecord, measure as trip_measure  # noqa: E402

CONFIG = "signoff/fujrel.toml"
LIMITS = ROOT / "signoff" / "fujrel.limits.toml"
OUT = ROOT / "build" / "model" / "records"
OSDI = ROOT / "build" / "osdi" / "fujrel.osdi"
STIMULUS = ROOT / "benches" / "stimulus.spice"
OPTIONS = ".option method=gear maxord=2 reltol=1e-4 itl4=100 chgtol=1e-16 trtol=1 rshunt=1e12"
US = 1e-6

# Noise record
NOISE_SEEDS = 20
NOISE_SCALES = (1, 30, 100)
NOISE_STEP = 0.5 * US

# Temperature record
TEMPERATURES = (-20, 0, 27, 55, 85)
TEMP_TOP, TEMP_BOTTOM = 1.22, 1.00

# Immunity record
LENGTHS_US = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100)
DEPTH_LOW, DEPTH_HIGH, DEPTH_RATIO = 0.01e-3, 0.3, 1.02
DIP_START, DIP_EDGE, DIP_AFTER = 150 * US, 20e-9, 30 * US
CHECKED_US = (1, 2, 5)
CHECK_LOW, CHECK_HIGH, CHECK_STEPS, CHECK_JOBS = 0.5, 2.0, 3, 2

# Model runs at once, outside the signoff runs, which start two ngspice of their own
MODEL_JOBS = 2


class RecordFailure(RuntimeError):
    """A run of the record that gave no figure."""


# Set by --schematic, for a cell whose layout does not have its schematic's ports yet
SCHEMATIC = False


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def reference():
    return corners()["tt"]["params"]["vref"]


def signoff(bench, corner, name, at=None):
    """One bench at one corner through signoff sim, and the folder of its run."""
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out.relative_to(ROOT))]
    if SCHEMATIC:
        command.append("--schematic")
    if at:
        command += ["--at", at]
    print(f"records: {' '.join(command[1:])}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if result.returncode != 0 or len(folders) != 1:
        raise RecordFailure(f"{bench} at {corner} failed, see {OUT / name}.log")
    return out, folders[0]


def figures(log):
    """Every 'name = number' line of a bench's log."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def extract(corner, name, at=None):
    """The model's parameters and the bench's figures at one corner."""
    out, folder = signoff("model", corner, name, at)
    found = figures((folder / "command.log").read_text())
    card = folder / model.PARAMETERS
    if "trip_error_mv" not in found or not card.is_file():
        raise RecordFailure(f"the model bench at {corner} wrote no parameters, see {folder}")
    return card, found, out, folder


def bits(code, fine=0):
    return " ".join(f"{name}={level}" for name, level in trim._bits(code, fine).items())


def deck(card, vdd, code, rail, end, extra=(), save="v(vdd) v(ndut#bad) v(nrst)", step="100n", fine=0):
    lines = ["Fujrel model record", OPTIONS, f".param vdd={vdd} vref={reference()} {bits(code, fine)}",
             f".include {card}", f".include {STIMULUS}", f"NDUT {model.MODEL_NETS} {model.MODEL}",
             "Cnrst nrst 0 1p", "Ctout tout 0 1p", "Vtest test_level 0 0", "Vforce force_source 0 0", rail, *extra,
             ".control", f"pre_osdi {OSDI}", "set numdgt=12", "set wr_singlescale", "set wr_vecnames", f"save {save}",
             f"tran 20n {end:.6e} 0 {step}", "let bad = v(ndut#bad) * v(vdd)", "wrdata record.txt v(vdd) bad v(nrst)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, text, environment=None):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model.finish_run(folder, "run", model.start_run(folder, "run", text, environment))
    except model.ModelError as error:
        raise RecordFailure(f"{error} in {folder}") from None
    return read(folder / "record.txt", ("time", "rail", "bad", "nrst"))


def pwl(points):
    return "PWL(" + " ".join(f"{when:.9e} {volts:.6f}" for when, volts in points) + ")"


# Rail noise through the trip points

def noise():
    table = []
    for index, (corner, settings) in enumerate(corners().items()):
        _, folder = signoff("noise", corner, f"noise_{corner}")
        rail_uv = figures((folder / "run.log").read_text()).get("rail_uv")
        if rail_uv is None:
            raise RecordFailure(f"the noise bench at {corner} printed no rail_uv")
        card, found, _, _ = extract(corner, f"model_{corner}")
        vdd = settings["vdd"]
        print(f"records: {corner} rail noise {rail_uv:.2f} uV rms, model falls at {found['fall_v']:.5f} V", flush=True)

        # Up, released, then down through the falling trip and back up through the rising trip at 250 V/s
        start = 150 * US
        bottom = start + (vdd - model.RAMP_STOP) / model.SLOW
        top = bottom + (model.RAMP_TOP + 0.05 - model.RAMP_STOP) / model.SLOW
        end = top + 100 * US
        ramp = pwl([(0, 0), (10 * US, vdd), (start, vdd), (bottom, model.RAMP_STOP), (top, model.RAMP_TOP + 0.05),
                    (top + 10 * US, vdd), (end, vdd)])
        for scale in NOISE_SCALES:
            counts = []
            for seed in range(NOISE_SEEDS):
                draw = random.Random(100000 * index + 1000 * scale + seed)
                sigma = scale * rail_uv * 1e-6
                samples = [(step * NOISE_STEP, draw.gauss(0, sigma) if step * NOISE_STEP > 100 * US else 0.0)
                           for step in range(int(end / NOISE_STEP) + 1)]
                text = deck(card, vdd, model.MID, f"Vramp ramp 0 {ramp}", end,
                            [f"Vnoise rail ramp {pwl(samples)}"], step="500n")
                record = simulate(OUT / f"noise_runs/{corner}_x{scale}_{seed}", text)
                half = [volts / 2 for volts in record["rail"]]
                first = next(row for row, when in enumerate(record["time"]) if when >= start - 10 * US)
                edges = [len(list(crossings(record["time"][first:], record[name][first:], half[first:], rising)))
                         for name in ("bad", "nrst") for rising in (True, False)]
                counts.append((edges[0] + edges[1], edges[2] + edges[3]))
            bad = [count for count, _ in counts]
            nrst = [count for _, count in counts]
            extra = sum(1 for count in nrst if count != 2)
            print(f"records: {corner} x{scale}: BAD edges {min(bad)} to {max(bad)}, NRST edges {min(nrst)} to {max(nrst)}",
                  flush=True)
            table.append((corner, scale, scale * rail_uv, len(counts), min(bad), max(bad), min(nrst), max(nrst), extra))

    print("\n| Corner | Noise | Rail noise (uV rms) | Runs | BAD edges | NRST edges | Runs with other than 2 NRST edges |")
    print("|---|---|---|---|---|---|---|")
    for corner, scale, level, runs, bad_low, bad_high, nrst_low, nrst_high, extra in table:
        print(f"| {corner} | x{scale} | {level:.1f} | {runs} | {bad_low} to {bad_high} | {nrst_low} to {nrst_high} | {extra} |")


# Trip points of every code over temperature

def temperature():
    rows, errors = {}, {}
    vdd = corners()["tt"]["vdd"]
    codes = [(code, fine) for code in model.CODES for fine in model.FINES]
    for temp in TEMPERATURES:
        card, found, _, _ = extract("tt", f"model_temp_{temp}", at=f"temp={temp}")
        errors[temp] = (found["trip_error_mv"], found["transistor_fall_v"])
        print(f"records: {temp} C, transistors fall at {found['transistor_fall_v']:.5f} V, "
              f"model error {found['trip_error_mv']:.3f} mV", flush=True)
        start = 50 * US
        bottom = start + (TEMP_TOP - TEMP_BOTTOM) / model.SLOW
        end = bottom + (TEMP_TOP - TEMP_BOTTOM) / model.SLOW
        rail = "Vrail rail 0 " + pwl([(0, 0), (10 * US, vdd), (20 * US, 1.32), (40 * US, 1.32), (start, TEMP_TOP),
                                      (bottom, TEMP_BOTTOM), (end, TEMP_TOP)])

        def run(setting):
            code, fine = setting
            record = simulate(OUT / f"temp_runs/{temp}_{code}_{fine}", deck(card, vdd, code, rail, end, fine=fine))
            keep = [index for index, when in enumerate(record["time"]) if when >= start]
            return trip_measure(TripRecord(*([record[name][index] for index in keep] for name in ("time", "rail", "bad"))))

        # Run the codes two at a time, in order
        with ThreadPoolExecutor(max_workers=MODEL_JOBS) as pool:
            for (code, fine), trip in zip(codes, pool.map(run, codes)):
                rows[(temp, code, fine)] = trip
                print(f"records: {temp} C coarse {code} fine {fine}: falls at {trip.fall_v:.5f} V, "
                      f"rises at {trip.rise_v:.5f} V", flush=True)

    # Name every temperature at which the 32 codes do not fall in order
    unordered = [temp for temp in TEMPERATURES
                 if any(rows[(temp, *lower)].fall_v >= rows[(temp, *higher)].fall_v for higher, lower in zip(codes, codes[1:]))]
    print("records: the 32 codes fall in order at " + ("every temperature" if not unordered else
          "every temperature but " + ", ".join(f"{temp} C" for temp in unordered)))

    (code, fine), error = trim.best({setting: rows[(27, *setting)].fall_v for setting in codes})
    name = f"Code {codes.index((code, fine))} (coarse {code}, fine {fine})"
    print(f"records: the trim picks {name.lower()} at 27 C, {error:+.2f} mV from {trim.TARGET} V")
    steps = [1e3 * (rows[(27, *higher)].fall_v - rows[(27, *lower)].fall_v) for higher, lower in zip(codes, codes[1:])]
    print(f"records: steps between neighbouring codes at 27 C, {min(steps):.2f} to {max(steps):.2f} mV")

    print("\n| Code | Coarse | Fine | " + " | ".join(f"{temp} C fall (V)" for temp in TEMPERATURES) + " | Fall span (mV) | "
          + " | ".join(f"{temp} C hysteresis (mV)" for temp in TEMPERATURES) + " |")
    print("|---|---|---|" + "---|" * (2 * len(TEMPERATURES) + 1))
    for index, (coarse, setting) in enumerate(codes):
        falls = [rows[(temp, coarse, setting)].fall_v for temp in TEMPERATURES]
        mark = " (trimmed)" if (coarse, setting) == (code, fine) else ""
        print(f"| {index}{mark} | {coarse} | {setting} | " + " | ".join(f"{volts:.5f}" for volts in falls)
              + f" | {1e3 * (max(falls) - min(falls)):.2f} | "
              + " | ".join(f"{rows[(temp, coarse, setting)].hyst_mv:.2f}" for temp in TEMPERATURES) + " |")

    print(f"\n| Temperature (C) | Transistors' fall at coarse {model.MID}, fine 0 (V) | Model minus transistors (mV) | "
          f"{name} fall (V) | {name} rise (V) | {name} error from {trim.TARGET} V (mV) |")
    print("|---|---|---|---|---|---|")
    for temp in TEMPERATURES:
        trip = rows[(temp, code, fine)]
        print(f"| {temp} | {errors[temp][1]:.5f} | {errors[temp][0]:+.3f} | {trip.fall_v:.5f} | {trip.rise_v:.5f} | "
              f"{1e3 * (trip.fall_v - trim.TARGET):+.2f} |")


# Transient immunity: depth of a dip below the falling trip that asserts NRST, against its length

def dip(vdd, level, length):
    fall_end = DIP_START + DIP_EDGE
    rise_start = fall_end + length
    end = rise_start + DIP_EDGE + DIP_AFTER
    points = [(0, 0), (10 * US, vdd), (DIP_START, vdd), (fall_end, level), (rise_start, level),
              (rise_start + DIP_EDGE, vdd), (end, vdd)]
    return "Vrail rail 0 " + pwl(points), end


def asserted(record, vdd):
    lowest = min(nrst for when, nrst in zip(record["time"], record["nrst"]) if when >= DIP_START)
    released = [nrst for when, nrst in zip(record["time"], record["nrst"]) if DIP_START - 10 * US <= when < DIP_START]
    if not released or min(released) < vdd / 2:
        raise RecordFailure("NRST is not released before the dip")
    return lowest < vdd / 2


def threshold_depth(card, vdd, fall, length, name):
    """Least depth below the falling trip, within DEPTH_RATIO, whose dip asserts NRST, or None within DEPTH_HIGH."""
    def fails(depth, tag):
        rail, end = dip(vdd, fall - depth, length)
        step = f"{min(100e-9, max(length / 20, 5e-9)):.3g}"
        return asserted(simulate(OUT / f"immunity_runs/{name}_{tag}", deck(card, vdd, model.MID, rail, end, step=step)), vdd)

    if not fails(DEPTH_HIGH, "high"):
        return None
    if fails(DEPTH_LOW, "low"):
        return DEPTH_LOW
    low, high, count = DEPTH_LOW, DEPTH_HIGH, 0
    while high / low > DEPTH_RATIO:
        middle = (low * high) ** 0.5
        if fails(middle, f"search{count}"):
            high = middle
        else:
            low = middle
        count += 1
    return high


def transistor_check(folder, userinit, vdd, fall, length, depth, name):
    """Whether the transistors assert NRST under one dip."""
    rail, end = dip(vdd, fall - depth, length)
    lines = ["Fujrel transistors under a rail dip", f".include {folder / 'header.spice'}", f".include {folder / 'cells.spice'}",
             trim._circuit("fujrel_core.spice"), trim._circuit("fujrel_top.spice"),
             f".include {ROOT / 'benches' / 'monitor.spice'}",
             f".param {bits(model.MID)}",
             "Vtest test_level 0 0", "Vforce force_source 0 0", rail,
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(vdd) v(xdut.bad) v(nrst)",
             f"tran 20n {end:.6e} 0 {min(100e-9, max(length / 20, 5e-9)):.3g}",
             "wrdata record.txt v(vdd) v(xdut.bad) v(nrst)", ".endc", ".end", ""]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(userinit))
    return asserted(simulate(OUT / f"immunity_transistors/{name}", "\n".join(lines), environment), vdd)


def card_values(card):
    return {name: float(value) for name, value in re.findall(r"(?m)^\+ (\w+)=(\S+)$", card.read_text())}


def describe(depth):
    if depth is None:
        return f"more than {1e3 * DEPTH_HIGH:g}"
    if depth <= DEPTH_LOW:
        return f"{1e3 * DEPTH_LOW:g} or less"
    return f"{1e3 * depth:.3g}"


def immunity():
    vdd = corners()["tt"]["vdd"]
    card, found, out, folder = extract("tt", "model_immunity")

    # Depths count from the model's static falling trip, since a ramp of 250 V/s crosses it late by the comparator's lag
    values = card_values(card)
    fall = (reference() + values["offset_fall"]) / values[model.ratio_name("good", model.MID)]
    print(f"records: model's static falling trip {fall:.5f} V at tt, on the 250 V/s ramp {found['fall_v']:.5f} V, "
          f"transistors on that ramp {found['transistor_fall_v']:.5f} V", flush=True)
    depths = {}
    for length in LENGTHS_US:
        depths[length] = threshold_depth(card, vdd, fall, length * US, f"{length}us")
        shown = describe(depths[length]) + " mV"
        print(f"records: {length} us dip asserts NRST from {shown} below the falling trip", flush=True)

    # Transistors at three lengths, bracketing the model's depth and halving the bracket geometrically
    def search(length):
        def fails(depth, tag):
            result = transistor_check(folder, out / "spice", vdd, fall, length * US, depth, f"{length}us_{tag}")
            print(f"records: transistors, {length} us dip {1e3 * depth:.3g} mV deep: {'asserted' if result else 'held'}",
                  flush=True)
            return result

        low, high = CHECK_LOW * depths[length], CHECK_HIGH * depths[length]
        if fails(low, "low"):
            return None, low
        if not fails(high, "high"):
            return high, None
        for step in range(CHECK_STEPS):
            middle = (low * high) ** 0.5
            if fails(middle, f"search{step}"):
                high = middle
            else:
                low = middle
        return low, high

    checked = [length for length in CHECKED_US if depths[length] is not None and depths[length] > DEPTH_LOW]
    with ThreadPoolExecutor(max_workers=CHECK_JOBS) as pool:
        brackets = dict(zip(checked, pool.map(search, checked)))

    print("\n| Dip length (us) | Least depth that asserts NRST, model (mV) | Transistors held at (mV) | "
          "Transistors asserted at (mV) |")
    print("|---|---|---|---|")
    for length in LENGTHS_US:
        held, asserted_at = brackets.get(length, (None, None))
        cells = [f"{1e3 * value:.3g}" if value is not None else "" for value in (held, asserted_at)]
        print(f"| {length:g} | {describe(depths[length])} | " + " | ".join(cells) + " |")

    # Points for the datasheet's plot: length in us and depth in mV, the transistors' at the middle of their bracket
    print()
    for length in LENGTHS_US:
        if depths[length] is not None and depths[length] > DEPTH_LOW:
            print(f"model {length:g} {1e3 * depths[length]:.4g}")
    for length, (held, asserted_at) in brackets.items():
        if held is not None and asserted_at is not None:
            print(f"transistors {length:g} {1e3 * (held * asserted_at) ** 0.5:.4g}")


RECORDS = {"noise": noise, "temp": temperature, "immunity": immunity}


def main():
    parser = argparse.ArgumentParser(description="Long records on the Fujrel model")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics where a cell has a layout")
    arguments = parser.parse_args()
    global SCHEMATIC
    SCHEMATIC = arguments.schematic
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        RECORDS[arguments.record]()
    except (RecordFailure, RecordError, model.ModelError, OSError) as error:
        print(f"records: {arguments.record} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
