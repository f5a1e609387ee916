"""Tester procedure with the test-mode logic co-simulated"""

import os
import re
import subprocess
import sys
from pathlib import Path

from .trim import CODES, FINES, MID, ROOT, SLOW, TARGET, _circuit, best, fine_scale, nominal, setup

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KEY = 0xA5C3
PERIOD = 100e-9
EDGE = 2e-9
TESTER = 1.2
# The force sweep reads this much above a rail sweep at the same code (tester_match at tt in the sign-off run of
# commit 31e16cb), and the procedure subtracts it before it chooses a code
FORCE_OFFSET = 1.06e-3

# Bursts of key and code bits, each after the step that it follows
FIRST_KEY, SECOND_KEY, THIRD_KEY, EXIT_KEY = 100e-6, 620e-6, 740e-6, 850e-6
# Force sweeps: the untrimmed window at coarse 4 and fine 00, then narrow windows around the chosen codes' predictions
WIDE = (120e-6, 1.15, 600e-6, 1.03)
COARSE_WINDOW, FINE_WINDOW, RAIL_WINDOW = 0.010, 0.008, 0.010
SECOND_SWEEP, THIRD_SWEEP, RAIL_SWEEP = 640e-6, 760e-6, 1010e-6
END = RAIL_SWEEP + 2 * RAIL_WINDOW / SLOW + 10e-6
# nRST edges are counted from the exit key to the start of the rail sweep
EDGES_FROM, EDGES_TO = EXIT_KEY, RAIL_SWEEP


def code_word(coarse, fine):
    """The five code bits after the key, LSB first: the three coarse bits, then TRIM3 and TRIM4."""
    return coarse | fine << 3


def bursts():
    """Start, word and length of each burst: the key with coarse 4 and fine 00, the key with two codes the
    procedure chooses, and the exit."""
    entry = KEY | code_word(MID, 0) << 16
    return [(FIRST_KEY, entry, 21), (SECOND_KEY, entry, 21), (THIRD_KEY, entry, 21), (EXIT_KEY, 0xFFFF ^ KEY, 16)]


def clock_and_data():
    """TCK and TDI points at 10 MHz, TDI changing on TCK's falling edge. Every bit has its own two TDI points, so
    that a code bit can be altered during the run without moving a breakpoint. Returns both point lists and, for the
    code bits of the second and third bursts, the indices of the TDI levels that each bit sets."""
    tck, tdi, code_levels = [(0, 0)], [(0, 0)], {}
    for burst, (start, word, length) in enumerate(bursts()):
        level = 0
        for bit in range(length):
            at = start + bit * PERIOD
            value = TESTER * (word >> bit & 1)
            tdi += [(at, level), (at + EDGE, value)]
            if burst in (1, 2) and bit >= 16:
                code_levels.setdefault(burst, []).append([2 * (len(tdi) - 1) + 1])
                if bit > 16:
                    code_levels[burst][-2].append(2 * (len(tdi) - 2) + 1)
            level = value
            tck += [(at + PERIOD / 2, 0), (at + PERIOD / 2 + EDGE, TESTER), (at + PERIOD, TESTER),
                    (at + PERIOD + EDGE, 0)]
        tdi += [(start + length * PERIOD, level), (start + length * PERIOD + EDGE, 0)]
        if burst in (1, 2):
            code_levels[burst][-1].append(2 * (len(tdi) - 2) + 1)
    return tck, tdi, code_levels


def force_points():
    """FORCE with the tester's supply, the wide sweep, and the two narrow sweeps whose levels the run sets."""
    start, high, stop, low = WIDE
    points = [(0, 0), (10e-6, TESTER), (start - 10e-6, TESTER), (start, high), (stop, low), (stop + 10e-6, TESTER)]
    windows = {}
    for name, sweep, half in (("coarse", SECOND_SWEEP, COARSE_WINDOW), ("fine", THIRD_SWEEP, FINE_WINDOW)):
        windows[name] = 2 * len(points) + 3
        points += [(sweep - 10e-6, TESTER), (sweep, TESTER), (sweep + 2 * half / SLOW, TESTER),
                   (sweep + 2 * half / SLOW + 10e-6, TESTER)]
    return points, windows


def rail_points(vdd):
    """The rail at the tester's supply until after the exit, then at the corner's, then the narrow rail sweep."""
    points = [(0, 0), (10e-6, TESTER), (950e-6, TESTER), (960e-6, vdd), (RAIL_SWEEP - 10e-6, vdd),
              (RAIL_SWEEP, vdd), (RAIL_SWEEP + 2 * RAIL_WINDOW / SLOW, vdd)]
    return points, 2 * 5 + 1


