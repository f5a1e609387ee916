"""Power-cycle plot, generates doc/cycle_tt.png from the cycle bench's record"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 2)[0])
from fujrel.cycle import CYCLE, NAMES  # noqa: E402
from fujrel.record import read  # noqa: E402

TRACES = (
    (("rail", "VDD"), ("nrst", "NRST"), ("bad", "BAD")),
    (("cap", "timing capacitor"), ("bias_ok", "BIAS_OK")),
)


def main(source, target):
    print(f"plot: reading {source}")
    record = read(source, NAMES, CYCLE.trip_ramp[1])
    keep = [index for index, when in enumerate(record["time"]) if when <= CYCLE.end]
    time = [record["time"][index] * 1e6 for index in keep]
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    for axes, traces in zip(panels, TRACES):
        for name, label in traces:
            axes.plot(time, [record[name][index] for index in keep], label=label, linewidth=1.0)
        axes.set_ylabel("voltage (V)")
        axes.set_ylim(-0.05, 1.4)
        axes.grid(True, linewidth=0.3)
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False, fontsize=8)
    panels[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/plot_cycle.py RECORD PNG")
    main(*sys.argv[1:])
