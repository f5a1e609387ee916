"""Kit ngspice runs"""

import os
import subprocess
from pathlib import Path

import numpy

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def header(process="tt", temp=27, res="typ", cap="typ"):
    """Model cards and temperature for one corner."""
    folder = MODELS / "models"
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{res}",
        f".lib {folder}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
    ]) + "\n"


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="deck", timeout=600):
    """Run a deck in batch mode in its own folder and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed on {path}: {log[-2000:]}")
    return log


def table(path, columns):
    """Read a wrdata file written with 'set wr_singlescale' into named columns."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != len(columns):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {len(columns)}")
    return {name: data[:, index] for index, name in enumerate(columns)}
