import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


@pytest.fixture
def run_case(ngspice, tmp_path):
    """Run a deck of tests/cases with $ROOT set to the project, in the deck and its includes."""

    def run(name, replace=None):
        text = (CASES / name).read_text().replace("$ROOT", str(ROOT))
        for old, new in (replace or {}).items():
            assert old in text, f"{old!r} is not in {name}"
            text = text.replace(old, new)
        deck = tmp_path / name
        deck.write_text(text)
        result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                                cwd=tmp_path, timeout=300, env={**os.environ, "ROOT": str(ROOT)})
        return result.stdout + result.stderr

    return run


def values(output, label):
    """Values printed as 'LABEL K = V', by K."""
    found = {}
    for match in re.finditer(rf"^{label} (\d+) = (\S+)\s*$", output, re.MULTILINE):
        found[int(match.group(1))] = float(match.group(2))
    return found
