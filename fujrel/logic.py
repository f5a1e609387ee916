"""Test-mode logic bench in Icarus"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "fujrel_test.sv", ROOT / "benches" / "logic_tb.sv")
TIMEOUT_SECONDS = 300

SUMMARY = re.compile(r"SUMMARY checks (\d+) failures (\d+)")
RESULT = re.compile(r"(PASS|FAIL|INFO) \S.*")


class LogError(ValueError):
    """A bench log that cannot be judged."""


@dataclass(frozen=True)
class Result:
    checks: int
    failures: int
    failed: tuple


def parse(text):
    """Count the bench's checks, and insist that its summary agrees with its own lines."""
    passed = 0
    failed = []
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if summary is not None:
            raise LogError(f"line {number} follows the summary: {line!r}")
        match = SUMMARY.fullmatch(line)
        if match:
            summary = tuple(int(value) for value in match.groups())
            continue
        match = RESULT.fullmatch(line)
        if not match:
            raise LogError(f"line {number} is not a bench line: {line!r}")
        if match.group(1) == "PASS":
            passed += 1
        elif match.group(1) == "FAIL":
            failed.append(line[5:])

    if summary is None:
        raise LogError("the summary line is missing, so the run stopped early")
    checks, failures = summary
    if checks == 0:
        raise LogError("the bench made no checks")
    if (checks, failures) != (passed + len(failed), len(failed)):
        raise LogError(f"the summary gives {checks} checks and {failures} failures, "
                       f"but the log holds {passed} passes and {len(failed)} failures")
    return Result(checks, failures, tuple(failed))


def run(folder):
    """Compile the RTL and bench from source, simulate, and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"

    # Compile
    print(f"logic: compiling {', '.join(str(path.relative_to(ROOT)) for path in SOURCES)}", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogError(f"iverilog exited with {compiled.returncode}")

    # Simulate
    print("logic: running vvp", file=sys.stderr)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               timeout=TIMEOUT_SECONDS)
    (folder / "logic.log").write_text(simulated.stdout)
    sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        raise LogError(f"vvp exited with {simulated.returncode}")
    return simulated.stdout


def main(arguments):
    if arguments:
        print("usage: python3 -m fujrel.logic", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    try:
        result = parse(run(folder))
    except (LogError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # Report
    for line in result.failed:
        print(f"logic: failed {line}")
    print(f"logic: {result.checks} checks, {result.failures} failed")
    print(f"failures = {result.failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
