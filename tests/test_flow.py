"""Report parsing and the delay check of the flow bench (scripts/flow.py), without running the flow."""

import importlib.util
import shutil
from decimal import Decimal

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

FLOW_CASES = CASES / "flow"


def case(name):
    return (FLOW_CASES / name).read_text()


# timing

def test_setup_slack():
    assert flow.worst_slack(case("setup.rpt"), "setup") == Decimal("0.136")


def test_hold_slack():
    assert flow.worst_slack(case("hold.rpt"), "hold") == Decimal("0.189")


def test_violated_setup_is_negative():
    text = case("setup.rpt").replace(
        "blank (output)                          2.000    1.864    0.136 (MET)",
        "blank (output)                          2.000    2.290   -0.290 (VIOLATED)")
    assert flow.worst_slack(text, "setup") == Decimal("-0.290")


def test_arrivals():
    latest = flow.arrivals(case("arrival_max.rpt"), "max")
    earliest = flow.arrivals(case("arrival_min.rpt"), "min")
    assert sorted(latest) == sorted(flow.ANALOG_OUTPUTS)
    assert max(latest.values()) == Decimal("1.864")
    assert min(earliest.values()) == Decimal("0.478")


@pytest.mark.parametrize("old, new", [
    ("cap_en[3] (output)                      0.000    0.478    0.478 (MET)\n", ""),
    ("cap_en[3] (output)", "cap_en[2] (output)"),
    ("cap_en[3] (output)", "test_sdo (output)"),
])
def test_arrivals_need_each_output_once(old, new):
    text = case("arrival_min.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.arrivals(text.replace(old, new), "min")


@pytest.mark.parametrize("old, new", [
    ("0.136 (MET)", "0.136"),
    ("0.136 (MET)", "0.1x6 (MET)"),
    ("blank (output)                          2.000 ", "blank (output)  "),
    ("max_delay/setup group clk", "max_delay/setup clk"),
])
def test_garbled_timing_line_fails(old, new):
    text = case("setup.rpt")
    assert old in text
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.worst_slack(text.replace(old, new), "setup")


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError, match="no timed path"):
        flow.worst_slack("", "setup")


# slew, capacitance and fanout

def test_limit_violations():
    counts = flow.limit_violations(case("electrical_violators.rpt"), "electrical")
    assert counts == {"slew": 3, "capacitance": 3, "fanout": 2}


def test_no_limit_violations():
    counts = flow.limit_violations(case("electrical_clean.rpt"), "electrical")
    assert counts == {"slew": 0, "capacitance": 0, "fanout": 0}


@pytest.mark.parametrize("old, new", [
    ("max slew\n", ""),
    ("max fanout\n", "max transition\n"),
    ("-0.17 (VIOLATED)", "-0.17 VIOLATED"),
])
def test_garbled_limit_line_fails(old, new):
    text = case("electrical_violators.rpt")
    assert old in text
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.limit_violations(text.replace(old, new, 1), "electrical")


# routing and antennas

def test_clean_route():
    assert flow.route_violations(case("route_clean.txt"), "", "route") == 0


def test_route_with_shorts():
    log = case("route_short.txt")
    assert flow.route_violations(log, case("route_short_drc.rpt"), "route") == 2


def test_route_count_must_match_report():
    with pytest.raises(flow.FlowError, match="DRC report lists 0"):
        flow.route_violations(case("route_short.txt"), "", "route")


def test_route_without_count_fails():
    log = case("route_clean.txt").replace("[INFO DRT-0199]", "[INFO DRT-0267]")
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(log, "", "route")


def test_antenna_violations():
    assert flow.antenna_violations(case("report.txt"), "antennas") == 0
    text = case("report.txt").replace("Found 0 net violations", "Found 3 net violations")
    assert flow.antenna_violations(text, "antennas") == 3


def test_missing_antenna_count_fails():
    text = case("report.txt").replace("[INFO ANT-0002]", "[INFO ANT-0000]")
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(text, "antennas")


# cells

def test_cell_count():
    assert flow.cell_count(case("cells.rpt"), "cells") == 643 - 371 - 54


