"""Parsing in the sizing-table scripts."""

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
import delay_tables  # noqa: E402
import gmid_tables  # noqa: E402


def write_sweep(path, gate, currents):
    rows = []
    for k, vg in enumerate(gate):
        row = [vg, vg]
        for current in currents:
            row += [vg, current[k]]
        rows.append(row)
    np.savetxt(path, rows)


def test_sweep_columns(tmp_path):
    gate = np.linspace(0, 1.8, 5)
    first, second = gate * 1e-6, -gate * 3e-6
    path = tmp_path / "sweep.txt"
    write_sweep(path, gate, [first, second])
    vg, currents = gmid_tables.read(path, 2)
    assert np.allclose(vg, gate)
    assert np.allclose(currents[:, 0], first)
    assert np.allclose(currents[:, 1], second)


def test_sweep_with_a_column_missing_fails(tmp_path):
    gate = np.linspace(0, 1.8, 5)
    path = tmp_path / "sweep.txt"
    write_sweep(path, gate, [gate * 1e-6])
    with pytest.raises(ValueError):
        gmid_tables.read(path, 2)


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("0 0 0 1e-6\n0.5 0.5 0.5 oops\n")
    with pytest.raises(ValueError):
        gmid_tables.read(path, 1)


def test_measures_read_in_any_order():
    text = "r_buf_2_5           =  8.2e-11 targ= 1e-9 trig= 9e-10\nf_buf_2_5 = 1.03e-10\n"
    values = delay_tables.parse_measures(text, ["f_buf_2_5", "r_buf_2_5"])
    assert values["r_buf_2_5"] == pytest.approx(8.2e-11)
    assert values["f_buf_2_5"] == pytest.approx(1.03e-10)


def test_failed_or_missing_measure_fails():
    with pytest.raises(ValueError):
        delay_tables.parse_measures("meas tran r_inv_1_5 trig ... failed!\n", ["r_inv_1_5"])
    with pytest.raises(ValueError):
        delay_tables.parse_measures("r_inv_1_5 = 3e-11\n", ["r_inv_1_5", "f_inv_1_5"])
