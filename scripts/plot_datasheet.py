"""Datasheet plots"""

import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
STYLE = {"tt": "C0", "slow_cold": "C2", "fast_hot": "C3"}


def corner_of(folder_name):
    """The corner of a run's folder, which is named after the corner and its settings."""
    return next((name for name in CORNERS if folder_name == name or folder_name.startswith(name + "_")), None)


def runs(folder, bench):
    """Corner, settings and printed figures of each run of one bench in a signoff sim folder."""
    found = []
    for run in sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir()):
        # Take the corner from the run's folder, since the deck names only its process
        corner = corner_of(run.name)
        if corner is None:
            raise SystemExit(f"plot_datasheet: {run} is no run of a known corner")
        # A deck bench writes run.sp; a command bench gets header.spice and prints its figures to command.log
        deck = run / "run.sp" if (run / "run.sp").is_file() else run / "header.spice"
        if not deck.is_file():
            raise SystemExit(f"plot_datasheet: {run} holds neither run.sp nor header.spice")
        settings = {}
        for line in deck.read_text().splitlines():
            if line.startswith(".include cells.spice"):
                break
            words = line.split()
            if words[:1] == [".temp"]:
                settings["temp"] = float(words[1])
            elif words[:1] == [".param"] and "=" in words[1]:
                name, value = words[1].split("=", 1)
                settings[name] = float(value)
        figures = defaultdict(list)
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if path.is_file():
                for line in path.read_text().splitlines():
                    printed = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                    if printed:
                        figures[printed.group(1)].append(float(printed.group(2)))
        found.append((corner, settings, figures))
    if not found:
        raise SystemExit(f"plot_datasheet: no run of {bench} in {folder}, run make datasheet-runs first")
    return found


def sweep(found, figure_name, corner, name):
    """One figure over vdd or temp at one corner, first printed value of each run that sets nothing else."""
    plain = {"vdd", "vref", "temp"}
    points = sorted((settings[name], figures[figure_name][0]) for where, settings, figures in found
                    if where == corner and figures.get(figure_name) and set(settings) <= plain)
    if len(points) < 2:
        raise SystemExit(f"plot_datasheet: fewer than two {figure_name} figures over {name} at {corner}")
    return np.array(points).T


def columns(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or not len(data):
        raise SystemExit(f"plot_datasheet: {path} holds no data")
    return data


def figure(title, xlabel, ylabel):
    fig, axis = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, output, name):
    fig.tight_layout()
    path = Path(output) / name
    fig.savefig(path)
    plt.close(fig)
    print(f"plot_datasheet: wrote {path}")


def trip_codes(folder, output):
    codes = {}
    for corner, settings, figures in runs(folder / "trip_codes", "trip"):
        coarse = 4 * round(settings["trim2"]) + 2 * round(settings["trim1"]) + round(settings["trim0"])
        fine = 2 * round(settings.get("trim4", 0)) + round(settings.get("trim3", 0))
        codes[4 * coarse + fine] = (figures["fall_v"][0], figures["rise_v"][0])
    if sorted(codes) != list(range(32)):
        raise SystemExit("plot_datasheet: the trim run lacks a code")
    code = np.arange(32)
    falling, rising = np.array([codes[index] for index in code]).T
    fig, axis = figure("Trip points against trim code, tt", "coarse code, with its four fine settings", "rail (V)")
    axis.plot(code / 4, rising, ".-", color="C3", label="rising")
    axis.plot(code / 4, falling, ".-", color="C0", label="falling")
    axis.axhline(1.08, color="k", lw=0.6, ls="--")
    axis.set_xticks(range(8))
    axis.legend()
    save(fig, output, "trip_codes.png")


def trim_temperature(folder, output):
    """Trimmed error at -20, 27 and 85 C of each sample of make trim-corners, with the code found at 27 C."""
    names = ("fine_error_cold_mv", "fine_error_mv", "fine_error_hot_mv")
    fig, axis = figure("Trimmed falling trip point less 1.080 V", "temperature (C)", "error (mV)")
    drawn = set()
    for log in sorted(Path(folder).glob("*/spec/trim/*/command.log")):
        corner = corner_of(log.parent.name)
        printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        if corner is None or any(name not in printed for name in names):
            raise SystemExit(f"plot_datasheet: {log} is no complete trim run")
        axis.plot([-20, 27, 85], [float(printed[name]) for name in names], "o-", color=STYLE[corner], ms=3, lw=0.8,
                  label=None if corner in drawn else corner)
        drawn.add(corner)
    if not drawn:
        raise SystemExit(f"plot_datasheet: no trim run in {folder}, run make trim-corners first")
    for limit in (-3.8, 3.8):
        axis.axhline(limit, color="k", lw=0.6, ls="--")
    axis.legend()
    save(fig, output, "trim_temperature.png")


