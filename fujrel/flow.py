"""Test-mode logic through the stock OpenROAD flow"""

import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "fujrel_test"
CORNERS = ("slow", "fast")
TIMEOUT_SECONDS = 1200


class FlowError(RuntimeError):
    """A flow run or report that cannot be judged."""


@dataclass(frozen=True)
class Figures:
    setup_slack_ns: float
    hold_slack_ns: float
    drc_errors: int
    antenna_nets: int

    @property
    def violations(self):
        return self.drc_errors + self.antenna_nets


def _number(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source} has no number for {key} (found {value!r})")
    return value


def _count(metrics, key, source):
    value = _number(metrics, key, source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source} gives {key} as {value}, which is no count")
    return int(value)


def figures(report, route, report_log):
    """Worst slacks over the loaded corners, and router and antenna violations."""
    for corner in CORNERS:
        if f"read_liberty -corner {corner} " not in report_log:
            raise FlowError(f"the final report did not load the {corner} corner")
    return Figures(
        setup_slack_ns=_number(report, "finish__timing__setup__ws", "6_report.json"),
        hold_slack_ns=_number(report, "finish__timing__hold__ws", "6_report.json"),
        drc_errors=_count(route, "detailedroute__route__drc_errors", "5_2_route.json"),
        antenna_nets=_count(route, "detailedroute__antenna__violating__nets", "5_2_route.json"),
    )


def _load(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def read(work):
    """Figures from the metrics and log of a finished flow run."""
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        report_log = (logs / "6_report.log").read_text()
    except OSError as error:
        raise FlowError(f"cannot read the final report's log: {error}") from error
    return figures(_load(logs / "6_report.json"), _load(logs / "5_2_route.json"), report_log)


def run(work):
    """Run the flow up to its final report, which stops before its LVS."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Start from an empty work folder, so no report of an earlier run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "make.log"

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    print(f"flow: {' '.join(command)} (log in {log})", file=sys.stderr)
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT_SECONDS)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make exited with {result.returncode}")


def main(arguments):
    if arguments:
        print("usage: python3 -m fujrel.flow", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "flow")).resolve() / "orfs"
    try:
        run(work)
        print("flow: reading the final and routing reports", file=sys.stderr)
        result = read(work)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Report
    print(f"flow: {result.drc_errors} router DRC errors, {result.antenna_nets} antenna nets")
    print(f"setup_slack_ns = {result.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {result.hold_slack_ns:.4f}")
    print(f"violations = {result.violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
