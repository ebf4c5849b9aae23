#!/usr/bin/env python3
"""Model bench: model parameters from block runs, the model over every code, and its agreement
with the whole circuit on transistors at one corner."""

import math
import os
import pathlib
import re
import subprocess
import sys
import threading

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

PERIOD_NS = 500.0
CODES = 512
LSB_NS = PERIOD_NS / CODES
COMPARED_CODES = (64, 192, 320, 448)
SLOT_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
SEARCH_TRIM = 16

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set xtrtol=3
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# reading ngspice output

def figure(text, name):
    """The one value printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one line '{name} = value', found {len(found)}")
    return number(name, found[0])


def number(name, text):
    if not re.fullmatch(NUMBER, text):
        raise BenchError(f"{name}: cannot read '{text}' as a number")
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{name}: {text} is not finite")
    return value


def records(text, label, keys):
    """Lines 'label K key1 v1 key2 v2 ...', as a dict from K to a dict of floats."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) != 2 + 2 * len(keys) or not re.fullmatch(r"\d+", words[1]):
            raise BenchError(f"cannot read the line '{line.strip()}'")
        index = int(words[1])
        if index in found:
            raise BenchError(f"{label} {index} is printed twice")
        row = {}
        for position, key in enumerate(keys):
            if words[2 + 2 * position] != key:
                raise BenchError(f"expected {key} in the line '{line.strip()}'")
            row[key] = number(f"{label} {index} {key}", words[3 + 2 * position])
        found[index] = row
    return found


def check_log(name, text):
    for line in text.splitlines():
        stripped = line.strip()
        if re.match(r"(?i)error\b", stripped):
            raise BenchError(f"{name}: {stripped}")


# plausible ranges

def check_range(name, value, low, high):
    if not (low <= value <= high):
        raise BenchError(f"{name} = {value:.6g} is outside its plausible range {low:g} to {high:g}")
    return value


# parameters from the block runs

def source_currents(text):
    rows = records(text, "trim", ("i_ramp_ua", "i_ref_ua", "i_onset_ua"))
    if sorted(rows) != list(range(32)):
        raise BenchError(f"source: expected trim codes 0 to 31, found {sorted(rows)}")
    ramp = [rows[code]["i_ramp_ua"] for code in range(32)]
    for code, current in enumerate(ramp):
        check_range(f"i_ramp{code}_ua", current, 3.0, 20.0)
    for code in range(1, 32):
        if ramp[code] <= ramp[code - 1]:
            raise BenchError(f"i_ramp{code}_ua = {ramp[code]:.5g} is not above trim {code - 1}")
    i_ref = check_range("i_ref_ua", rows[SEARCH_TRIM]["i_ref_ua"], 0.4, 2.5)
    i_onset = check_range("i_onset_ua", rows[SEARCH_TRIM]["i_onset_ua"], 0.4, 2.5)
    check_range("i_ramp16_ua / i_ref_ua", ramp[SEARCH_TRIM] / i_ref, 6.0, 10.0)
    return {"i_ramp": ramp, "i_ref": i_ref, "i_onset": i_onset}


def slot_rows(text):
    keys = ("code", "release_ns", "onset_release_ns", "ramp_ns", "done_ns",
            "onset_ramp_ns", "onset_ns", "vth_v")
    rows = records(text, "slot", keys)
    if sorted(rows) != list(range(len(SLOT_CODES))):
        raise BenchError(f"ramps: expected slots 0 to {len(SLOT_CODES) - 1}, found {sorted(rows)}")
    for slot, code in enumerate(SLOT_CODES):
        if rows[slot]["code"] != code:
            raise BenchError(f"ramps: slot {slot} ran code {rows[slot]['code']:g}, not {code}")
    return [rows[slot] for slot in range(len(SLOT_CODES))]


def first_slot_vth(text):
    return check_range("vth_v", slot_rows(text)[0]["vth_v"], 0.15, 0.8)


