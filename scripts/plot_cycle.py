"""Power-cycle plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 2)[0])
from fujrel.cycle import NAMES  # noqa: E402
from fujrel.record import read  # noqa: E402


def main(source, target):
    print(f"plot: reading {source}")
    record = read(source, NAMES)
    time = [value * 1e6 for value in record["time"]]
    figure, axes = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    axes.plot(time, record["rail"], label="VDD", linewidth=1.2)
    axes.plot(time, record["nrst"], label="NRST", linewidth=1.2)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_ylim(-0.05, 1.45)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", ncol=2, frameon=False)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/plot_cycle.py RECORD PNG")
    main(*sys.argv[1:])
