import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402


def section(corner, check, rows):
    lines = [f"# {corner} {check}", "Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{group:<30}{slack:>14}" for group, slack in rows]
    return "\n".join(lines)


def report(slow_setup=799.06, slow_hold=0.29, fast_setup=799.61, fast_hold=0.12):
    return "\n".join([
        section("slow", "setup", [("asynchronous", "799.43"), ("clk", slow_setup)]),
        section("slow", "hold", [("asynchronous", "0.38"), ("clk", slow_hold)]),
        section("fast", "setup", [("asynchronous", "799.77"), ("clk", fast_setup)]),
        section("fast", "hold", [("asynchronous", "0.45"), ("clk", fast_hold)]),
    ]) + "\n"


def test_known_report():
    slacks = run.corner_slacks(report())
    assert slacks[("slow", "setup")] == pytest.approx(799.06)
    assert slacks[("fast", "hold")] == pytest.approx(0.12)
    assert run.worst(slacks, "setup") == pytest.approx(799.06)
    assert run.worst(slacks, "hold") == pytest.approx(0.12)


def test_worst_group_within_a_corner():
    text = report().replace("asynchronous                            0.38",
                            "asynchronous                           -0.05")
    assert run.worst(run.corner_slacks(text), "hold") == pytest.approx(-0.05)


@pytest.mark.parametrize("slow, fast, expected", [(0.3, 0.2, 0.2), (0.2, 0.3, 0.2),
                                                  (-1.5, 0.4, -1.5), (0.4, -1.5, -1.5)])
def test_worst_hold_over_corners_in_both_orders(slow, fast, expected):
    slacks = run.corner_slacks(report(slow_hold=slow, fast_hold=fast))
    assert run.worst(slacks, "hold") == pytest.approx(expected)


@pytest.mark.parametrize("slow, fast, expected", [(700.0, 650.0, 650.0), (650.0, 700.0, 650.0)])
def test_worst_setup_over_corners_in_both_orders(slow, fast, expected):
    slacks = run.corner_slacks(report(slow_setup=slow, fast_setup=fast))
    assert run.worst(slacks, "setup") == pytest.approx(expected)


def test_missing_corner_fails():
    text = report().split("# fast setup")[0]
    with pytest.raises(run.FlowError, match="fast"):
        run.corner_slacks(text)


def test_empty_section_fails():
    # what the report holds when report_checks failed inside with_output_to_variable
    text = report().replace("asynchronous                          799.77\n", "") \
                   .replace("clk                                   799.61\n", "")
    with pytest.raises(run.FlowError, match="setup slack for corner fast"):
        run.corner_slacks(text)


@pytest.mark.parametrize("line", ["clk  nan", "clk  0.12 ns", "No paths found.", "Error: STA-0123"])
def test_garbled_line_fails(line):
    with pytest.raises(run.FlowError, match="unparsed"):
        run.corner_slacks(report() + line + "\n")


def test_repeated_section_fails():
    with pytest.raises(run.FlowError, match="twice"):
        run.corner_slacks(report() + report())


def test_route_violations(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 34,
                                "detailedroute__route__drc_errors": 3}))
    assert run.route_violations(path) == 3


@pytest.mark.parametrize("content", ["", "{not json", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                                     json.dumps({"detailedroute__route__drc_errors": "0"}),
                                     json.dumps({"detailedroute__route__drc_errors": 0.5})])
def test_garbled_route_metrics_fail(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(run.FlowError):
        run.route_violations(path)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(run.FlowError, match="cannot read"):
        run.route_violations(tmp_path / "5_2_route.json")


def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n" + "".join(f"\t{line}\n" for line in recipe))
    monkeypatch.setattr(run, "FLOW_HOME", home)
    monkeypatch.setattr(run, "WORK", tmp_path / "work")


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, ["@echo detailed_route crashed", "@false"])
    assert run.main() == 1
    error = capsys.readouterr().err
    assert "exit code" in error and "detailed_route crashed" in error


def test_flow_without_reports_exits_non_zero(tmp_path, monkeypatch, capsys):
    results = "$(WORK_HOME)/results/" + run.PLACE
    fake_flow(tmp_path, monkeypatch, [f"mkdir -p {results}", f"touch {results}/6_final.gds"])
    assert run.main() == 1
    assert "5_2_route.json" in capsys.readouterr().err


def test_fake_flow_prints_figures(tmp_path, monkeypatch, capsys):
    place = run.PLACE
    slack = tmp_path / "slack.rpt"
    slack.write_text(report(slow_hold=0.21, fast_hold=0.34, slow_setup=650.5))
    fake_flow(tmp_path, monkeypatch, [
        f"mkdir -p $(WORK_HOME)/results/{place} $(WORK_HOME)/logs/{place} $(WORK_HOME)/reports/{place}",
        f"touch $(WORK_HOME)/results/{place}/6_final.gds",
        f"echo '{{\"detailedroute__route__drc_errors\": 2}}' > $(WORK_HOME)/logs/{place}/5_2_route.json",
        f"cp {slack} $(WORK_HOME)/reports/{place}/6_corner_slack.rpt",
    ])
    assert run.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "drc_violations = 2" in printed
    assert "setup_slack_ns = 650.500" in printed
    assert "hold_slack_ns = 0.210" in printed
