"""Trim search over the coarse codes, then the fine settings, of one mismatch sample"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

TARGET = 1.080
CODES = range(8)
FINES = range(4)
MID = 4
ROOT = Path(__file__).resolve().parent.parent
DIVIDER = ROOT / "circuits" / "fujrel_divider.spice"
SLOW = 0.25e3
VREF = 0.6
RAIL_TOP = 1.32
# Mid code's ramp spans the untrimmed window, scaled from mid code to the code's own trip point
SPAN = 0.045
# A coarse code is simulated only where mid code's trip, scaled by the ratios, puts it within one step of the target.
# The steps are 10.8 to 12.3 mV, so the nearest code always lies inside this band.
BAND = 0.0125
# A fine setting is simulated only where the coarse code's trip, scaled by the ratios, puts it within the largest
# step of the 32 codes (3.3 mV by the ratios) of the target, so the nearest setting always lies inside this band.
FINE_BAND = 0.0035
# Every ramp after mid code's is centred on a trip point that the ratios predict from a measured one within a few
# tenths of a millivolt, so it spans a narrow window. The checks over temperature allow for the trip's drift.
NARROW = 0.008
DRIFT = 0.012
TEMPERATURES = {"cold": -20, "hot": 85}


class NetlistError(ValueError):
    """A divider netlist whose string cannot be read."""


@dataclass(frozen=True)
class String:
    units: float
    taps: dict
    segment: float
    fine: dict = field(default_factory=dict)

    @property
    def below(self):
        return self.taps[0]

    def shorted(self, fine):
        """Units that a fine setting shorts at the top of the string: TRIM3 is bit 0, TRIM4 bit 1."""
        return sum(self.fine[3 + bit] for bit in range(2) if (fine >> bit) & 1)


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


def _subcircuits(text):
    """Each subcircuit of a netlist as its ports and its statements split into words."""
    found, name = {}, None
    for line in _statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends" and name is not None:
            found[name] = (*found[name], True)
            name = None
        elif name is not None:
            found[name][1].append(words)
    return {key: value[:2] for key, value in found.items() if len(value) == 3}


def _position(chain, node, what):
    if node not in chain:
        raise NetlistError(f"{what} connects to {node}, which is not on the rhigh string")
    return chain[node]


def _walk(resistors):
    """Units from VSS to each node of the string, where equal units in parallel count as a fraction of a unit."""
    ends = {}
    for index, pair in enumerate(resistors):
        for node in pair:
            ends.setdefault(node, []).append(index)
    if "VSS" not in ends or "TOP" not in ends:
        raise NetlistError("the string must run from VSS to TOP")
    chain, node, used = {"VSS": 0.0}, "VSS", set()
    while node != "TOP":
        following = [index for index in ends[node] if index not in used]
        nodes = {resistors[index][1] if resistors[index][0] == node else resistors[index][0] for index in following}
        if len(nodes) != 1:
            raise NetlistError(f"the string branches or stops at {node}")
        used.update(following)
        position = chain[node] + 1 / len(following)
        node = nodes.pop()
        if node in chain:
            raise NetlistError(f"the string closes a loop at {node}")
        chain[node] = position
    if len(used) != len(resistors):
        raise NetlistError(f"{len(resistors) - len(used)} rhigh units lie outside the string")
    return chain


def _code(inputs, instance):
    """Coarse code that a tap gate decodes from its inputs: TRIMk sets bit k and TkB clears it."""
    bits = {}
    for net in inputs:
        match = re.fullmatch(r"TRIM([0-2])|T([0-2])B", net)
        if match:
            bit = int(match.group(1) or match.group(2))
            if bit in bits:
                raise NetlistError(f"{instance} takes bit {bit} twice")
            bits[bit] = 1 if match.group(1) else 0
    if sorted(bits) != [0, 1, 2]:
        raise NetlistError(f"{instance} decodes bits {sorted(bits)}, expected 0 to 2")
    return sum(value << bit for bit, value in bits.items())


def parse_string(text, name="fujrel_divider"):
    """Units of the rhigh string from VSS to TOP, the units below each code's tap and below the bypass switch,
    and the units that each fine switch shorts."""
    subcircuits = _subcircuits(text)
    if name not in subcircuits:
        raise NetlistError(f"no complete subcircuit {name}")
    resistors, transistors, gates, sizes = [], {}, {}, set()
    for words in subcircuits[name][1]:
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
        elif model in subcircuits:
            ports = subcircuits[model][0]
            if len(nodes) != len(ports):
                raise NetlistError(f"{words[0]} has {len(nodes)} nodes, {model} has {len(ports)} ports")
            gates[words[0].upper()] = dict(zip(ports, nodes))
    if not resistors:
        raise NetlistError(f"{name} holds no rhigh unit")
    if len(sizes) != 1:
        raise NetlistError(f"the rhigh units of {name} differ in size, so no ratio is a ratio of equal units")
    chain = _walk(resistors)

    # Find each code's tap from its gate, which joins one node of the string to TAP
    taps = {}
    for instance, ports in gates.items():
        if "TAP" not in ports.values():
            continue
        reached = [net for net in ports.values() if net in chain and net != "VSS"]
        if len(reached) != 1:
            raise NetlistError(f"{instance} reaches {len(reached)} nodes of the rhigh string, a tap gate reaches one")
        code = _code(ports.values(), instance)
        if code in taps:
            raise NetlistError(f"two gates select code {code}")
        taps[code] = chain[reached[0]]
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

    # Find the fine switches, each across a part of the string above every tap
    fine = {}
    for instance, (drain, gate, source, bulk) in transistors.items():
        match = re.fullmatch(r"TRIM([34])|T([34])B", gate)
        if not match or drain not in chain or source not in chain:
            continue
        bit = int(match.group(1) or match.group(2))
        if bit in fine:
            raise NetlistError(f"two switches take TRIM{bit}")
        if min(chain[drain], chain[source]) < max(taps.values()):
            raise NetlistError(f"{instance} shorts units below a tap")
        fine[bit] = abs(chain[drain] - chain[source])
    if sorted(fine) != [3, 4]:
        raise NetlistError(f"fine switches found for TRIM{sorted(fine)}, expected TRIM3 and TRIM4")
    return String(chain["TOP"], taps, segment, fine)


def read_string(path=None):
    path = Path(path or DIVIDER)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return parse_string(path.read_text())


def best(trips, target=TARGET):
    """The code whose falling trip lies nearest the target, and its error in mV. A tie goes to the lower code,
    where codes are coarse codes or (coarse, fine) pairs taken in order."""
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


def nominal(code, string, fine=0):
    """Falling trip point of a code from the divider's ratio alone."""
    return VREF * (string.units - string.shorted(fine)) / string.taps[code]


