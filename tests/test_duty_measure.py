"""The per-period duty measurement of the benches (benches/duty_per_period.inc)."""

import pytest

from conftest import values

KNOWN = [10.0, 60.0, 0.0, 99.79]


def test_known_waveform(run_case):
    duty = values(run_case("duty_known.sp"), "duty")
    assert sorted(duty) == [0, 1, 2, 3]
    for index, expected in enumerate(KNOWN):
        assert duty[index] == pytest.approx(expected, abs=0.02)


def test_polarity_is_heater_low(run_case):
    duty = values(run_case("duty_inverted.sp"), "duty")
    for index, expected in enumerate(KNOWN):
        assert duty[index] == pytest.approx(100 - expected, abs=0.02)
        assert abs(duty[index] - expected) > 1 or expected == 50


def test_missing_heater_node_fails(run_case):
    output = run_case("duty_missing.sp")
    assert "Error" in output
    assert all(value < 0 for value in values(output, "duty").values())
