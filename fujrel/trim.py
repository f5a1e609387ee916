"""Trim search over the eight codes of one mismatch sample"""

import os
import re
import subprocess
import sys
from pathlib import Path

TARGET = 1.080
CODES = range(8)
ROOT = Path(__file__).resolve().parent.parent
SLOW = 0.25e3
VREF = 0.6
# String of the divider: units in all, and units below the tap of code 0
UNITS, BELOW = 252, 136
# Each code's ramp spans the untrimmed window around its nominal trip point
SPAN = 0.04


def best(trips, target=TARGET):
    """The code whose falling trip lies nearest the target, and its error in mV. A tie goes to the lower code."""
    if not trips:
        raise ValueError("no trip point was measured")
    code = min(sorted(trips), key=lambda code: abs(trips[code] - target))
    return code, 1e3 * (trips[code] - target)


def _bits(code):
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(3)}


def _circuit(name):
    """A level above the leaves, without its own includes, since the netlist already holds the leaves."""
    text = (ROOT / "circuits" / name).read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def nominal(code):
    """Falling trip point of a code from the divider's ratio alone."""
    return VREF * UNITS / (BELOW + code)


def deck(header, netlist, vdd):
    ramp = 2 * SPAN / SLOW
    lines = [
        "Fujrel trim search",
        f".include {header}",
        f".include {netlist}",
        _circuit("fujrel_core.spice"),
        _circuit("fujrel_top.spice"),
        f".include {ROOT / 'benches' / 'monitor.spice'}",
        ".param " + " ".join(f"{name}={value}" for name, value in _bits(4).items()),
        f".param start={nominal(4) + SPAN:.4f} stop={nominal(4) - SPAN:.4f}",
        "Vtest test_level 0 0",
        "Vforce force_source 0 0",
        f"Vrail rail 0 PWL(0 0 10u {vdd} 40u {vdd} 50u {{start}} {50e-6 + ramp:.6e} {{stop}})",
        "Bhalf half 0 V = v(vdd) / 2",
        ".control",
        "save v(vdd) v(half) v(xdut.bad)",
    ]
    for code in CODES:
        lines += [f"alterparam {name} = {value}" for name, value in _bits(code).items()]
        lines += [f"alterparam start = {nominal(code) + SPAN:.4f}", f"alterparam stop = {nominal(code) - SPAN:.4f}"]
        lines += ["reset", f"tran 20n {60e-6 + ramp:.6e} 0 100n",
                  "meas tran decision when v(xdut.bad)=v(half) rise=1 td=40u",
                  "meas tran trip find v(vdd) at=$&decision",
                  f'echo "code {code} trip $&trip"', "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    path = Path(folder) / "trim.sp"
    path.write_text(deck(header, netlist, vdd))
    print(f"trim: searching {len(CODES)} codes in {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "trim.log").write_text(log)
    trips = {int(code): float(volts) for code, volts in re.findall(r"(?m)^code (\d) trip (\S+)$", log)}
    if result.returncode != 0 or re.search(r"(?m)^Error|failed", log) or sorted(trips) != list(CODES):
        print(f"trim: ngspice failed or measured {len(trips)} of {len(CODES)} codes, see trim.log", file=sys.stderr)
        return 1
    for code, volts in sorted(trips.items()):
        print(f"trim: code {code} falls at {volts:.5f} V")
    code, error = best(trips)
    print(f"code = {code}")
    print(f"error_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