def rising(code, string, fine=0):
    """Rising trip point of a code from the ratio with the segment bypassed."""
    return VREF * (string.units - string.segment - string.shorted(fine)) / (string.taps[code] - string.segment)


def fine_scale(fine, string):
    """Falling trip of a fine setting against fine 00 at the same coarse code."""
    return (string.units - string.shorted(fine)) / string.units


def reach(untrimmed, string, fine=False):
    """Code and error in mV that the ratios give a part whose falling trip at mid code is untrimmed, over the
    coarse codes, or over the 32 codes as (coarse, fine) pairs."""
    codes = [(code, setting) for code in CODES for setting in FINES] if fine else [(code, 0) for code in CODES]
    trips = {code: untrimmed * nominal(code[0], string, code[1]) / nominal(MID, string) for code in codes}
    code, error = best(trips)
    return (code if fine else code[0]), error


def candidates(trip_mid, string, target=TARGET):
    """The codes other than mid code whose falling trip, scaled from mid code's by the ratios, lies within
    BAND of the target."""
    return [code for code in CODES if code != MID
            and abs(trip_mid * nominal(code, string) / nominal(MID, string) - target) < BAND]


def above(trips, target=TARGET):
    """The coarse code just above the target: the lowest measured trip at or above it, or else the highest trip."""
    over = {code: trip for code, trip in trips.items() if trip >= target}
    if over:
        return min(over, key=over.get)
    return max(trips, key=trips.get)


def fine_candidates(trip, string, target=TARGET):
    """The fine settings other than 00 whose trip, scaled from the coarse code's, lies within FINE_BAND of the target."""
    return [fine for fine in FINES if fine and abs(trip * fine_scale(fine, string) - target) < FINE_BAND]


# Each search ramp after mid code's runs in a slot of its own within one transient, which stops at the decision of the
# ramp before it, places the slot 1 us later and sets the slot's code and window. A slot rises to the top of the rail,
# holds it, then ramps through the window. The schedule's slots are placed at their latest and only ever move earlier.
SLOTS = 5
RISE, HOLD = 5e-6, 15e-6
RAMP = 2 * NARROW / SLOW
SLOT = RISE + HOLD + 5e-6 + RAMP + 1e-6
# The power-up holds BAD high, so a run watches for the falling decision from this time, before the first ramp
WATCH = 45e-6
# The first point of the slots in the rail's point list
FIRST = 6


