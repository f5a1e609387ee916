"""Tests of the tester bench's count of nRST edges after the exit key"""

import re
import subprocess

from fujrel import tester

FIRST = "let samples = length(time)"
LAST = "let exit_edges"


def counting_lines():
    """The bench's own lines that count the edges, from its first to its last."""
    return tester.edge_lines()


def count(tmp_path, nrst_source):
    """Runs the counting lines on a 1.2 V rail and the given NRST source, and returns the count or None."""
    deck = "\n".join([
        "exit edge count",
        "Vvdd vdd 0 1.2",
        nrst_source,
        "Bhalf half 0 V = v(vdd) / 2",
        ".control",
        "tran 100n 1100u 0 100n",
        *counting_lines(),
        'echo "exit_edges = $&exit_edges"',
        ".endc",
        ".end",
        "",
    ])
    path = tmp_path / "count.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.search(r"^exit_edges = ([-+0-9.eE]+)\s*$", result.stdout, re.MULTILINE)
    return float(found.group(1)) if found else None


def pulses(*edges):
    """An NRST source at 1.2 V that goes to the given level between each pair of times, with 10 ns edges."""
    points = ["0 1.2"]
    for start, end, level in edges:
        points += [f"{start}u 1.2", f"{start + 0.01}u {level}", f"{end}u {level}", f"{end + 0.01}u 1.2"]
    return f"Vnrst nrst 0 PWL({' '.join(points)})"


def test_lines_are_found():
    lines = counting_lines()
    assert lines[0].startswith(FIRST) and lines[-1].startswith(LAST)
    assert any("850u" in line and "1010u" in line for line in lines)


def test_steady_high_counts_nothing(tmp_path):
    assert count(tmp_path, pulses()) == 0


def test_one_pulse_counts_two_edges(tmp_path):
    assert count(tmp_path, pulses((950, 980, 0))) == 2


def test_two_pulses_count_four_edges(tmp_path):
    assert count(tmp_path, pulses((870, 880, 0), (990, 1000, 0))) == 4


def test_fall_without_return_counts_one(tmp_path):
    assert count(tmp_path, "Vnrst nrst 0 PWL(0 1.2 1000u 1.2 1000.01u 0)") == 1


def test_pulses_outside_the_window_are_left_out(tmp_path):
    assert count(tmp_path, pulses((800, 840, 0), (1050, 1070, 0))) == 0


def test_dip_above_half_the_rail_is_no_edge(tmp_path):
    assert count(tmp_path, pulses((950, 980, 0.7))) == 0


def test_missing_nrst_gives_no_count(tmp_path):
    assert count(tmp_path, "Vother other 0 1.2") is None