def _pwl(points):
    return " ".join(f"{time:.7e} {level:.6f}" for time, level in points)


def edge_lines(name="nrst"):
    """Control lines that count the edges of v(name) across half the rail between the exit key and the rail sweep."""
    return ["let samples = length(time)",
            f"let {name}_high = v({name}) gt v(half)",
            f"let inside = (time ge {EDGES_FROM * 1e6:g}u) and (time le {EDGES_TO * 1e6:g}u)",
            f"let changes = abs({name}_high[1, samples - 1] - {name}_high[0, samples - 2]) * inside[1, samples - 1]",
            "let exit_edges = floor(mean(changes) * (samples - 1) + 0.5)"]


def _read_code(name, at):
    """Control lines that read the five trim levels at a time into a vector holding the 5-bit code."""
    lines = []
    for bit in range(5):
        lines.append(f"meas tran {name}_{bit} find v(trim{bit}) at={at * 1e6:g}u")
    lines.append(f"let {name} = " + " + ".join(f"({name}_{bit} gt 0.6) * {2 ** bit}" for bit in range(5)))
    return lines


def _set_bits(burst, levels, code, fine):
    """Control lines that set the code bits of a burst from control-language values of the coarse code and fine."""
    lines = []
    for bit, indices in enumerate(levels[burst]):
        word = f"({code} + 8 * {fine})"
        lines.append(f"let level = {TESTER} * (floor({word} / {2 ** bit}) - 2 * floor({word} / {2 ** (bit + 1)}))")
        lines += [f"let tdi_points[{index}] = level" for index in indices]
    return lines + ["alter @vtdi[pwl] = tdi_points"]


def _sweep_trip(name, start):
    """Control lines that find the FORCE level at which TOUT falls after a time."""
    return [f"meas tran {name}_decision when v(tout)=v(half) fall=1 td={start * 1e6:g}u",
            f"meas tran {name}_force find v(force) at=${name}_decision".replace("$", "$&"),
            f"let {name} = {name}_force - {FORCE_OFFSET}"]


def _narrow_sweep(name, prediction, index, half, stop_at, sweep):
    """Control lines that centre a narrow FORCE sweep on a predicted trip, run up to the next step and read it."""
    return [f"let centre = {prediction} + {FORCE_OFFSET}",
            f"let force_points[{index}] = centre + {half}",
            f"let force_points[{index + 2}] = centre - {half}",
            "alter @vforce[pwl] = force_points",
            "delete all", f"stop when time > {stop_at - 8e-6:.7e}", "resume",
            *_sweep_trip(name, sweep - 10e-6),
            f"let offset = 1e6 * ({name} - {TARGET})", f'echo "{name}_offset_uv = $&offset"']


