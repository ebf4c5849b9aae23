"""Measurement code of the model bench (scripts/model_bench.py)."""

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402

LSB = 500.0 / 512


def blocks(ramps=None, source=None, output=None):
    texts = [(CASES / name).read_text() for name in ("model_ramps.txt", "model_source.txt", "model_output.txt")]
    for position, change in enumerate((ramps, source, output)):
        if change:
            old, new = change
            assert old in texts[position]
            texts[position] = texts[position].replace(old, new)
    return bench.derive(*texts)


# parameters from the block runs

def test_parameters_known_answer():
    # C(code) = 200 + 20 code fF, I_ramp 8 uA at trim 16, vth 0.4 V, lag 2 + 0.004 code ns
    params, extra = blocks()
    assert params["c_zero_ff"] == pytest.approx(200.0, abs=1e-6)
    for bit in range(8):
        assert params[f"c_bit{bit}_ff"] == pytest.approx(20.0 * 2 ** bit, abs=1e-6)
    assert params["c_ref_ff"] == pytest.approx(1250.0)
    assert params["i_ref_ua"] == pytest.approx(1.0)
    assert params["c_onset_ff"] == pytest.approx(30.0)
    assert params["i_ramp0_ua"] == pytest.approx(6.4)
    assert params["i_ramp31_ua"] == pytest.approx(9.5)
    assert extra["vth_v"] == pytest.approx(0.4)
    assert extra["onset_lag_ns"] == pytest.approx(1.8)
    assert (params["t_settle_ns"], params["t_release_ns"]) == (3.4, 6.5)
    assert (params["t_onset_rise_ns"], params["t_onset_fall_ns"]) == (0.6, 0.56)
    assert (params["t_cross_rise_ns"], params["t_cross_fall_ns"]) == (0.54, 0.55)
    assert (params["t_heat_on_ns"], params["t_heat_off_ns"]) == (1.0, 1.5)


def test_lag_table_runs_from_the_slowest_ramp():
    params, _ = blocks()
    assert params["lag_points"] == 10
    slopes = [params[f"lag_slope{point}_mv_ns"] for point in range(10)]
    assert slopes == sorted(slopes)
    # code 255 is the slowest ramp, code 0 the fastest
    assert slopes[0] == pytest.approx(8000.0 / 5300.0)
    assert params["lag0_ns"] == pytest.approx(3.02)
    assert slopes[-1] == pytest.approx(8000.0 / 200.0)
    assert params["lag9_ns"] == pytest.approx(2.0)


def test_a_bit_twice_its_weight_fails():
    with pytest.raises(bench.BenchError, match="c_bit3_ff"):
        blocks(ramps=("ramp_ns 24.5 done_ns 26.532", "ramp_ns 32.5 done_ns 34.532"))


def test_release_after_the_crossing_fails():
    with pytest.raises(bench.BenchError, match="c_zero_ff"):
        blocks(ramps=("slot 0 code 0 release_ns 6.5", "slot 0 code 0 release_ns 26.5"))


def test_trim_that_lowers_the_current_fails():
    with pytest.raises(bench.BenchError, match="i_ramp5_ua"):
        blocks(source=("trim 5 i_ramp_ua 6.9 ", "trim 5 i_ramp_ua 6.7 "))


@pytest.mark.parametrize("change, message", [
    (("slot 7 code 64 ", "slot 7 code 65 "), "slot 7 ran code 65"),
    (("vth_v 0.4\nslot 9", "vth_v\nslot 9"), "cannot read the line"),
    (("slot 9 code 255 release_ns 6.5 onset_release_ns 6.4 ramp_ns 271.5 done_ns 274.52 onset_ramp_ns 18.5 onset_ns 20.3 vth_v 0.4\n", ""), "expected slots 0 to 9"),
    (("done_ns 82.756", "done_ns -1E+09"), "lag at code 64"),
    (("window_ns = 500", "window_ns = nan"), "window_ns"),
    (("i_ref_ua = 1\n", ""), "i_ref_ua"),
])
def test_garbled_or_missing_ramp_lines_fail(change, message):
    with pytest.raises(bench.BenchError, match=message):
        blocks(ramps=change)


@pytest.mark.parametrize("change, message", [
    (("heat_off_ns = 1.5\n", ""), "heat_off_ns"),
    (("cross_fall_ns = 0.55", "cross_fall_ns = 0.55 ns"), "cross_fall_ns"),
    (("heat_on_ns = 1\n", "heat_on_ns = 1\nheat_on_ns = 1\n"), "heat_on_ns"),
])
def test_garbled_or_missing_output_lines_fail(change, message):
    with pytest.raises(bench.BenchError, match=message):
        blocks(output=change)


def test_missing_trim_code_fails():
    with pytest.raises(bench.BenchError, match="trim codes 0 to 31"):
        blocks(source=("trim 12 i_ramp_ua 7.6 i_ref_ua 1 i_onset_ua 1\n", ""))


