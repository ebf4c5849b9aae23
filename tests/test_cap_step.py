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


CODES = [0, 1, 2, 3, 4, 31, 32, 63, 64, 127, 128, 254, 255]
UNITS = ".param n0=1 n1=2 n2=4 n3=8 n4=16 n5=32 n6=64 n7=128"


def ideal(units):
    """Capacitance in fF of the ideal array of tests/cases/cap_step_codes.sp at each code."""
    return {code: 200 + 20 * sum(units[bit] for bit in range(8) if code >> bit & 1)
            for code in CODES}


def run_codes(run_case, units, replace=None):
    line = ".param " + " ".join(f"n{bit}={units[bit]}" for bit in range(8))
    return figures(run_case("cap_step_codes.sp", {UNITS: line, **(replace or {})}))


@pytest.mark.parametrize("units, worst", [
    ([1, 2, 4, 8, 16, 32, 64.3, 128.9], "step_127_128_lsb"),
    ([1, 2, 4, 8, 16, 32, 64.6, 128.9], "step_63_64_lsb"),
])
def test_steps_and_worst(run_case, units, worst):
    result = run_codes(run_case, units)
    c = ideal(units)
    lsb = (c[255] - c[0]) / 255
    deviations = {}
    for code in CODES:
        if code + 1 in c:
            name = f"step_{code}_{code + 1}_lsb"
            expected = (c[code + 1] - c[code]) / lsb
            assert result[name] == pytest.approx(expected, abs=0.01), name
            deviations[name] = abs(expected - 1)
    assert max(deviations, key=deviations.get) == worst
    assert result["step_dev_max_lsb"] == pytest.approx(deviations[worst], abs=0.01)
    assert result["p_units"] == pytest.approx(200 / lsb, abs=0.02)


def test_slot_too_short_fails(run_case):
    output = run_case("cap_step_codes.sp", {"Iramp vdd ramp dc 10u": "Iramp vdd ramp dc 2u"})
    assert "Error: cap_step" in output
    assert not figures(output).keys() & {"lsb_ff", "step_dev_max_lsb", "step_0_1_lsb"}


def test_missing_full_code_fails(run_case):
    output = run_case("cap_step_codes.sp", {"let codes[12] = 255": "let codes[12] = 253"})
    assert "Error: cap_step" in output
    assert not figures(output).keys() & {"lsb_ff", "step_dev_max_lsb"}