def _levels(levels):
    """Control lines that set the trim sources to levels, which are numbers or control-language expressions."""
    lines = []
    for name, value in levels.items():
        lines += [f"let level = {value}", f"alter v{name}_level dc = $&level"]
    return lines


def _runtime_bits(code, fine):
    """Trim levels from control-language values of the coarse code and the fine setting."""
    levels = {f"trim{bit}": f"floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})" for bit in range(3)}
    levels.update({f"trim{3 + bit}": f"floor({fine} / {2 ** bit}) - 2 * floor({fine} / {2 ** (bit + 1)})"
                   for bit in range(2)})
    return levels


def _decide():
    """Control lines that run on to the falling decision of the ramp under way and 1 us past it, and set leave to the
    time 1 us after that, where the ramp's source has not yet been changed."""
    return ["delete all", "stop when v(xdut.bad) > 0.7", "resume",
            "let until = time[length(time) - 1] + 1e-6", "delete all", "stop when time > $&until", "resume",
            "let leave = time[length(time) - 1] + 1e-6"]


def _leave(point):
    """Control lines that end the ramp whose end is a point of the rail's list, given as a control-language expression,
    at leave on the ramp's own line, and place the next slot 1 us later."""
    return [f"let t_end = 2 * ({point})", "let l_end = t_end + 1",
            "let rail_points[l_end] = rail_points[l_end - 2] + (rail_points[l_end] - rail_points[l_end - 2])"
            " * (leave - rail_points[t_end - 2]) / (rail_points[t_end] - rail_points[t_end - 2])",
            "let rail_points[t_end] = leave", "let begin = leave + 1e-6"]


def _report(label, coarse, fine):
    """Control lines that read the trip after a ramp, print its offset from the target in microvolts and keep the
    code nearest the target so far. The offset keeps the digits that a control variable would drop."""
    return ["meas tran decision when v(xdut.bad)=v(half) rise=1 td=$&from",
            "meas tran trip find v(vdd) at=$&decision",
            f"let offset = 1e6 * (trip - {TARGET})",
            f'echo "{label} offset_uv $&offset"',
            "let miss = abs(offset)", "if miss lt $best_miss",
            "set best_miss = $&miss", 'set best_offset = "$&offset"', f"set best_code = {coarse}",
            f"set best_fine = {fine}", "end"]


def _slot(label, levels, coarse, fine):
    """Control lines that run the next slot at the levels, from begin, through a window around the vector centre, up to
    its decision."""
    return ["let base = begin", f"let index = 2 * ({FIRST} + 4 * $slot)",
            f"let rail_points[index] = base + {RISE:.6e}",
            f"let rail_points[index + 2] = base + {RISE + HOLD:.6e}",
            f"let rail_points[index + 4] = base + {RISE + HOLD + 5e-6:.6e}",
            f"let rail_points[index + 6] = base + {RISE + HOLD + 5e-6 + RAMP:.6e}",
            f"let rail_points[index + 5] = centre + {NARROW}",
            f"let rail_points[index + 7] = centre - {NARROW}",
            "alter @vrail[pwl] = rail_points",
            *_levels(levels),
            # past the slot's rising edge, then on to its falling decision
            f"let until = base + {RISE + HOLD:.6e}", "delete all", "stop when time > $&until", "resume",
            *_decide(),
            f"let from = base + {RISE + HOLD:.6e}",
            *_report(label, coarse, fine),
            *_leave(f"{FIRST} + 4 * $slot + 3"),
            "let next = $slot + 1", "set slot = $&next"]


