"""The trim search of the benches (benches/trim_search.inc) on a behavioural ramp."""

import math
import re

import pytest

HALF_NS = 250.0
KNOWN = ".param i0=1.8u i1=0 tx=0 vth=0.5"


def plant(i0, i1=0.0):
    """Onset-to-crossing time of the stub in ns at each trim code."""
    return [1e9 * (0.5e-12 / (i0 * (0.8 + 0.4 * code / 31) + i1)) - 2.9 for code in range(32)]


def estimate(i0, i1=0.0):
    widths = plant(i0, i1)
    gain = (0.8 + 0.4 * 16 / 31) * (widths[16] + 2.9) / (HALF_NS + 2.9)
    return min(31, max(0, math.floor((gain - 0.8) * 31 / 0.4 + 0.5)))


def closest(i0, i1=0.0):
    widths = plant(i0, i1)
    return min(range(32), key=lambda code: abs(widths[code] - HALF_NS))


def search(output):
    periods = [(int(trim), float(width)) for trim, width in
               re.findall(r"^trim search period \d+: trim (\d+) width (\S+) ns\s*$", output, re.MULTILINE)]
    law = re.findall(r"^trim search: the 1/I law gives trim (\d+)\s*$", output, re.MULTILINE)
    kept = re.findall(r"^trim_code = (\S+)\s*$", output, re.MULTILINE)
    assert len(kept) == 1, output[-2000:]
    return periods, [int(code) for code in law], float(kept[0])


def run_plant(run_case, i0, i1="0"):
    return run_case("trim_search_plant.sp", {KNOWN: f".param i0={i0} i1={i1} tx=0 vth=0.5"})


def test_known_answer(run_case):
    output = run_case("trim_search_plant.sp")
    periods, law, kept = search(output)
    assert "Error" not in output
    assert len(periods) == 5
    assert law == [estimate(1.8e-6)] == [23]
    assert kept == closest(1.8e-6) == 23
    assert "bracketed, kept trim 23" in output
    # each printed width follows the plant, so a factor of 2 or a wrong edge shows
    widths = plant(1.8e-6)
    for trim, width in periods:
        assert width == pytest.approx(widths[trim], abs=0.1)
    assert periods[-1][0] == 23


@pytest.mark.parametrize("i0, i1, first, best, visited", [
    ("1.4u", "0.35u", 26, 28, [16, 26, 27, 28, 29]),
    ("1.6u", "0.55u", 9, 7, [16, 9, 8, 7, 7]),
])
def test_first_estimate_two_codes_off(run_case, i0, i1, first, best, visited):
    current, offset = float(i0[:-1]) * 1e-6, float(i1[:-1]) * 1e-6
    assert estimate(current, offset) == first
    assert closest(current, offset) == best
    output = run_plant(run_case, i0, i1)
    periods, law, kept = search(output)
    assert "Error" not in output
    assert law == [first]
    assert kept == best
    assert "bracketed" in output
    assert [trim for trim, _ in periods] == visited


@pytest.mark.parametrize("i0, rail", [("1.3u", 31), ("2.5u", 0)])
def test_target_beyond_a_rail(run_case, i0, rail):
    output = run_plant(run_case, i0)
    periods, _, kept = search(output)
    assert "Error" not in output
    assert f"the target lies beyond the trim rail, kept trim {rail}" in output
    assert kept == rail
    assert periods[-1][0] == rail


def test_count_runs_out_and_keeps_the_best_seen(run_case):
    # the 1/I law gives 26 and the answer is 30, so five periods see 16, 26, 27, 28 and 29
    assert (estimate(1.2e-6, 0.55e-6), closest(1.2e-6, 0.55e-6)) == (26, 30)
    output = run_plant(run_case, "1.2u", "0.55u")
    periods, _, kept = search(output)
    assert [trim for trim, _ in periods] == [16, 26, 27, 28, 29]
    assert "no bracket within 5 periods, kept the best trim 29" in output
    assert kept == 29


def test_no_crossing_fails(run_case):
    output = run_case("trim_search_plant.sp", {KNOWN: ".param i0=1.8u i1=0 tx=0 vth=5"})
    assert "Error: trim search period 6 has no release, onset or crossing" in output
    assert search(output)[2] == -1


def test_missing_onset_fails(run_case):
    output = run_case("trim_search_plant.sp", {"Ronset onset_src onset 10": "Ronset onset_src moved 10"})
    assert "Error" in output
    assert search(output)[2] == -1