def corner_lines(axis, found, figure_name, setting, scale=1.0, offset=0.0):
    """One line a corner that the runs hold, of a figure over vdd or temp."""
    for corner in [corner for corner in CORNERS if any(where == corner for where, settings, figures in found)]:
        values, figures = sweep(found, figure_name, corner, setting)
        axis.plot(values, scale * (figures - offset), "o-", color=STYLE[corner], label=corner)
    axis.legend()


def trip_temperature(folder, output):
    fig, axis = figure("Falling trip point at the trimmed code 4 against temperature", "temperature (C)",
                       "falling trip (mV from 1.080 V)")
    corner_lines(axis, runs(folder / "trip_temperature", "trip"), "fall_v", "temp", scale=1e3, offset=1.08)
    save(fig, output, "trip_temperature.png")


def release_rail(folder, output):
    fig, axis = figure("Release delay against rail, 10 us ramp", "rail (V)", "release after rising trip (us)")
    corner_lines(axis, runs(folder / "release_rail", "cycle"), "release_us", "vdd")
    axis.axhspan(20, 80, color="0.9", zorder=0)
    axis.set_ylim(0, 90)
    save(fig, output, "release_rail.png")


def supply_rail(folder, output):
    fig, axis = figure("Supply current after release against rail", "rail (V)", "supply current (uA)")
    corner_lines(axis, runs(folder / "supply_rail", "supply"), "idle_ua", "vdd")
    axis.set_ylim(0, 4.2)
    axis.axhline(4, color="k", lw=0.6, ls="--")
    save(fig, output, "supply_rail.png")


def noise_spectrum(folder, output):
    fig, axis = figure("Noise density referred to the rail", "frequency (Hz)", "density (V/rtHz)")
    for corner in CORNERS:
        run = folder / "noise" / "spec" / "noise" / corner
        data = columns(run / "noise_spectrum.txt")
        gain = re.search(r"^dc_gain_db\s+=\s+(\S+)", (run / "run.log").read_text(), re.MULTILINE)
        if not gain:
            raise SystemExit(f"plot_datasheet: {run} prints no dc_gain_db")
        axis.loglog(data[:, 0], data[:, 1] / 10 ** (float(gain.group(1)) / 20), color=STYLE[corner],
                    label=f"{corner}, output over DC gain")
        axis.loglog(data[:, 2], data[:, 3], color=STYLE[corner], ls=":", label=f"{corner}, ngspice inoise")
    axis.legend(fontsize=8)
    save(fig, output, "noise_spectrum.png")


def loop_response(folder, output):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(5.2, 4.4), dpi=100, sharex=True)
    gain.set_title("Loop gain of the dc-control loop at the trip point", fontsize=10)
    for corner in CORNERS:
        data = columns(folder / "loop" / "spec" / "loop" / corner / "loop_gain.txt")
        gain.semilogx(data[:, 0], data[:, 1], color=STYLE[corner], label=corner)
        phase.semilogx(data[:, 2], np.unwrap(np.radians(data[:, 3])) * 180 / np.pi, color=STYLE[corner])
    gain.axhline(0, color="k", lw=0.6)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
    gain.legend(fontsize=8)
    save(fig, output, "loop_gain.png")


def immunity(record, output):
    model, transistors = [], []
    with Path(record).open() as handle:
        for line in handle:
            words = line.split()
            if not words or line.startswith("#"):
                continue
            if words[0] in ("model", "transistors"):
                (model if words[0] == "model" else transistors).append((float(words[1]), float(words[2])))
    if not model:
        raise SystemExit(f"plot_datasheet: {record} holds no model point")
    fig, axis = figure("Transient immunity, tt", "dip length (us)", "dip depth below the falling trip (mV)")
    length, depth = np.array(sorted(model)).T
    axis.loglog(length, depth, "-", color="C0", label="model")
    if transistors:
        length, depth = np.array(sorted(transistors)).T
        axis.loglog(length, depth, "o", color="C3", label="transistors")
    axis.legend()
    save(fig, output, "immunity.png")


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: plot_datasheet.py RUNS_FOLDER TRIM_FOLDER IMMUNITY_RECORD OUTPUT_FOLDER")
    folder, trim_folder, record, output = Path(arguments[0]), arguments[1], arguments[2], arguments[3]
    Path(output).mkdir(parents=True, exist_ok=True)
    trip_codes(folder, output)
    trim_temperature(trim_folder, output)
    trip_temperature(folder, output)
    release_rail(folder, output)
    supply_rail(folder, output)
    noise_spectrum(folder, output)
    loop_response(folder, output)
    immunity(record, output)


if __name__ == "__main__":
    main(sys.argv[1:])