def deck(header, netlist, vdd, string):
    top = max(vdd, RAIL_TOP)
    start, stop = nominal(MID, string) * (1 + SPAN / TARGET), nominal(MID, string) * (1 - SPAN / TARGET)
    finish = 50e-6 + (start - stop) / SLOW
    points = [(0, 0), (10e-6, vdd), (20e-6, top), (40e-6, top), (50e-6, start), (finish, stop)]
    assert len(points) == FIRST
    begin = finish + 1e-6
    for slot in range(SLOTS):
        base = begin + slot * SLOT
        points += [(base + RISE, top), (base + RISE + HOLD, top), (base + RISE + HOLD + 5e-6, top),
                   (base + RISE + HOLD + 5e-6 + RAMP, top)]
    end = begin + SLOTS * SLOT
    values = " ".join(f"{time:.6e} {level:.6f}" for time, level in points)
    lines = [
        "Fujrel trim search",
        f".include {header}",
        f".include {netlist}",
        _circuit("fujrel_core.spice"),
        _circuit("fujrel_top.spice"),
        f".include {ROOT / 'benches' / 'monitor.spice'}",
        ".param " + " ".join(f"{name}={value}" for name, value in _bits(MID).items()),
        "Vtest test_level 0 0",
        "Vforce force_source 0 0",

        # Bring the rail to the top of the regulated range before every falling ramp, because at code 0 a part with a
        # high trip point rises above 1.2 V and would still be BAD at the start of a ramp from the corner's supply
        f"Vrail rail 0 PWL({values})",
        "Bhalf half 0 V = v(vdd) / 2",
        ".control",
        "save v(vdd) v(half) v(xdut.bad)",
        "set best_miss = 1e9",
        "set slot = 0",
    ]

    # Measure mid code across the untrimmed window up to its decision, and place the first slot after it
    lines += [f"stop when time > {WATCH:.6e}", f"tran 20n {end:.6e} 0 100n", *_decide(),
              f"compose rail_points values {values}", "let from = 40u",
              *_report(f"code {MID}", MID, 0), f'set offset_{MID} = "$&offset"', f"set measured_{MID} = 1",
              *_leave(FIRST - 1)]

    # Measure the coarse codes that mid code's trip scaled by the ratios puts near the target
    for code in (code for code in CODES if code != MID):
        scale = nominal(code, string) / nominal(MID, string)
        lines += [f"set measured_{code} = 0", f"set offset_{code} = 0",
                  f"let centre = ({TARGET} + 1e-6 * $offset_{MID}) * {scale:.8f}",
                  f"if abs(centre - {TARGET}) lt {BAND}",
                  *_slot(f"code {code}", _bits(code), code, 0),
                  f'set offset_{code} = "$&offset"', f"set measured_{code} = 1",
                  "else", f'echo "code {code} skipped"', "end"]

    # Find the coarse code just above the target, or else the highest measured trip
    lines += ["set above_code = -1", "set above_offset = 1e9", "set top_code = -1", "set top_offset = -1e9"]
    for code in CODES:
        lines += [f"if $measured_{code} = 1",
                  f"if $offset_{code} ge 0", f"if $offset_{code} lt $above_offset",
                  f"set above_code = {code}", f"set above_offset = $offset_{code}", "end", "end",
                  f"if $offset_{code} gt $top_offset", f"set top_code = {code}", f"set top_offset = $offset_{code}",
                  "end", "end"]
    lines += ["if $above_code lt 0", "set above_code = $top_code", "set above_offset = $top_offset", "end",
              'echo "above $above_code"']

    # Measure the fine settings of that code near the target
    for fine in (fine for fine in FINES if fine):
        lines += [f"let centre = ({TARGET} + 1e-6 * $above_offset) * {fine_scale(fine, string):.8f}",
                  f"if abs(centre - {TARGET}) lt {FINE_BAND}",
                  *_slot(f"fine {fine}", _runtime_bits("$above_code", fine), "$above_code", fine),
                  "else", f'echo "fine {fine} skipped"', "end"]
    lines.append('echo "final $best_code $best_fine"')

    # Measure the chosen code at both ends of the temperature range, around its trip at the corner's temperature, each
    # up to its decision
    span = 2 * DRIFT / SLOW
    lines += ["delete all", *_levels(_runtime_bits("$best_code", "$best_fine"))]
    for name, temperature in TEMPERATURES.items():
        lines += [f"compose ends_points values 0 0 10u {vdd} 20u {top} 40u {top} 50u 0 {50e-6 + span:.6e} 0",
                  f"let ends_points[9] = {TARGET} + 1e-6 * $best_offset + {DRIFT}",
                  f"let ends_points[11] = {TARGET} + 1e-6 * $best_offset - {DRIFT}",
                  "alter @vrail[pwl] = ends_points", f"option temp={temperature}",
                  "delete all", f"stop when time > {WATCH:.6e}", f"tran 20n {60e-6 + span:.6e} 0 100n", *_decide(),
                  "let from = 40u",
                  "meas tran decision when v(xdut.bad)=v(half) rise=1 td=$&from",
                  "meas tran trip find v(vdd) at=$&decision",
                  f"let offset = 1e6 * (trip - {TARGET})",
                  f'echo "{name} {temperature} offset_uv $&offset"']
    return "\n".join(lines + [".endc", ".end", ""])


