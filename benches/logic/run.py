#!/usr/bin/env python3
"""Logic bench: builds and runs the Icarus testbenches around the model and prints their figures."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["rtl/tauheat_digital.sv", "rtl/tauheat_ctrl.sv", "rtl/tauheat_count.sv",
           "model/tauheat_analog.sv", "model/tauheat_model.sv"]

# testbench, and the results it must print with the figure each one gives
BENCHES = [
    ("tauheat_logic_tb", {"checks": None, "count_error": None, "failures": "failures"}),
    ("tauheat_reset_tb", {"samples": None, "reset_unknowns": "reset_unknowns"}),
]

RESULT = re.compile(r"^result (\w+)(?: (\S+))?\s*$")


class BenchError(Exception):
    pass


def parse_results(text, names):
    """Values of the 'result NAME VALUE' lines of a testbench, which must end with 'result end'.

    Every name must appear once with a number, no other result may appear, and nothing may follow
    the end line. A count (every name but count_error) must be a whole number.
    """
    found = {}
    ended = False
    for line in text.splitlines():
        if not line.startswith("result"):
            continue
        if ended:
            raise BenchError(f"result after the end line: {line!r}")
        match = RESULT.match(line)
        if match is None:
            raise BenchError(f"garbled result line: {line!r}")
        name, value = match.groups()
        if name == "end" and value is None:
            ended = True
            continue
        if name not in names:
            raise BenchError(f"unexpected result: {line!r}")
        if name in found:
            raise BenchError(f"result {name} printed twice")
        if value is None:
            raise BenchError(f"result {name} has no value")
        try:
            number = int(value) if name != "count_error" else float(value)
        except ValueError:
            raise BenchError(f"result {name} is not a number: {value!r}") from None
        if isinstance(number, int) and number < 0:
            raise BenchError(f"result {name} is negative: {number}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing results: " + ", ".join(missing))
    if not ended:
        raise BenchError("the testbench did not print its end line")
    return found


def run_bench(top, names, build):
    image = build / f"{top}.vvp"
    sources = [str(ROOT / source) for source in SOURCES]
    sources.append(str(ROOT / "benches" / "logic" / f"{top}.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top,
                               "-o", str(image)] + sources,
                              capture_output=True, text=True, cwd=ROOT)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top} (exit {compiled.returncode})")

    # the model reads model/nominal.params from the project's root
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=ROOT)
    sys.stdout.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {ran.returncode})")
    return parse_results(ran.stdout, names)


def main():
    build = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    build.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for top, names in BENCHES:
            results = run_bench(top, names, build)
            for name, figure in names.items():
                if figure is not None:
                    figures[figure] = results[name]
    except (BenchError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
