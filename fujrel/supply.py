"""Supply current of the monitor and of each of its blocks"""

import os
import re
import sys
from pathlib import Path

from fujrel.model import ModelError, finish_run, start_run
from fujrel.trim import NetlistError, _statements

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"fujrel_divider": "divider", "fujrel_pair": "pair", "fujrel_stack": "stack", "fujrel_bias": "bias",
          "fujrel_schmitt": "schmitt", "fujrel_delay": "delay"}
LEVELS = ("fujrel_core.spice", "fujrel_top.spice")
TOP = "fujrel_top"
BENCH_NETS = "vdd 0 vref force test_en trim4 trim3 trim2 trim1 trim0 nrst tout"
FIGURES = ("idle_ua", "bad_ua", "test_ua", "force_ua")

# released until 150 us, 1.0 V until 250 us, test mode from 260 us with FORCE below the trip from 300 us
# FORCE holds 0 V until the tester drives it to the supply just before test mode.
STIMULUS = """.param trim4=0 trim3=0 trim2=1 trim1=0 trim0=0
Vrail rail 0 PWL(0 0 10u {vdd} 150u {vdd} 151u 1.0 250u 1.0 251u {vdd})
Vtest test_level 0 PWL(0 0 260u 0 261u 1)
Vforce force_source 0 PWL(0 0 259u 0 260u {vdd} 300u {vdd} 301u 1.0)
Cnrst nrst 0 1p
Ctout tout 0 1p"""


def subcircuits(text):
    """Each subcircuit of a netlist as its ports and its statements, split into words."""
    found, name = {}, None
    for line in _statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {name} has no .ends")
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append([word.lower() for word in words])
        elif keyword != ".include":
            raise NetlistError(f"statement outside a subcircuit: {line}")
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def blocks(levels, name, nets, path="", counts=None):
    """The block instances under a level, each as (instance, block, nets), with the level's inner nets named
    after their path so that they cannot meet a net of the bench. counts gives each block's number of ports."""
    ports, body = levels[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{name} has {len(ports)} ports, but {len(nets)} nets reach it")
    mapping = dict(zip(ports, nets))
    found = []
    for words in body:
        if not words[0].startswith("x"):
            raise NetlistError(f"{name} holds {words[0]}, which is no block, so its current would go unmeasured")
        instance, child, connections = words[0], words[-1], words[1:-1]
        connected = [mapping.get(net, f"{path}{net}") for net in connections]
        if child in levels:
            found += blocks(levels, child, connected, f"{path}{instance}_", counts)
        elif child in BLOCKS:
            if counts and counts[child] != len(connected):
                raise NetlistError(f"{child} has {counts[child]} ports, but {len(connected)} nets reach {instance}")
            found.append((instance, child, connected))
        else:
            raise NetlistError(f"{name} instantiates {child}, which is neither a level nor a block")
    return found


def read_blocks(folder=None):
    """The top's blocks, read from the levels' netlists as they are."""
    text = "\n".join((Path(folder or ROOT / "circuits") / level).read_text() for level in LEVELS)
    counts = {}
    for child in BLOCKS:
        ports, _ = subcircuits((ROOT / "circuits" / f"{child}.spice").read_text())[child]
        counts[child] = len(ports)
    found = blocks(subcircuits(text), TOP, BENCH_NETS.split(), "xdut_", counts)
    instances = [instance for instance, _, _ in found]
    if len(set(instances)) != len(instances) or sorted(child for _, child, _ in found) != sorted(BLOCKS):
        raise NetlistError(f"the top's blocks are {', '.join(child for _, child, _ in found)}, "
                           f"not each of {', '.join(BLOCKS)} once")
    return found


def deck(header, netlist, found):
    lines = ["Fujrel supply current of each block", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches' / 'stimulus.spice'}", STIMULUS]
    lines += [" ".join([instance, *nets, child]) for instance, child, nets in found]
    lines += [f".probe I({instance},1)" for instance, _, _ in found]
    lines += [".control", "tran 20n 400u 0 1u",
              "meas tran idle avg i(Vrail) from=140u to=150u",
              "meas tran held avg i(Vrail) from=240u to=250u",
              "meas tran tested avg i(Vrail) from=390u to=400u",
              "meas tran forced avg i(Vforce) from=390u to=400u"]
    for figure, measure in zip(FIGURES, ("idle", "held", "tested", "forced")):
        lines += [f"let {figure} = -1e6 * {measure}", f'echo "{figure} = $&{figure}"']

    # Read each block from the measuring source that .probe puts at its supply terminal
    for instance, child, _ in found:
        block = BLOCKS[child]
        lines += [f"meas tran idle_{block} avg {instance}:vdd#branch from=140u to=150u",
                  f"meas tran held_{block} avg {instance}:vdd#branch from=240u to=250u",
                  f"let idle_{block}_na = 1e9 * idle_{block}", f"let held_{block}_na = 1e9 * held_{block}",
                  f'echo "idle_{block}_na = $&idle_{block}_na"', f'echo "held_{block}_na = $&held_{block}_na"']
    return "\n".join(lines + [".endc", ".end", ""])


def figures(log):
    """The figures that the run echoed, failing on any that is missing or not a number."""
    wanted = list(FIGURES) + [f"{state}_{block}_na" for block in BLOCKS.values() for state in ("idle", "held")]
    found = {}
    for name in wanted:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", log)
        try:
            found[name] = float(match.group(1))
        except (AttributeError, ValueError):
            raise ModelError(f"supply: the run gave no figure {name}") from None
    return found


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        print(f"supply: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        found = read_blocks()
        print(f"supply: measuring {', '.join(instance for instance, _, _ in found)} at their supply terminals",
              flush=True)
        folder = Path(folder)
        values = figures(finish_run(folder, "supply", start_run(folder, "supply", deck(header, netlist, found))))
    except (NetlistError, ModelError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print("supply: block    idle nA   held nA")
    for block in BLOCKS.values():
        print(f"supply: {block:8s} {values[f'idle_{block}_na']:8.1f} {values[f'held_{block}_na']:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
