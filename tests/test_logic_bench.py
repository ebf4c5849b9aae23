"""Result parsing of the logic bench's runner (benches/logic/run.py)."""

import importlib.util

import pytest

from conftest import CASES, ROOT

SPEC = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

LOGIC = {"checks": None, "count_error": None, "failures": "failures"}
RESET = {"samples": None, "reset_unknowns": "reset_unknowns"}


def logic_output():
    return (CASES / "logic_bench_failures.txt").read_text()


def test_known_logic_output():
    results = run.parse_results(logic_output(), LOGIC)
    assert results == {"checks": 2403, "count_error": pytest.approx(99.539), "failures": 2}


def test_known_reset_output():
    text = (CASES / "logic_bench_reset.txt").read_text()
    assert run.parse_results(text, RESET) == {"samples": 288, "reset_unknowns": 1}


@pytest.mark.parametrize("old, new", [
    ("result failures 2\n", ""),
    ("result end\n", ""),
    ("result failures 2\n", "result failures two\n"),
    ("result failures 2\n", "result failures\n"),
    ("result failures 2\n", "result failures 2 checks\n"),
    ("result failures 2\n", "result failures -2\n"),
    ("result failures 2\n", "result failures 2.5\n"),
    ("result failures 2\n", "result failures 2\nresult failures 0\n"),
    ("result failures 2\n", "result failures 2\nresult passes 3\n"),
    ("result end\n", "result end\nresult failures 0\n"),
])
def test_missing_or_garbled_result_fails(old, new):
    text = logic_output()
    assert old in text
    with pytest.raises(run.BenchError):
        run.parse_results(text.replace(old, new), LOGIC)


def test_empty_output_fails():
    with pytest.raises(run.BenchError):
        run.parse_results("", RESET)


def test_missing_source_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(run, "SOURCES", run.SOURCES + ["rtl/no_such_module.sv"])
    assert run.main() != 0
    output = capsys.readouterr().out
    assert "Error: iverilog failed" in output
    assert "failures =" not in output
