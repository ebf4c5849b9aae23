"""The ramp-capacitance measurement of the cap_array bench (benches/cap_step.inc)."""

import re

import pytest

KNOWN = ".param n7=128"


def figures(output):
    found = dict(re.findall(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_ideal_array(run_case):
    result = figures(run_case("cap_step_known.sp"))
    assert result["c0_ff"] == pytest.approx(200, abs=1)
    assert result["c127_ff"] == pytest.approx(2740, abs=5)
    assert result["c128_ff"] == pytest.approx(2760, abs=5)
    assert result["c255_ff"] == pytest.approx(5300, abs=10)
    assert result["lsb_ff"] == pytest.approx(20, abs=0.05)
    assert result["p_units"] == pytest.approx(10, abs=0.05)
    assert result["step_127_128_lsb"] == pytest.approx(1, abs=0.02)


def test_heavy_top_bit(run_case):
    result = figures(run_case("cap_step_known.sp", {KNOWN: ".param n7=130"}))
    assert result["step_127_128_lsb"] == pytest.approx(60 / (5140 / 255), abs=0.02)


def test_light_top_bit_is_negative(run_case):
    result = figures(run_case("cap_step_known.sp", {KNOWN: ".param n7=126"}))
    assert result["step_127_128_lsb"] == pytest.approx(-20 / (5060 / 255), abs=0.02)


def test_falling_ramp_fails(run_case):
    output = run_case("cap_step_known.sp", {"Iramp vdd ramp": "Iramp ramp vdd"})
    assert "Error: cap_step" in output
    assert not figures(output).keys() & {"c0_ff", "lsb_ff", "step_127_128_lsb"}


def test_missing_ramp_node_fails(run_case):
    output = run_case("cap_step_known.sp", {"Iramp vdd ramp": "Iramp vdd charge"})
    assert "Error: cap_step" in output
    assert not figures(output).keys() & {"c0_ff", "lsb_ff", "step_127_128_lsb"}
