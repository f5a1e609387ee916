"""Trim search over the eight codes of one mismatch sample"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

TARGET = 1.080
CODES = range(8)
MID = 4
ROOT = Path(__file__).resolve().parent.parent
DIVIDER = ROOT / "circuits" / "fujrel_divider.spice"
SLOW = 0.25e3
VREF = 0.6
RAIL_TOP = 1.32
# Each code's ramp spans the untrimmed window, scaled from mid code to the code's own trip point
SPAN = 0.045
# A code is simulated only where mid code's trip, scaled by the ratios, puts it within one step of the target.
# The steps are 10.8 to 12.3 mV, so the nearest code always lies inside this band.
BAND = 0.0125


class NetlistError(ValueError):
    """A divider netlist whose string cannot be read."""


@dataclass(frozen=True)
class String:
    units: int
    taps: dict
    segment: int

    @property
    def below(self):
        return self.taps[0]


def _statements(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _subcircuit(text, name):
    body, inside = [], False
    for line in _statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(words)
    raise NetlistError(f"no complete subcircuit {name}")


def _position(chain, node, what):
    if node not in chain:
        raise NetlistError(f"{what} connects to {node}, which is not on the rhigh string")
    return chain[node]


def parse_string(text, name="fujrel_divider"):
    """Units of the rhigh string from VSS to TOP, the units below each code's tap and below the bypass switch."""
    resistors, transistors, sizes = [], {}, set()
    for words in _subcircuit(text, name):
        if not words[0].upper().startswith("X"):
            continue
        nodes = [word.upper() for word in words[1:] if "=" not in word]
        model = nodes.pop().lower() if nodes else ""
        parameters = tuple(sorted(word.lower() for word in words[1:] if "=" in word))
        if model == "rhigh":
            if len(nodes) != 3:
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes, an rhigh has three")
            resistors.append((nodes[0], nodes[1]))
            sizes.add(parameters)
        elif model.startswith("sg13_lv_"):
            if len(nodes) != 4:
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes, a transistor has four")
            transistors[words[0].upper()] = nodes
    if not resistors:
        raise NetlistError(f"{name} holds no rhigh unit")
    if len(sizes) != 1:
        raise NetlistError(f"the rhigh units of {name} differ in size, so no ratio is a ratio of equal units")

    # Walk the string from VSS to TOP
    ends = {}
    for index, pair in enumerate(resistors):
        for node in pair:
            ends.setdefault(node, []).append(index)
    if len(ends.get("VSS", [])) != 1 or len(ends.get("TOP", [])) != 1:
        raise NetlistError("the string must run from VSS to TOP through one unit at each end")
    chain, node, used = {"VSS": 0}, "VSS", set()
    while node != "TOP":
        following = [index for index in ends[node] if index not in used]
        if len(following) != 1:
            raise NetlistError(f"the string branches or stops at {node}")
        used.add(following[0])
        first, second = resistors[following[0]]
        node = second if first == node else first
        if node in chain:
            raise NetlistError(f"the string closes a loop at {node}")
        chain[node] = len(chain)
    if len(used) != len(resistors):
        raise NetlistError(f"{len(resistors) - len(used)} rhigh units lie outside the string")

    # Find each code's tap from its transmission gate
    taps = {}
    for instance, (drain, gate, source, bulk) in transistors.items():
        match = re.fullmatch(r"XMG(\d)[NP]", instance)
        if not match or "TAP" not in (drain, source):
            continue
        code = int(match.group(1))
        units = _position(chain, source if drain == "TAP" else drain, instance)
        if taps.setdefault(code, units) != units:
            raise NetlistError(f"the two devices of code {code}'s gate reach different taps")
    if sorted(taps) != list(CODES):
        raise NetlistError(f"taps found for codes {sorted(taps)}, expected 0 to 7")

    # Find the hysteresis segment below the bypass switch
    bypass = [(instance, source if drain == "VSS" else drain) for instance, (drain, gate, source, bulk) in transistors.items()
              if gate == "BAD" and "VSS" in (drain, source)]
    if len(bypass) != 1:
        raise NetlistError(f"expected one bypass switch from the string to VSS with BAD at its gate, found {len(bypass)}")
    segment = _position(chain, bypass[0][1], bypass[0][0])
    if not 0 < segment < min(taps.values()):
        raise NetlistError(f"the bypassed segment of {segment} units does not lie below every tap")
    return String(chain["TOP"], taps, segment)


def read_string(path=None):
    path = Path(path or DIVIDER)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return parse_string(path.read_text())


def best(trips, target=TARGET):
    """The code whose falling trip lies nearest the target, and its error in mV. A tie goes to the lower code."""
    if not trips:
        raise ValueError("no trip point was measured")
    code = min(sorted(trips), key=lambda code: abs(trips[code] - target))
    return code, 1e3 * (trips[code] - target)


