"""Phase margin of the dc-control loop against Cf"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "cf_sweep"
CF_LINE = re.compile(r"^(XCF\s+\S+\s+\S+\s+cap_cmim\s+)w=\S+\s+l=\S+(.*)$", re.MULTILINE)
FIGURE = re.compile(r"\b(pm_deg|crossover_hz)=([-+0-9.eE]+)")
CONFIG = """include = "signoff/fujrel.limits.toml"
[library]
cells = ["fujrel_divider", "fujrel_pair", "fujrel_stack", "fujrel_bias", "fujrel_schmitt", "fujrel_delay"]
schematic = "circuits/{{cell}}.spice"

[[cell]]
name = "fujrel_stack"
schematic = "build/cf_sweep/fujrel_stack_cf{label}.spice"

[spice]
options = "{options}"

[[bench]]
name = "loop_cf{label}"
deck = "benches/loop.sp"
"""


def label(side):
    """Name a side in bench and file names, 8.5 as 8p5."""
    return f"{side:g}".replace(".", "p")


def prepare(side):
    """Write a stack copy with a square Cf of the given side, and a configuration that simulates it."""
    stack = (ROOT / "circuits" / "fujrel_stack.spice").read_text()
    stack, count = CF_LINE.subn(rf"\g<1>w={side:g}u l={side:g}u\g<2>", stack)
    if count != 1:
        raise SystemExit(f"expected one Cf line in fujrel_stack.spice, found {count}")
    (WORK / f"fujrel_stack_cf{label(side)}.spice").write_text(stack)

    # The loop deck instantiates fujrel_stack, so the copy stands in for the cell, not for an include.
    config = WORK / f"cf{label(side)}.toml"
    options = tomllib.loads((ROOT / "signoff" / "fujrel.toml").read_text())["spice"]["options"]
    config.write_text(CONFIG.format(label=label(side), options=options))
    return config


def measure(config, side, corner):
    """Run the loop deck at one corner and return its phase margin and crossover."""
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), f"loop_cf{label(side)}",
                             "--corner", corner, "-j", "1", "--out", str(WORK / f"out_cf{label(side)}_{corner}")],
                            cwd=ROOT, capture_output=True, text=True)
    figures = dict(FIGURE.findall(result.stdout))
    if result.returncode != 0 or len(figures) != 2:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"loop run failed for Cf side {side} um at {corner}")
    return float(figures["pm_deg"]), float(figures["crossover_hz"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sides", type=float, nargs="+", default=[5, 6, 7.5, 9, 11, 14, 18],
                        help="sides of the square Cf in um")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    arguments = parser.parse_args()
    WORK.mkdir(parents=True, exist_ok=True)

    # sweep each size at each corner
    print(f"{'Cf side um':>10} {'Cf pF':>7} {'corner':>10} {'pm_deg':>8} {'crossover_hz':>13}", flush=True)
    for side in arguments.sides:
        config = prepare(side)
        for corner in arguments.corners:
            margin, crossover = measure(config, side, corner)
            print(f"{side:>10g} {side * side * 1.5e-3:>7.3f} {corner:>10} {margin:>8.1f} {crossover:>13.4g}",
                  flush=True)


if __name__ == "__main__":
    main()