def test_params_file_round_trip(tmp_path):
    params, _ = blocks()
    path = tmp_path / "model.params"
    bench.write_params(path, params, "tt")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    read = {name: value for name, value in (line.split() for line in lines)}
    assert read["lag_points"] == "10"
    assert float(read["c_bit7_ff"]) == pytest.approx(2560.0)
    assert len(read) == len(params)


# whole-circuit figures

WHOLE = """trim search: bracketed, kept trim 17
trim_code = 17
duty_64_pct = 12.9
duty_192_pct = 37.8
duty_320_pct = 62.3
duty_448_pct = 87.6
"""


def test_transistor_duties():
    trim, duties = bench.transistor_duties(WHOLE)
    assert trim == 17
    assert duties == {64: 12.9, 192: 37.8, 320: 62.3, 448: 87.6}


@pytest.mark.parametrize("old, new", [
    ("trim_code = 17", "trim_code = -1"),
    ("trim_code = 17", "trim_code = 16.5"),
    ("duty_320_pct = 62.3\n", ""),
    ("duty_448_pct = 87.6", "duty_448_pct = -1"),
    ("duty_64_pct = 12.9", "duty_64_pct = "),
])
def test_transistor_duties_fail(old, new):
    with pytest.raises(bench.BenchError):
        bench.transistor_duties(WHOLE.replace(old, new))


def test_agreement_picks_the_worst_in_either_order():
    transistor = {64: 12.5, 192: 37.5, 320: 62.5, 448: 87.5}
    model = {64: 12.9, 192: 37.5, 320: 61.8, 448: 87.5}
    assert bench.agreement_pct(model, transistor) == pytest.approx(0.7)
    model = {64: 13.2, 192: 37.5, 320: 62.1, 448: 87.5}
    assert bench.agreement_pct(model, transistor) == pytest.approx(0.7)
    # the sign of a difference does not matter
    assert bench.agreement_pct(transistor, model) == pytest.approx(0.7)


# DNL

def ideal():
    return [5.0 + code * LSB for code in range(512)]


def test_dnl_of_an_ideal_line_is_zero():
    assert bench.dnl_lsb(ideal()) == pytest.approx(0.0, abs=1e-9)


def test_dnl_known_steps_in_either_order():
    widths = ideal()
    for code in range(101, 512):
        widths[code] += LSB            # step 100 to 101 of 2 LSB
    for code in range(301, 512):
        widths[code] -= 0.6 * LSB      # step 300 to 301 of 0.4 LSB
    assert bench.dnl_lsb(widths) == pytest.approx(1.0)
    widths = ideal()
    for code in range(101, 512):
        widths[code] -= 0.6 * LSB
    for code in range(301, 512):
        widths[code] += LSB
    assert bench.dnl_lsb(widths) == pytest.approx(1.0)


def test_dnl_counts_a_falling_step():
    widths = ideal()
    widths[40] = widths[39] - LSB      # 39 to 40 falls by one LSB, 40 to 41 rises by 3
    assert bench.dnl_lsb(widths) == pytest.approx(2.0)


def test_dnl_leaves_out_the_junction_only():
    widths = ideal()
    for code in range(256, 512):
        widths[code] += 3 * LSB
    assert bench.dnl_lsb(widths) == pytest.approx(0.0, abs=1e-9)
    widths[255] += 0.5 * LSB          # 254 to 255 is 1.5 LSB
    assert bench.dnl_lsb(widths) == pytest.approx(0.5)


def test_dnl_needs_every_code():
    with pytest.raises(bench.BenchError):
        bench.dnl_lsb(ideal()[:511])


# model trace

def trace(codes, widths):
    return "\n".join(f"model period {period + 6} code {code} width {width:.3f} ns duty {width / 5:.4f} %"
                     for period, (code, width) in enumerate(zip(codes, widths))) + "\n"


def test_model_widths_takes_the_sweep():
    codes = [0, 0] + list(range(512)) + [0, 0]
    widths = [1.0, 1.0] + [1.0 + code for code in range(512)] + [1.0, 1.0]
    found = bench.model_widths("VCD info: nothing\n" + trace(codes, widths))
    assert found[0] == 1.0 and found[511] == 512.0 and len(found) == 512


@pytest.mark.parametrize("codes", [
    list(range(511)),
    list(range(200)) + [201, 200] + list(range(202, 512)),
    list(range(512)) + list(range(512)),
])
def test_model_widths_without_one_clean_sweep_fails(codes):
    with pytest.raises(bench.BenchError, match="one sweep"):
        bench.model_widths(trace(codes, [1.0] * len(codes)))


def test_model_widths_garbled_line_fails():
    text = trace(list(range(512)), [1.0] * 512).replace("code 17 width 1.000 ns", "code 17 width ns")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.model_widths(text)


def test_ngspice_error_line_fails():
    with pytest.raises(bench.BenchError, match="out of interval"):
        bench.check_log("ramps", "slot 0 code 0\nError: measure  done_rise  when(WHEN) : out of interval\n")
    bench.check_log("ramps", "Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n")