def derive(ramps_text, source_text, output_text):
    """Model parameters from the three block runs, each checked against its plausible range."""
    window_ns = check_range("window_ns", figure(ramps_text, "window_ns"), 0.99 * PERIOD_NS,
                            1.01 * PERIOD_NS)
    i_ref_window = check_range("i_ref_ua", figure(ramps_text, "i_ref_ua"), 0.4, 2.5)
    slots = slot_rows(ramps_text)
    currents = source_currents(source_text)
    i_ramp = currents["i_ramp"][SEARCH_TRIM]

    # threshold of the first slot, the one a live period sees
    vth = check_range("vth_v", slots[0]["vth_v"], 0.15, 0.8)
    params = {}
    params["t_settle_ns"] = check_range("t_settle_ns", figure(output_text, "settle_ns"), 1.0, 10.0)
    params["t_release_ns"] = check_range("t_release_ns", figure(output_text, "release_ns"),
                                         params["t_settle_ns"] + 0.5, 20.0)

    # C_ref with its charge sharing: vth = I_ref T / C_ref, uA ns / fF = V
    params["i_ref_ua"] = i_ref_window
    params["c_ref_ff"] = check_range("c_ref_ff", i_ref_window * window_ns / vth, 800.0, 2000.0)

    # ramp capacitance: C = I_ramp t / vth from the release to the ramp at vth
    capacitance = {}
    lag = {}
    for row in slots:
        code = int(row["code"])
        ramp_ns = row["ramp_ns"] - row["release_ns"]
        capacitance[code] = i_ramp * ramp_ns / row["vth_v"]
        lag[code] = row["done_ns"] - row["ramp_ns"]
        check_range(f"lag at code {code}", lag[code], -1.0, 15.0)
    params["c_zero_ff"] = check_range("c_zero_ff", capacitance[0], 100.0, 500.0)
    for bit in range(8):
        weight = capacitance[1 << bit] - capacitance[0]
        unit = 20.0 * (1 << bit)
        params[f"c_bit{bit}_ff"] = check_range(f"c_bit{bit}_ff", weight, 0.6 * unit, 1.4 * unit)
    full = params["c_zero_ff"] + sum(params[f"c_bit{bit}_ff"] for bit in range(8))
    check_range("capacitance at code 255 against the sum of the bits", capacitance[255] / full,
                0.98, 1.02)

    # replica: the same law from the main ramp's release, its lag taken from the main comparator's
    params["i_onset_ua"] = currents["i_onset"]
    onset_ramp_ns = slots[0]["onset_ramp_ns"] - slots[0]["release_ns"]
    params["c_onset_ff"] = check_range("c_onset_ff", currents["i_onset"] * onset_ramp_ns / vth, 10.0, 80.0)

    # currents at every trim, from the operating points
    # C(c) and C_ref are both taken against these currents, so only their ratios reach the model.
    # The window's own I_ref must still agree with the operating point's.
    scale = i_ref_window / currents["i_ref"]
    check_range("I_ref of the window against the operating point", scale, 0.97, 1.03)
    for code in range(32):
        params[f"i_ramp{code}_ua"] = currents["i_ramp"][code]

    # comparator lag against the ramp's slope, slopes rising
    points = sorted(((1000.0 * i_ramp / capacitance[code], lag[code]) for code in SLOT_CODES))
    params["lag_points"] = len(points)
    for index, (slope, delay) in enumerate(points):
        params[f"lag_slope{index}_mv_ns"] = slope
        params[f"lag{index}_ns"] = delay

    # pulse former and output chain
    for name, key in (("t_onset_rise_ns", "onset_rise_ns"), ("t_onset_fall_ns", "onset_fall_ns"),
                      ("t_cross_rise_ns", "cross_rise_ns"), ("t_cross_fall_ns", "cross_fall_ns")):
        params[name] = check_range(name, figure(output_text, key), 0.05, 3.0)
    params["t_heat_on_ns"] = check_range("t_heat_on_ns", figure(output_text, "heat_on_ns"), 0.2, 8.0)
    params["t_heat_off_ns"] = check_range("t_heat_off_ns", figure(output_text, "heat_off_ns"), 0.2, 8.0)

    extra = {"vth_v": vth, "onset_lag_ns": slots[0]["onset_ns"] - slots[0]["onset_ramp_ns"]}
    return params, extra


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def write_params(path, params, corner):
    lines = [f"# model parameters at {corner}, written by scripts/model_bench.py from block runs"]
    for name, value in params.items():
        lines.append(f"{name} {value:d}" if isinstance(value, int) else f"{name} {value:.6f}")
    path.write_text("\n".join(lines) + "\n")


# model in Icarus

def model_widths(text):
    """Width in ns of each code of the sweep, from the model's trace."""
    traced = []
    for line in text.splitlines():
        if not line.startswith("model period"):
            continue
        match = re.fullmatch(rf"model period (\d+) code (\d+) width ({NUMBER}) ns duty ({NUMBER}) %",
                             line.strip())
        if not match:
            raise BenchError(f"model: cannot read the line '{line.strip()}'")
        traced.append((int(match.group(2)), float(match.group(3))))
    codes = [code for code, _ in traced]
    sweep = [start for start in range(len(codes) - CODES + 1)
             if codes[start:start + CODES] == list(range(CODES))]
    if len(sweep) != 1:
        raise BenchError(f"model: expected one sweep of codes 0 to {CODES - 1}, found {len(sweep)}")
    return [width for _, width in traced[sweep[0]:sweep[0] + CODES]]


