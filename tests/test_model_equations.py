"""The real-number model against its delay equation, on the design values in model/nominal.params."""

import math
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402

PERIOD = 500.0
SOURCES = [ROOT / "benches" / "model" / "model_codes.sv", ROOT / "model" / "tauheat_model.sv",
           ROOT / "model" / "tauheat_analog.sv", ROOT / "rtl" / "tauheat_digital.sv",
           ROOT / "rtl" / "tauheat_ctrl.sv", ROOT / "rtl" / "tauheat_count.sv"]


def read_params(path):
    params = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            params[name] = float(value)
    return params


def lag(p, slope):
    points = int(p["lag_points"])
    slopes = [p[f"lag_slope{k}_mv_ns"] for k in range(points)]
    lags = [p[f"lag{k}_ns"] for k in range(points)]
    if slope <= slopes[0]:
        return lags[0]
    if slope >= slopes[-1]:
        return lags[-1]
    for k in range(1, points):
        if slope <= slopes[k]:
            share = math.log(slope / slopes[k - 1]) / math.log(slopes[k] / slopes[k - 1])
            return lags[k - 1] + share * (lags[k] - lags[k - 1])


def expected_width(p, code, trim):
    """Heater width from the delay equation: D = t_release + C vth / I + lag(I / C)."""
    vth = p["i_ref_ua"] * PERIOD / p["c_ref_ff"]
    low = code & 255 if code < 256 else ~code & 255
    capacitance = p["c_zero_ff"] + sum(p[f"c_bit{bit}_ff"] for bit in range(8) if low >> bit & 1)
    current = p[f"i_ramp{trim}_ua"]
    crossing = p["t_release_ns"] + capacitance * vth / current + lag(p, 1000 * current / capacitance)
    onset = (p["t_release_ns"] + p["c_onset_ff"] * vth / p["i_onset_ua"]
             + lag(p, 1000 * p["i_onset_ua"] / p["c_onset_ff"]))
    if code < 256:
        start = onset + p["t_onset_rise_ns"] + p["t_heat_on_ns"]
        end = crossing + p["t_cross_fall_ns"] + p["t_heat_off_ns"]
    else:
        start = crossing + p["t_cross_rise_ns"] + p["t_heat_on_ns"]
        end = PERIOD + onset + p["t_onset_fall_ns"] + p["t_heat_off_ns"]
    return end - start


def sweep(tmp_path, params_path, trim):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    binary = tmp_path / "model_codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), f'-Pmodel_codes.PARAMS="{params_path}"']
                   + [str(source) for source in SOURCES], check=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+trim={trim}", "+model_trace"],
                          capture_output=True, text=True, cwd=tmp_path)


@pytest.mark.parametrize("trim", [16, 3])
def test_widths_follow_the_equation(tmp_path, trim):
    params_path = ROOT / "model" / "nominal.params"
    widths = bench.model_widths(bench.run_model(tmp_path, params_path, trim))
    params = read_params(params_path)
    for code in (0, 1, 37, 128, 200, 255, 256, 300, 447, 511):
        assert widths[code] == pytest.approx(expected_width(params, code, trim), abs=0.002), code


def test_missing_parameter_stops_the_model(tmp_path):
    text = (ROOT / "model" / "nominal.params").read_text()
    params_path = tmp_path / "broken.params"
    params_path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("c_bit5_ff")))
    result = sweep(tmp_path, params_path, 16)
    assert "has no c_bit5_ff" in result.stdout + result.stderr
    with pytest.raises(bench.BenchError, match="has no c_bit5_ff"):
        bench.run_model(tmp_path, params_path, 16)


def test_sweep_without_trim_fails(tmp_path):
    binary = tmp_path / "model_codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    f'-Pmodel_codes.PARAMS="{ROOT / "model" / "nominal.params"}"']
                   + [str(source) for source in SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)
    assert "give +trim=N" in result.stdout + result.stderr
