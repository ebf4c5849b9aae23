"""The per-period duty measurement of the benches (benches/duty_per_period.inc)."""

import pytest

from conftest import values

KNOWN = [10.0, 0.0, 60.0, 99.7, 20.0]
INVERTED = [90.0, 100.0, 40.1, 0.2, 80.0]
HALVES = [49.8, 50.0, 50.0]


def duties(output, count):
    duty = values(output, "duty")
    assert sorted(duty) == list(range(count)), output[-2000:]
    return [duty[index] for index in range(count)]


def test_known_waveform(run_case):
    assert duties(run_case("duty_known.sp"), 5) == pytest.approx(KNOWN, abs=0.01)


def test_upper_half_keeps_its_tail(run_case):
    # a window from 1 ns after each tap reads 49.7% in period 2
    assert duties(run_case("duty_halves.sp"), 3) == pytest.approx(HALVES, abs=0.01)


def test_split_follows_the_turn_on_delay(run_case):
    output = run_case("duty_known.sp", {"let heater_delay = 2e-9": "let heater_delay = 4e-9"})
    assert duties(output, 5) == pytest.approx([10.0, 0.0, 60.0, 100.1, 19.6], abs=0.01)


def test_polarity_is_heater_low(run_case):
    duty = duties(run_case("duty_inverted.sp"), 5)
    assert duty == pytest.approx(INVERTED, abs=0.01)
    assert all(abs(value - known) > 1 for value, known in zip(duty, KNOWN))


def test_missing_heater_node_fails(run_case):
    output = run_case("duty_missing.sp")
    assert "Error" in output
    assert all(value < 0 for value in values(output, "duty").values())


def test_pulse_without_an_end_fails(run_case):
    output = run_case("duty_halves.sp", {"1562.45n 0 1562.55n 5 1700n 5)": "1700n 0)"})
    assert "Error" in output
    assert duties(output, 3) == [-1, -1, -1]


def test_missing_onset_tap_fails(run_case):
    output = run_case("duty_halves.sp", {"Vonset onset 0": "Vonset onset_moved 0",
                                         "Ronset onset 0": "Ronset onset_moved 0"})
    assert "Error" in output
    assert duties(output, 3) == [-1, -1, -1]


def test_no_lower_half_pulse_is_still_measured(run_case):
    output = run_case("duty_no_lower.sp")
    assert "Error" not in output
    assert "split at the onset" in output
    assert duties(output, 3) == pytest.approx([0.0, 97.6, 100.2], abs=0.01)


def test_blank_periods_before_the_first_onset(run_case):
    # the offset is taken from the edge before the first onset, not from first_period's edge
    output = run_case("duty_blank_onset.sp")
    assert "Error" not in output
    assert duties(output, 4) == pytest.approx([0.0, 0.0, 20.0, 10.0], abs=0.01)


def test_onset_far_from_its_edge_fails(run_case):
    output = run_case("duty_blank_onset.sp", {"1059.95n": "1209.95n"})
    assert "Error" in output
    assert duties(output, 4) == [-1, -1, -1, -1]