def dnl_lsb(widths, lsb_ns=LSB_NS):
    """Worst differential nonlinearity in LSB, the step from 255 to 256 left out."""
    if len(widths) != CODES:
        raise BenchError(f"DNL needs {CODES} widths, got {len(widths)}")
    return max(abs((widths[code + 1] - widths[code]) / lsb_ns - 1.0)
               for code in range(CODES - 1) if code != 255)


def agreement_pct(model_duty, transistor_duty):
    """Worst duty difference in % of the period over the compared codes."""
    return max(abs(model_duty[code] - transistor_duty[code]) for code in COMPARED_CODES)


def transistor_duties(text):
    trim = figure(text, "trim_code")
    if trim != int(trim) or not 0 <= trim <= 31:
        raise BenchError(f"whole: the trim search gave no trim code ({trim:g})")
    duties = {code: figure(text, f"duty_{code}_pct") for code in COMPARED_CODES}
    for code, duty in duties.items():
        check_range(f"transistor duty at code {code}", duty, 0.0, 100.0)
    return int(trim), duties


# runs

class Runner:
    def __init__(self, directory, environment):
        self.directory = directory
        self.environment = environment
        self.slots = threading.Semaphore(2)

    def localise(self, text):
        """Copy each $ROOT include into the run folder with $ROOT spelt out, since d_cosim does not
        expand it."""
        def replace(match):
            source = ROOT / match.group(1)
            if not source.is_file():
                raise BenchError(f"missing include {source}")
            target = self.directory / ("root_" + match.group(1).replace("/", "_"))
            target.write_text(self.localise(source.read_text()))
            return f".include {target}"
        text = re.sub(r"^\.include \$ROOT/(\S+)\s*$", replace, text, flags=re.MULTILINE)
        return text.replace("$ROOT", str(ROOT))

    def deck(self, name, text, params=None):
        title, _, body = text.partition("\n")
        lines = [title]
        for key, value in (params or {}).items():
            lines.append(f".param {key}={value}")
        path = self.directory / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n" + self.localise(body))
        return path

    def ngspice(self, name, deck):
        with self.slots:
            result = run_tool(["ngspice", "-b", deck.name], cwd=self.directory, env=self.environment)
        text = result.stdout + result.stderr
        (self.directory / f"{name}.log").write_text(text)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        check_log(name, text)
        return text


def run_tool(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, **options)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}")


def template(name):
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"missing deck {path}")
    return path.read_text()


def slot_stimulus(vdd):
    """Settle, phase, blank and code pins of the ramps deck: two settle pulses a period apart for
    the threshold, then one short slot for each code, long enough for its ramp at a trim 10% off
    and a reset that lets the comparators store their offsets."""
    first, second = 20.0, 20.0 + PERIOD_NS
    edges, lengths = [], []
    edge = second + 60.0
    for code in SLOT_CODES:
        length = 25.0 + 1.15 * (code + 14) * LSB_NS
        edges.append(edge)
        lengths.append(length)
        edge += length
    stop = edges[-1] + lengths[-1]

    def pwl(points):
        return " ".join(f"{time:.4f}n {level}" for time, level in points)

    # settle as the pulse former gives it, 3.4 to 6.4 ns after each clock edge
    settle = [(0.0, 0)]
    for time in [first, second] + edges:
        settle += [(time + 3.3, 0), (time + 3.5, vdd), (time + 6.3, vdd), (time + 6.5, 0)]
    phase = [(0.0, 0), (first + 1.5, 0), (first + 1.7, vdd), (second + 1.5, vdd), (second + 1.7, 0)]
    # blank ends inside the first slot's settle pulse, as blank_settled does in the pulse former
    blank = [(0.0, vdd), (edges[0] + 4.5, vdd), (edges[0] + 4.7, 0)]
    lines = ["* slots of the ramps deck, written by scripts/model_bench.py",
             f"Vsettle settle_src 0 pwl({pwl(settle)})",
             f"Vphase phase_src 0 pwl({pwl(phase)})",
             f"Vblank blank_src 0 pwl({pwl(blank)})"]
    for bit in range(8):
        level = [(0.0, 0)]
        previous = 0
        for edge, code in zip(edges, SLOT_CODES):
            now = vdd if code >> bit & 1 else 0
            if now != previous:
                level += [(edge + 1.5, previous), (edge + 1.7, now)]
                previous = now
        lines.append(f"Ven{bit} en_src{bit} 0 pwl({pwl(level)})")
    lines += [".csparam half_level={vdd / 2}",
              ".control",
              f"let slot_count = {len(SLOT_CODES)}",
              f"let slot_stop = {stop:.4f}e-9",
              "compose slot_edges values " + " ".join(f"{edge:.4f}e-9" for edge in edges),
              "compose slot_lengths values " + " ".join(f"{length:.4f}e-9" for length in lengths),
              "compose slot_codes values " + " ".join(str(code) for code in SLOT_CODES),
              ".endc"]
    return "\n".join(lines) + "\n"


