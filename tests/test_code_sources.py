"""The code pins of the benches (benches/code_sources.spice, from scripts/make_code_sources.py)."""

import pathlib
import subprocess
import sys

from conftest import ROOT, values


def test_each_edge_takes_its_code(run_case):
    codes = values(run_case("code_sources_check.sp"), "code")
    assert codes == {4: 0, 5: 511, 6: 256, 7: 255, 8: 170, 9: 85}


def test_codes_follow_the_period(run_case):
    codes = values(run_case("code_sources_check.sp", {"period=500n": "period=1u"}), "code")
    assert codes == {4: 0, 5: 511, 6: 256, 7: 255, 8: 170, 9: 85}


def test_committed_file_is_generated(tmp_path):
    target = tmp_path / "code_sources.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "make_code_sources.py"), "--out", str(target)],
                   check=True)
    assert target.read_text() == (ROOT / "benches" / "code_sources.spice").read_text()
