"""The test-mode count measurement of the testmode bench (benches/count_frame.inc)."""

import re

import pytest


KNOWN = ".param width0=62.5n count0=10 width1=100n count1=19 valid1=1"


def count_error(output):
    found = re.findall(r"^count_error = (\S+)\s*$", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def armings(output):
    return [(float(width), int(count)) for width, count in
            re.findall(r"^arming \d+ width (\S+) ns count (\d+)\s*$", output, re.MULTILINE)]


def test_known_frames(run_case):
    output = run_case("count_known.sp")
    assert armings(output) == [(pytest.approx(62.5, abs=0.01), 10), (pytest.approx(100.0, abs=0.01), 19)]
    assert count_error(output) == pytest.approx(2.5, abs=0.01)


def test_worst_arming_in_either_order(run_case):
    swapped = ".param width0=100n count0=19 width1=62.5n count1=10 valid1=1"
    output = run_case("count_known.sp", {KNOWN: swapped})
    assert armings(output) == [(pytest.approx(100.0, abs=0.01), 19), (pytest.approx(62.5, abs=0.01), 10)]
    assert count_error(output) == pytest.approx(2.5, abs=0.01)


def test_exact_count_reads_zero(run_case):
    exact = ".param width0=50n count0=10 width1=100n count1=20 valid1=1"
    assert count_error(run_case("count_known.sp", {KNOWN: exact})) == pytest.approx(0, abs=0.01)


def test_missing_frame_is_the_worst(run_case):
    missing = ".param width0=62.5n count0=10 width1=100n count1=19 valid1=0"
    assert count_error(run_case("count_known.sp", {KNOWN: missing})) == 255


def test_missing_serial_node_fails(run_case):
    output = run_case("count_known.sp", {"Vsdo_1_7 test_sdo": "Vsdo_1_7 sdo_out", "Rsdo test_sdo": "Rsdo sdo_out"})
    assert "Error" in output
    assert count_error(output) == 255