def source_deck():
    """One ramp_source with its outputs at half the threshold, an operating point at each trim."""
    lines = ["* model bench, source: I_ramp at every trim code with I_ref and I_onset",
             ".include $SIGNOFF_HEADER",
             ".include $SIGNOFF_NETLIST",
             "Vdd vdd 0 {vdd}",
             "Vlow low 0 0",
             "Vbias ibias 0 {vdd - 0.45}",
             "Vramp ramp 0 {vmid}",
             "Vref ref 0 {vmid}",
             "Vonset onset 0 {vmid}"]
    lines += [f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)]
    lines += ["Xsource ramp ref onset low trim0 trim1 trim2 trim3 trim4 ibias ibias vdd 0 ramp_source",
              ".csparam vdd_level={vdd}",
              ".control",
              "set num_threads=1",
              "let code = 0",
              "while code lt 32",
              "  let bit = 0",
              "  while bit lt 5",
              "    let level = vdd_level * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))",
              "    alter vtrim$&bit dc = $&level",
              "    let bit = bit + 1",
              "  end",
              "  op",
              "  let i_ramp = 1e6 * i(Vramp)",
              "  let i_ref = 1e6 * i(Vref)",
              "  let i_onset = 1e6 * i(Vonset)",
              '  echo "trim $&code i_ramp_ua $&i_ramp i_ref_ua $&i_ref i_onset_ua $&i_onset"',
              "  destroy all",
              "  let code = code + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_model(directory, params_path, trim):
    bench = ROOT / "benches" / "model" / "model_codes.sv"
    sources = [bench, ROOT / "model" / "tauheat_model.sv", ROOT / "model" / "tauheat_analog.sv",
               ROOT / "rtl" / "tauheat_digital.sv", ROOT / "rtl" / "tauheat_ctrl.sv",
               ROOT / "rtl" / "tauheat_count.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    directory = directory.resolve()
    binary = directory / "model_codes.vvp"
    compiled = run_tool(["iverilog", "-g2012", "-o", str(binary), f"-Pmodel_codes.PARAMS=\"{params_path}\""]
                        + [str(source) for source in sources])
    if compiled.returncode != 0:
        raise BenchError(f"model: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    result = run_tool(["vvp", "-n", str(binary), f"+trim={trim}", "+model_trace"], cwd=directory)
    text = result.stdout + result.stderr
    (directory / "model.log").write_text(text)
    if result.returncode != 0 or re.search(r"(?i)fatal|error", text):
        raise BenchError(f"model: the Icarus run failed, see model.log\n{text[-2000:]}")
    return text


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VHV", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return {**os.environ, "ROOT": str(ROOT)}


def main():
    env = environment()
    corner = env["SIGNOFF_CORNER"]
    vdd = number("SIGNOFF_VDD", env["SIGNOFF_VDD"])
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    if not (ROOT / "build" / "rtl" / "tauheat_logic.vvp").is_file():
        raise BenchError("build/rtl/tauheat_logic.vvp is missing (make rtl)")
    runner = Runner(directory, env)

    # whole circuit alongside the block runs
    outcome = {}

    def whole():
        try:
            outcome["whole"] = runner.ngspice("whole", runner.deck("whole", template("whole")))
        except Exception as error:
            outcome["whole_error"] = error

    thread = threading.Thread(target=whole)
    thread.start()
    try:
        (directory / "ramp_slots.spice").write_text(slot_stimulus(vdd))
        ramps = runner.ngspice("ramps", runner.deck("ramps", template("ramps")))
        vth = first_slot_vth(ramps)
        source = runner.ngspice("source", runner.deck("source", source_deck(), {"vmid": f"{vth / 2:.6f}"}))
        output = runner.ngspice("output", runner.deck("output", template("output")))
    finally:
        thread.join()
    if "whole_error" in outcome:
        raise outcome["whole_error"]

    params, extra = derive(ramps, source, output)
    params_path = directory / "model.params"
    write_params(params_path, params, corner)
    trim, transistor = transistor_duties(outcome["whole"])

    widths = model_widths(run_model(directory, params_path, trim))
    model_duty = {code: 100.0 * widths[code] / PERIOD_NS for code in range(CODES)}

    print(f"threshold {extra['vth_v']:.5f} V, replica lag {extra['onset_lag_ns']:.3f} ns")
    print(f"trim_code = {trim}")
    for code in COMPARED_CODES:
        print(f"code {code}: model {model_duty[code]:.4f} %, transistors {transistor[code]:.4f} %")
    print(f"agree_pct = {agreement_pct(model_duty, transistor):.4f}")
    print(f"dnl_lsb = {dnl_lsb(widths):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        sys.exit(1)
