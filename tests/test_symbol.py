"""Schematic symbol of the macro"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "circuits" / "fujrel_top.sym"


def subcircuit_ports():
    text = (ROOT / "circuits" / "fujrel_top.spice").read_text()
    return re.search(r"(?mi)^\.subckt fujrel_top (.*)$", text).group(1).split()


def symbol_pins():
    return re.findall(r"(?m)^B 5 .*\{name=(\w+) dir=", SYMBOL.read_text())


def test_pins_in_subcircuit_order():
    assert symbol_pins() == subcircuit_ports()


def test_xschem_netlists_an_instance(tmp_path):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    devices = Path(xschem).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    assert (devices / "lab_pin.sym").is_file(), f"xschem's lab_pin.sym is not in {devices}"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    schematic = tmp_path / "use.sch"
    shutil.copy(ROOT / "tests" / "cases" / "symbol_use.sch", schematic)
    # The case labels each pin's end point with its port's name, so a pin drawn in the wrong place joins
    # the wrong label.
    print("symbol: netlisting one instance of fujrel_top, each pin labelled, with xschem")
    # Read the netlist rather than the exit code, which is 10 after every batch netlist here
    run = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--tcl", f"set XSCHEM_LIBRARY_PATH {SYMBOL.parent}:{devices}",
                          "-o", str(tmp_path), str(schematic)], env={"HOME": str(home), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True, timeout=60)
    written = tmp_path / "use.spice"
    assert written.is_file(), f"xschem wrote no netlist: {run.stdout} {run.stderr}"
    netlist = written.read_text()
    instance = re.search(r"(?m)^x1 (.*) fujrel_top$", netlist)
    assert instance, f"no instance of fujrel_top in {netlist}"
    assert instance.group(1).split() == [port.lower() for port in subcircuit_ports()]
    assert f".include {SYMBOL.parent / 'fujrel_top.spice'}" in netlist
