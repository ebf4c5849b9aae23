"""Checks that the benches take from their includes: the codes that the harness drives."""

import pytest

from conftest import values

BEYOND = "Error: the run reaches clock edge beyond 40"


def stop_at(edges):
    return {"let tstop = first_edge + 39.5 * period": f"let tstop = first_edge + {edges} * period"}


# driven codes (benches/driven_codes.inc)

@pytest.mark.parametrize("edges", [0.5, 39.5, 39.55])
def test_run_within_the_driven_codes_passes(run_case, edges):
    output = run_case("driven_codes_check.sp", stop_at(edges))
    assert "checked tstop" in output
    assert "Error" not in output


@pytest.mark.parametrize("edges", [39.7, 40.6, 60])
def test_run_beyond_edge_40_fails(run_case, edges):
    assert BEYOND in run_case("driven_codes_check.sp", stop_at(edges))


def test_check_follows_the_period(run_case):
    # 19.9 us ends past edge 40 at 500 ns and near edge 20 at 1 us
    absolute = {"let tstop = first_edge + 39.5 * period": "let tstop = 19.9e-6"}
    assert BEYOND in run_case("driven_codes_check.sp", absolute)
    absolute["period=500n"] = "period=1u"
    assert "Error" not in run_case("driven_codes_check.sp", absolute)


def test_missing_stop_time_fails(run_case):
    output = run_case("driven_codes_check.sp", {"let tstop = first_edge + 39.5 * period": ""})
    assert "Error" in output


def test_missing_code_sources_fail(run_case):
    output = run_case("driven_codes_check.sp", {"/benches/code_sources.spice": "/benches/missing.spice"})
    assert "Error" in output