def deck(header, netlist, vdd, string, cells):
    tck, tdi, levels = clock_and_data()
    force, windows = force_points()
    rail, rail_index = rail_points(vdd)
    ratios = {code: nominal(code, string) / nominal(MID, string) for code in CODES}
    lines = [
        "Fujrel tester procedure",
        f".include {header}",
        f".include {netlist}",
        f".include {cells}",
        _circuit("fujrel_core.spice"),
        _circuit("fujrel_top.spice"),
        f".include {ROOT / 'benches' / 'monitor_logic.spice'}",
        f".param logic_high={TESTER}",

        # logic powers up with its test flag clear
        ".model fujrel_logic d_cosim(simulation=\"ivlng\" delay=1n",
        f"+ sim_args=[\"{ROOT / 'build' / 'cosim' / 'fujrel_test_cosim.vvp'}\" \"+test_flag=0\"]",
        "+ lib_args=[\"libvvp\" \"/usr/local/lib/ngspice/ivlng\" \"vvp.log\"])",

        f"Vforce force_source 0 PWL({_pwl(force)})",
        f"Vrail rail 0 PWL({_pwl(rail)})",
        f"Vtck tck_source 0 PWL({_pwl(tck)})",
        f"Vtdi tdi_source 0 PWL({_pwl(tdi)})",
        "Bhalf half 0 V = v(vdd) / 2",
        ".control",
        "save v(vdd) v(force) v(tout) v(half) v(nrst) v(xdut.bad) v(test_en) "
        + " ".join(f"v(trim{bit})" for bit in range(5)),

        # run to the end of the first sweep
        f"stop when time > {SECOND_KEY - 8e-6:.7e}", f"tran 20n {END:.7e} 0 100n",
        f"compose tdi_points values {_pwl(tdi)}",
        f"compose force_points values {_pwl(force)}",
        f"compose rail_points values {_pwl(rail)}",
        *_sweep_trip("first", WIDE[0]),
        f"let offset = 1e6 * (first - {TARGET})", 'echo "first_offset_uv = $&offset"',
    ]

    # choose the coarse code just above the target by the ratios
    lines.append("let coarse = 0")
    for code in CODES:
        lines += [f"if first * {ratios[code]:.8f} ge {TARGET}", f"let coarse = {code}", "end"]
    lines += ["set coarse = $&coarse", 'echo "second_coarse = $coarse"',
              *_set_bits(1, levels, "$coarse", 0)]
    lines += ["let ratio = 1"] + [item for code in CODES for item in
                                  (f"if $coarse = {code}", f"let ratio = {ratios[code]:.8f}", "end")]
    lines += _narrow_sweep("second", "first * ratio", windows["coarse"], COARSE_WINDOW, THIRD_KEY, SECOND_SWEEP)

    # choose the fine setting nearest the target by the ratios
    lines += ["let fine = 0", f"let miss = abs(second - {TARGET})"]
    for fine in (fine for fine in FINES if fine):
        lines += [f"if abs(second * {fine_scale(fine, string):.8f} - {TARGET}) lt miss",
                  f"let fine = {fine}", f"let miss = abs(second * {fine_scale(fine, string):.8f} - {TARGET})", "end"]
    lines += ["set fine = $&fine", 'echo "third_fine = $fine"', *_set_bits(2, levels, "$coarse", "$fine")]
    lines += ["let scale = 1"] + [item for fine in FINES for item in
                                  (f"if $fine = {fine}", f"let scale = {fine_scale(fine, string):.8f}", "end")]
    lines += _narrow_sweep("third", "second * scale", windows["fine"], FINE_WINDOW, EXIT_KEY, THIRD_SWEEP)

    # keep the measured code nearest the target, and blow its fuses before the exit
    lines += [f"set best_code = {MID}", "set best_fine = 0", "let chosen = first",
              f"if abs(second - {TARGET}) lt abs(chosen - {TARGET})", "set best_code = $coarse", "set best_fine = 0",
              "let chosen = second", "end",
              f"if abs(third - {TARGET}) lt abs(chosen - {TARGET})", "set best_code = $coarse",
              "set best_fine = $fine", "let chosen = third", "end",
              'echo "chosen = $best_code $best_fine"',
              f"let fuses = $best_code + 8 * $best_fine - 4 * floor($best_code / 4) + 4 * (1 - floor($best_code / 4))"]
    for bit in range(5):
        lines += [f"let level = {TESTER} * (floor(fuses / {2 ** bit}) - 2 * floor(fuses / {2 ** (bit + 1)}))",
                  f"alter vfuse{bit} dc = $&level"]
    lines += [f"let rail_points[{rail_index}] = chosen + {RAIL_WINDOW}",
              f"let rail_points[{rail_index + 2}] = chosen - {RAIL_WINDOW}",
              "alter @vrail[pwl] = rail_points", "delete all", "resume"]

    # read nRST from a 0.4 V rail up to the earliest allowed release
    lines += ["meas tran ramp_low when v(vdd)=0.4 rise=1",
              "meas tran ramp_trip when v(vdd)=1.07 rise=1",
              "let share = v(nrst) / (v(vdd) + 1e-6)",
              "let until = ramp_trip + 20u",
              "meas tran nrst_peak max share from=$&ramp_low to=$&until",
              "let powerup_nrst_pct = 100 * nrst_peak",
              'echo "powerup_nrst_pct = $&powerup_nrst_pct"']

    # check each step of the procedure
    lines += [f"meas tran nrst_key find v(nrst) at={FIRST_KEY * 1e6 - 1:g}u",
              "meas tran test_on find v(test_en) at=300u",
              *_read_code("first_code", 300e-6), *_read_code("second_code", 700e-6),
              *_read_code("third_code", 830e-6), *_read_code("fused_code", 940e-6),
              f"meas tran tout_second find v(tout) at={SECOND_KEY * 1e6 - 1:g}u",
              f"meas tran tout_third find v(tout) at={THIRD_KEY * 1e6 - 1:g}u",
              f"meas tran tout_exit find v(tout) at={EXIT_KEY * 1e6 - 1:g}u",
              "meas tran test_after find v(test_en) at=870u",
              "let steps_failed = (nrst_key lt 0.6) + (test_on lt 0.6)"
              f" + (first_code ne {code_word(MID, 0)}) + (second_code ne $coarse)"
              " + (third_code ne $coarse + 8 * $fine) + (fused_code ne $best_code + 8 * $best_fine)"
              " + (tout_second lt 0.6) + (tout_third lt 0.6) + (tout_exit lt 0.6) + (test_after gt 0.6)",
              'echo "steps_failed = $&steps_failed"']

    # count nRST edges from the exit key to the start of the rail sweep
    lines += [*edge_lines(), 'echo "exit_edges = $&exit_edges"']

    # compare the chosen code's force reading with the rail sweep at its fuses
    lines += [f"meas tran rail_decision when v(xdut.bad)=v(half) rise=1 td={RAIL_SWEEP * 1e6 - 10:g}u",
              "meas tran rail_trip find v(vdd) at=$&rail_decision",
              f"let error_mv = 1e3 * (chosen + {FORCE_OFFSET} - rail_trip)",
              f"let final_error_mv = 1e3 * (rail_trip - {TARGET})",
              'echo "rail_trip = $&rail_trip"', 'echo "error_mv = $&error_mv"',
              'echo "final_error_mv = $&final_error_mv"']
    return "\n".join(lines + [".endc", ".end", ""])