def _bits(code, fine=0):
    """Trim levels of a coarse code (TRIM2..0) and a fine setting (TRIM4..3)."""
    levels = {f"trim{bit}": (code >> bit) & 1 for bit in range(3)}
    levels.update({f"trim{3 + bit}": (fine >> bit) & 1 for bit in range(2)})
    return levels


def _circuit(name):
    """A level above the leaves, without its own includes, since the netlist already holds the leaves."""
    text = (ROOT / "circuits" / name).read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def nominal(code, string):
    """Falling trip point of a code from the divider's ratio alone."""
    return VREF * string.units / string.taps[code]


def rising(code, string):
    """Rising trip point of a code from the ratio with the segment bypassed."""
    return VREF * (string.units - string.segment) / (string.taps[code] - string.segment)


def reach(untrimmed, string):
    """Code and error in mV that the ratios give a part whose falling trip at mid code is untrimmed."""
    return best({code: untrimmed * nominal(code, string) / nominal(MID, string) for code in CODES})


def window(code, string):
    """Start and stop of a code's falling ramp."""
    middle = nominal(code, string)
    return middle * (1 + SPAN / TARGET), middle * (1 - SPAN / TARGET)


def candidates(trip_mid, string, target=TARGET):
    """The codes other than mid code whose falling trip, scaled from mid code's by the ratios, lies within
    BAND of the target."""
    return [code for code in CODES if code != MID
            and abs(trip_mid * nominal(code, string) / nominal(MID, string) - target) < BAND]


def deck(header, netlist, vdd, string):
    top = max(vdd, RAIL_TOP)
    start, stop = window(MID, string)
    ramp = 2 * SPAN * nominal(0, string) / TARGET / SLOW
    lines = [
        "Fujrel trim search",
        f".include {header}",
        f".include {netlist}",
        _circuit("fujrel_core.spice"),
        _circuit("fujrel_top.spice"),
        f".include {ROOT / 'benches' / 'monitor.spice'}",
        ".param " + " ".join(f"{name}={value}" for name, value in _bits(MID).items()),
        f".param start={start:.4f} stop={stop:.4f}",
        "Vtest test_level 0 0",
        "Vforce force_source 0 0",

        # Bring the rail to the top of the regulated range before every falling ramp, because at code 0 a part with a
        # high trip point rises above 1.2 V and would still be BAD at the start of a ramp from the corner's supply
        f"Vrail rail 0 PWL(0 0 10u {vdd} 20u {top} 40u {top} 50u {{start}} {50e-6 + ramp:.6e} {{stop}})",
        "Bhalf half 0 V = v(vdd) / 2",
        ".control",
        "save v(vdd) v(half) v(xdut.bad)",
    ]
    # Measure mid code first, then only the codes that its trip scaled by the ratios puts near the target
    for code in (MID, *(code for code in CODES if code != MID)):
        start, stop = window(code, string)
        block = [f"alterparam {name} = {value}" for name, value in _bits(code).items()]
        block += [f"alterparam start = {start:.4f}", f"alterparam stop = {stop:.4f}"]
        block += ["reset", f"tran 20n {60e-6 + ramp:.6e} 0 100n",
                  "meas tran decision when v(xdut.bad)=v(half) rise=1 td=40u",
                  "meas tran trip find v(vdd) at=$&decision",
                  f'echo "code {code} trip $&trip"']
        if code == MID:
            lines += block + ['set trip_mid = "$&trip"', "destroy all"]
            continue
        scale = nominal(code, string) / nominal(MID, string)
        lines += [f"let predicted = $trip_mid * {scale:.8f}", f"if abs(predicted - {TARGET}) lt {BAND}",
                  *block, "destroy all", "else", f'echo "code {code} skipped"', "end"]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        string = read_string()
    except NetlistError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"trim: string of {string.units} units, code 0 taps {string.below}, segment {string.segment}", flush=True)
    path = Path(folder) / "trim.sp"
    path.write_text(deck(header, netlist, vdd, string))
    print(f"trim: measuring code {MID}, then the codes within {1e3 * BAND:.1f} mV of the target, in {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "trim.log").write_text(log)
    trips = {int(code): float(volts) for code, volts in re.findall(r"(?m)^code (\d) trip (\S+)$", log)}
    skipped = {int(code) for code in re.findall(r"(?m)^code (\d) skipped$", log)}
    expected = sorted([MID, *candidates(trips[MID], string)]) if MID in trips else None
    if result.returncode != 0 or re.search(r"(?m)^Error|failed", log) or sorted(trips) != expected \
            or sorted(set(trips) | skipped) != list(CODES) or set(trips) & skipped:
        print(f"trim: ngspice failed, or measured codes {sorted(trips)} where the ratios ask for {expected}, "
              "see trim.log", file=sys.stderr)
        return 1
    for code, volts in sorted(trips.items()):
        print(f"trim: code {code} falls at {volts:.5f} V")
    code, error = best(trips)
    print(f"code = {code}")
    print(f"error_mv = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