@pytest.mark.parametrize("old, new", [
    ("  Total                                   643    4692.00\n", ""),
    ("  Sequential cell                          53", "  Sequential cell                          fifty-three"),
])
def test_garbled_cell_report_fails(old, new):
    text = case("cells.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.cell_count(text.replace(old, new), "cells")


# reports on disk

def work_folder(tmp_path):
    """A work folder laid out as the flow leaves it, from the extracts."""
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    figures = tmp_path / "figures"
    for folder in (logs, reports, figures):
        folder.mkdir(parents=True)
    shutil.copy(FLOW_CASES / "route_clean.txt", logs / "5_2_route.log")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(FLOW_CASES / "report.txt", tmp_path / "report.log")
    for name in ("setup", "hold", "arrival_max", "arrival_min", "cells"):
        shutil.copy(FLOW_CASES / f"{name}.rpt", figures / f"{name}.rpt")
    for corner in ("slow", "fast"):
        shutil.copy(FLOW_CASES / "electrical_clean.rpt", figures / f"electrical_{corner}.rpt")
    return tmp_path


def test_figures_from_reports(tmp_path):
    found = flow.figures(flow.collect_reports(work_folder(tmp_path)))
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == Decimal("0.136")
    assert found["hold_slack_ns"] == Decimal("0.189")
    assert found["logic_min_ns"] == Decimal("0.478")
    assert found["logic_max_ns"] == Decimal("1.864")
    assert found["cells"] == 218


def test_violations_are_summed(tmp_path):
    work = work_folder(tmp_path)
    shutil.copy(FLOW_CASES / "electrical_violators.rpt", work / "figures" / "electrical_slow.rpt")
    found = flow.figures(flow.collect_reports(work))
    assert found["slew_violations_slow"] == 3
    assert found["violations"] == 8


@pytest.mark.parametrize("path", [
    "figures/setup.rpt",
    "figures/electrical_fast.rpt",
    "report.log",
    f"logs/{flow.PLATFORM}/{flow.DESIGN}/base/5_2_route.log",
    f"reports/{flow.PLATFORM}/{flow.DESIGN}/base/5_route_drc.rpt",
])
def test_missing_report_fails(tmp_path, path):
    work = work_folder(tmp_path)
    (work / path).unlink()
    with pytest.raises(flow.FlowError, match="is missing"):
        flow.collect_reports(work)


# delays for the transistor benches

def test_delays_are_rounded_outwards():
    text = flow.delays_text(Decimal("0.478"), Decimal("1.861"))
    assert text.splitlines()[1] == ".param t_logic_min=0.47n t_logic_max=1.87n"
    text = flow.delays_text(Decimal("0.470"), Decimal("1.860"))
    assert text.splitlines()[1] == ".param t_logic_min=0.47n t_logic_max=1.86n"


def test_current_delays_pass():
    text = flow.delays_text(Decimal("0.478"), Decimal("1.864"))
    flow.check_delays(text, Decimal("0.471"), Decimal("1.869"))


@pytest.mark.parametrize("logic_min, logic_max", [("0.468", "1.864"), ("0.478", "1.871")])
def test_stale_delays_fail(logic_min, logic_max):
    text = flow.delays_text(Decimal("0.478"), Decimal("1.864"))
    with pytest.raises(flow.FlowError, match="make logic-delays"):
        flow.check_delays(text, Decimal(logic_min), Decimal(logic_max))


def test_edited_delays_fail():
    text = flow.delays_text(Decimal("0.478"), Decimal("1.864")).replace("Do not edit.", "")
    with pytest.raises(flow.FlowError, match="make logic-delays"):
        flow.check_delays(text, Decimal("0.478"), Decimal("1.864"))


def test_committed_delays_are_readable():
    lines = flow.DELAYS.read_text().splitlines()
    assert lines[0] == flow.DELAYS_HEADER
    assert flow.DELAYS_PARAM.match(lines[1])
    assert len(lines) == 2



def run_bench(monkeypatch, tmp_path, delays, arguments=(), missing=None):
    """main() on the extracts, with the flow itself left out."""
    work = work_folder(tmp_path / "work")
    if missing:
        (work / missing).unlink()
    collect = flow.collect_reports
    monkeypatch.setattr(flow, "run_flow", lambda folder: None)
    monkeypatch.setattr(flow, "collect_reports", lambda folder: collect(work))
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setattr(flow, "DELAYS", tmp_path / "logic_delays.spice")
    if delays is not None:
        flow.DELAYS.write_text(delays)
    monkeypatch.setattr("sys.argv", ["flow.py", *arguments])
    return flow.main()


def test_bench_passes_with_current_delays(monkeypatch, tmp_path, capsys):
    text = flow.delays_text(Decimal("0.478"), Decimal("1.864"))
    assert run_bench(monkeypatch, tmp_path, text) == 0
    assert "logic_max_ns = 1.864" in capsys.readouterr().out


@pytest.mark.parametrize("delays", [
    "* Generated by scripts/flow.py from the routed logic (make logic-delays). Do not edit.\n"
    ".param t_logic_min=0.46n t_logic_max=1.87n\n",
    None,
])
def test_bench_fails_with_stale_or_missing_delays(monkeypatch, tmp_path, capsys, delays):
    assert run_bench(monkeypatch, tmp_path, delays) == 1
    assert "make logic-delays" in capsys.readouterr().out


def test_write_delays(monkeypatch, tmp_path):
    assert run_bench(monkeypatch, tmp_path, None, ["--write-delays"]) == 0
    assert flow.DELAYS.read_text() == flow.delays_text(Decimal("0.478"), Decimal("1.864"))


def test_missing_report_fails_the_bench(monkeypatch, tmp_path, capsys):
    text = flow.delays_text(Decimal("0.478"), Decimal("1.864"))
    assert run_bench(monkeypatch, tmp_path, text, missing="figures/hold.rpt") == 1
    output = capsys.readouterr().out
    assert "hold.rpt is missing" in output
    assert " = " not in output
