"""The includes of the benches beside the duty measurement: driven codes and the reset hold."""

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


# reset while the heater is on (benches/reset_hold.inc)

GLITCHES = ("1004n 0 1004.1n 5\n+ 1999.95n 5 2000.05n 0 2029.95n 0 2030.05n 5\n"
            "+ 2999.95n 5 3000.05n 0 3089.95n 0 3090.05n 5")


def figure(output, name):
    found = [float(line.split("=")[1]) for line in output.splitlines()
             if line.startswith(f"{name} = ")]
    assert len(found) == 1, output[-2000:]
    return found[0]


def test_reset_known_waveform(run_case):
    output = run_case("reset_hold_known.sp")
    assert "Error" not in output
    assert figure(output, "reset_off_ns") == pytest.approx(3.55, abs=0.01)
    assert figure(output, "reset_duty_pct") == pytest.approx(4.005, abs=0.01)


def test_reset_without_glitches_reads_zero(run_case):
    output = run_case("reset_hold_known.sp", {GLITCHES: "1010n 0 1010.1n 5"})
    assert "Error" not in output
    assert figure(output, "reset_off_ns") == pytest.approx(9.55, abs=0.01)
    assert figure(output, "reset_duty_pct") == 0


def test_heater_on_through_the_reset_fails(run_case):
    output = run_case("reset_hold_known.sp", {GLITCHES: "4050n 0 4050.1n 5"})
    assert "Error: the heater stays on through the reset" in output
    assert figure(output, "reset_off_ns") == pytest.approx(3000, abs=0.01)
    assert figure(output, "reset_duty_pct") == pytest.approx(100, abs=0.01)


@pytest.mark.parametrize("change", [
    {"1004n 0 1004.1n 5": "990n 0 990.1n 5"},
    {"Vrst rst_n": "Vrst rst_moved", "Rrst rst_n": "Rrst rst_moved"},
    {"4000n 0 4001n 1.8": "4000n 0 4001n 0"},
])
def test_reset_without_a_heater_pulse_or_reset_edges_fails(run_case, change):
    output = run_case("reset_hold_known.sp", change)
    assert "Error" in output
    assert figure(output, "reset_off_ns") == 1e6
    assert figure(output, "reset_duty_pct") == 100
