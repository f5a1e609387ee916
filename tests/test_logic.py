"""Logic bench log tests"""

from pathlib import Path

import pytest

from fujrel import flow, logic

CASES = Path(__file__).parent / "cases"


def parsed(name):
    return logic.parse((CASES / name).read_text())


def test_known_log():
    result = parsed("logic_known.txt")
    assert result.checks == 5
    assert result.failures == 2
    assert result.failed == ("three code bits load code 6: TRIM 011",
                             "no unknown output after the first reset: 1 unknown outputs")


def test_clean_log():
    result = parsed("logic_clean.txt")
    assert (result.checks, result.failures) == (3, 0)


@pytest.mark.parametrize("name, message", [
    ("logic_garbled.txt", "not a bench line"),
    ("logic_truncated.txt", "summary line is missing"),
    ("logic_miscount.txt", "1 failures"),
])
def test_broken_log_fails(name, message):
    with pytest.raises(logic.LogError, match=message):
        parsed(name)


def test_empty_log_fails():
    with pytest.raises(logic.LogError, match="missing"):
        logic.parse("")


def test_compile_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "SOURCES", (CASES / "logic_broken.sv",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main([]) != 0
    assert "failures =" not in capsys.readouterr().out


def flow_run(tmp_path, route="logic_flow_route.json", report_log="logic_flow_report.txt"):
    logs = tmp_path / "logs" / "ihp-sg13g2" / "fujrel_test" / "base"
    logs.mkdir(parents=True)
    for case, name in (("logic_flow_report.json", "6_report.json"), (route, "5_2_route.json"),
                       (report_log, "6_report.log")):
        if case:
            (logs / name).write_text((CASES / case).read_text())
    return tmp_path


def test_flow_known_reports(tmp_path):
    result = flow.read(flow_run(tmp_path))
    assert result.setup_slack_ns == pytest.approx(8.8512)
    assert result.hold_slack_ns == pytest.approx(-0.2117)
    assert (result.drc_errors, result.antenna_nets, result.violations) == (3, 2, 5)


def test_flow_truncated_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.read(flow_run(tmp_path, route="logic_flow_truncated.json"))


def test_flow_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_2_route.json"):
        flow.read(flow_run(tmp_path, route=None))


def test_flow_one_corner_fails():
    report_log = (CASES / "logic_flow_report.txt").read_text().replace("-corner fast", "-corner typ")
    with pytest.raises(flow.FlowError, match="fast corner"):
        flow.figures({}, {}, report_log)


@pytest.mark.parametrize("key, value", [
    ("finish__timing__hold__ws", None),
    ("finish__timing__setup__ws", "8.85"),
    ("detailedroute__route__drc_errors", -1),
    ("detailedroute__antenna__violating__nets", 1.5),
])
def test_flow_unread_value_fails(key, value):
    report = {"finish__timing__setup__ws": 8.85, "finish__timing__hold__ws": 0.13}
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
    (report if key.startswith("finish") else route)[key] = value
    with pytest.raises(flow.FlowError, match=key):
        flow.figures(report, route, (CASES / "logic_flow_report.txt").read_text())