FIGURES = ("first_offset_uv", "second_coarse", "second_offset_uv", "third_fine", "third_offset_uv", "rail_trip", "powerup_nrst_pct",
           "steps_failed", "exit_edges", "error_mv", "final_error_mv")


def read_log(log, string):
    """Figures of the procedure from ngspice's log, with its choices checked against the ratios."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log) if name in FIGURES}
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"the log holds no {', '.join(missing)}")
    for name in ("first", "second", "third"):
        found[f"{name}_trip"] = TARGET + 1e-6 * found[f"{name}_offset_uv"]
    first = found["first_trip"]
    over = [code for code in CODES if first * nominal(code, string) / nominal(MID, string) >= TARGET]
    coarse = max(over, default=0)
    if found["second_coarse"] != coarse:
        raise ValueError(f"the procedure chose coarse {found['second_coarse']:g}, the ratios give {coarse}")
    second = found["second_trip"]
    fine = best({setting: second * fine_scale(setting, string) for setting in FINES})[0]
    if found["third_fine"] != fine:
        raise ValueError(f"the procedure chose fine {found['third_fine']:g}, the ratios give {fine}")
    chosen = re.findall(r"(?m)^chosen = (\d) (\d)$", log)
    measured = {(MID, 0): first, (coarse, 0): second, (coarse, fine): found["third_trip"]}
    nearest = min(measured, key=lambda code: (abs(measured[code] - TARGET), list(measured).index(code)))
    if chosen != [tuple(str(part) for part in nearest)]:
        raise ValueError(f"the procedure kept {chosen}, its measurements give {nearest}")
    return found, nearest


def main():
    found = setup("tester")
    if found is None:
        return 2
    header, netlist, folder, vdd, string = found
    cells = Path(os.environ.get("PDK_ROOT", "")) / STANDARD_CELLS
    if not cells.is_file():
        print(f"tester: {cells}: no such netlist of the kit's standard cells", file=sys.stderr)
        return 2
    path = Path(folder) / "tester.sp"
    path.write_text(deck(header, netlist, vdd, string, cells))
    print(f"tester: running the procedure with the logic co-simulated, in {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "tester.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error| failed!?$", log):
        print("tester: ngspice failed, see tester.log", file=sys.stderr)
        return 1
    try:
        found, chosen = read_log(log, string)
    except ValueError as error:
        print(f"tester: {error}, see tester.log", file=sys.stderr)
        return 1
    print(f"tester: force sweeps read {found['first_trip']:.5f} V at coarse {MID} fine 00, "
          f"{found['second_trip']:.5f} V at coarse {found['second_coarse']:g} and {found['third_trip']:.5f} V "
          f"with fine {int(found['third_fine']):02b}, less the force offset")
    print(f"tester: kept coarse {chosen[0]} fine {chosen[1]:02b}, rail sweep {found['rail_trip']:.5f} V")
    print(f"code = {4 * chosen[0] + chosen[1]}")
    for name in ("error_mv", "final_error_mv", "exit_edges", "steps_failed", "powerup_nrst_pct"):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
