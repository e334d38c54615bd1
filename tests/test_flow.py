from pathlib import Path

import pytest

from seizecarrier import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_timing_report():
    assert flow.parse_timing(case("flow_timing.txt")) == {"setup": 0.42, "hold": 0.13}


def test_negative_slack_is_read_with_its_sign():
    text = case("flow_timing.txt").replace("max 0.4200", "max -0.2178")
    assert flow.parse_timing(text)["setup"] == pytest.approx(-0.2178)


def test_layout_report():
    assert flow.parse_layout(case("flow_timing.txt")) == {"width": 61.18, "height": 59.84, "cells": 287}


@pytest.mark.parametrize("name", ["flow_timing_missing.txt", "flow_timing_garbled.txt"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(case(name))


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(case("flow_timing.txt") + "worst slack min 0.0100\n")


@pytest.mark.parametrize("line", ["core 61.180\n", "core 0 59.840\n", "cells many\n", "cells 0\n"])
def test_bad_layout_line_fails(line):
    kept = [text for text in case("flow_timing.txt").splitlines(keepends=True)
            if not text.startswith(line.split()[0])]
    with pytest.raises(flow.FlowError):
        flow.parse_layout("".join(kept) + line)


def test_route_violations_counted():
    assert flow.count_route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 2


def test_clean_route_is_an_empty_report_and_a_zero_count():
    assert flow.count_route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("", case("flow_route.log"))
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(case("flow_route_drc.rpt"), "[INFO DRT-0199]   Number of violations = 0.\n")


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(case("flow_route_drc_garbled.rpt"), case("flow_route.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = tmp_path / "controller.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    assert flow.main([str(tmp_path / "run")]) != 0
    assert "=" not in capsys.readouterr().out


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) != 0
    assert capsys.readouterr().out == ""