def read_log(log, string):
    """Trips of the search from ngspice's log, checked against the codes that the ratios ask for."""
    trips = {int(code): TARGET + 1e-6 * float(volts) for code, volts in re.findall(r"(?m)^code (\d) offset_uv (\S+)$", log)}
    skipped = {int(code) for code in re.findall(r"(?m)^code (\d) skipped$", log)}
    if MID not in trips:
        raise ValueError(f"mid code {MID} was not measured")
    expected = sorted([MID, *candidates(trips[MID], string)])
    if sorted(trips) != expected or sorted(set(trips) | skipped) != list(CODES) or set(trips) & skipped:
        raise ValueError(f"measured codes {sorted(trips)} where the ratios ask for {expected}")
    chosen = above(trips)
    found = re.findall(r"(?m)^above (\d)$", log)
    if found != [str(chosen)]:
        raise ValueError(f"the search took {found} as the code just above the target, the measured trips give {chosen}")
    fines = {int(fine): TARGET + 1e-6 * float(volts) for fine, volts in re.findall(r"(?m)^fine (\d) offset_uv (\S+)$", log)}
    fine_skipped = {int(fine) for fine in re.findall(r"(?m)^fine (\d) skipped$", log)}
    expected = fine_candidates(trips[chosen], string)
    if sorted(fines) != expected or sorted(set(fines) | fine_skipped) != [1, 2, 3]:
        raise ValueError(f"measured fine settings {sorted(fines)} where the ratios ask for {expected}")
    every = {(code, 0): trip for code, trip in trips.items()}
    every.update({(chosen, fine): trip for fine, trip in fines.items()})
    final = best(every)[0]
    found = re.findall(r"(?m)^final (\d) (\d)$", log)
    if found != [tuple(str(part) for part in final)]:
        raise ValueError(f"the search kept {found}, the measured trips give {final}")
    ends = {name: TARGET + 1e-6 * float(volts) for name, volts in re.findall(r"(?m)^(cold|hot) -?\d+ offset_uv (\S+)$", log)}
    if sorted(ends) != sorted(TEMPERATURES):
        raise ValueError(f"trips over temperature found for {sorted(ends)}")
    return trips, every, final, ends


def setup(bench):
    """The signoff run's header, netlist, folder and rail, and the divider's string, or None once the bench has
    said what is missing."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{bench}: the signoff environment is incomplete ({error})", file=sys.stderr)
        return None
    try:
        string = read_string()
    except NetlistError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return None
    return header, netlist, folder, vdd, string


def main():
    found = setup("trim")
    if found is None:
        return 2
    header, netlist, folder, vdd, string = found
    print(f"trim: string of {string.units:g} units, code 0 taps {string.below:g}, segment {string.segment:g}, "
          f"fine units {string.fine[3]:g} and {string.fine[4]:g}", flush=True)
    path = Path(folder) / "trim.sp"
    path.write_text(deck(header, netlist, vdd, string))
    print(f"trim: measuring code {MID}, the codes within {1e3 * BAND:.1f} mV of the target, then the fine settings "
          f"within {1e3 * FINE_BAND:.1f} mV, in {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "trim.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error|failed", log):
        print("trim: ngspice failed, see trim.log", file=sys.stderr)
        return 1
    try:
        trips, every, final, ends = read_log(log, string)
    except ValueError as error:
        print(f"trim: {error}, see trim.log", file=sys.stderr)
        return 1
    for (code, fine), volts in sorted(every.items()):
        print(f"trim: code {code} fine {fine:02b} falls at {volts:.5f} V")
    code, error = best(trips)
    print(f"code = {code}")
    print(f"error_mv = {error:.4f}")
    print(f"fine_code = {4 * final[0] + final[1]}")
    print(f"fine_error_mv = {1e3 * (every[final] - TARGET):.4f}")
    for name, temperature in TEMPERATURES.items():
        print(f"trim: code {final[0]} fine {final[1]:02b} falls at {ends[name]:.5f} V at {temperature} C")
        print(f"fine_error_{name}_mv = {1e3 * (ends[name] - TARGET):.4f}")
    print(f"codes_simulated = {len(every) + len(ends)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
