#!/usr/bin/env python3
"""Write delay tables of kit cells and thick-oxide inverter stages at the typical corner (tables/delay_*.csv)."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

CELLS = ["inv_1", "inv_2", "buf_1", "buf_2", "buf_4", "buf_8", "clkbuf_1", "clkbuf_4",
         "clkdlybuf4s15_1", "clkdlybuf4s25_1", "clkdlybuf4s50_1", "dlygate4sd1_1",
         "dlygate4sd2_1", "dlygate4sd3_1", "dlymetal6s2s_1", "dlymetal6s6s_1"]
LOADS_FF = [5, 20, 60]
FANOUTS = [2, 3, 4, 6]
INVERTING = {"inv_1", "inv_2"}


def cell_deck(lib, corner):
    lines = ["* kit cell delays", f".lib {lib} {corner}",
             f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             ".temp 27", "Vdd vdd 0 1.8", "Vin src 0 pulse(0 1.8 1n 0.2n 0.2n 10n 20n)"]
    measures = []
    for cell in CELLS:
        for load in LOADS_FF:
            tag = f"{cell}_{load}"
            # a kit inverter shapes the input edge, as a real driver would
            lines.append(f"Xd_{tag} src 0 0 vdd vdd a_{tag} sky130_fd_sc_hd__inv_1")
            lines.append(f"X_{tag} a_{tag} 0 0 vdd vdd y_{tag} sky130_fd_sc_hd__{cell}")
            lines.append(f"C_{tag} y_{tag} 0 {load}f")
            out_rise, out_fall = ("fall", "rise") if cell in INVERTING else ("rise", "fall")
            # a falls after src rises
            measures.append(f"meas tran r_{tag} trig v(a_{tag}) val=0.9 rise=1 targ v(y_{tag}) val=0.9 {out_rise}=1")
            measures.append(f"meas tran f_{tag} trig v(a_{tag}) val=0.9 fall=1 targ v(y_{tag}) val=0.9 {out_fall}=1")
    lines += [".control", "set num_threads=1", "tran 2p 22n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_deck(lib, corner):
    lines = ["* thick-oxide inverter stages", f".lib {lib} {corner}", ".temp 27",
             "Vhv vhv 0 5.0", "Vin src 0 pulse(0 5 1n 0.3n 0.3n 10n 20n)"]
    measures = []

    def inverter(name, a, y, scale):
        wn, wp = 2.0 * scale, 5.0 * scale
        area = lambda w: f"ad={w * 0.29:.3f} as={w * 0.29:.3f} pd={2 * (w + 0.29):.3f} ps={2 * (w + 0.29):.3f}"
        return [f"XN{name} {y} {a} 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 {area(wn)}",
                f"XP{name} {y} {a} vhv vhv sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 {area(wp)}"]

    for fanout in FANOUTS:
        tag = f"fo{fanout}"
        lines += inverter(f"s_{tag}", "src", f"a_{tag}", 1)
        lines += inverter(f"d_{tag}", f"a_{tag}", f"y_{tag}", 1)
        lines += inverter(f"l_{tag}", f"y_{tag}", f"z_{tag}", fanout)
        measures.append(f"meas tran r_{tag} trig v(a_{tag}) val=2.5 fall=1 targ v(y_{tag}) val=2.5 rise=1")
        measures.append(f"meas tran f_{tag} trig v(a_{tag}) val=2.5 rise=1 targ v(y_{tag}) val=2.5 fall=1")
    lines += [".control", "set num_threads=1", "tran 2p 22n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_measures(text, expected):
    """The 'name = value' lines of an ngspice log; every expected name must be there, and no measure may fail."""
    if "failed" in text.lower():
        raise ValueError("a measure failed")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in expected if name not in values]
    if missing:
        raise ValueError(f"no value for {', '.join(missing[:5])}")
    return values


def run(deck_text, work, name, expected):
    path = os.path.join(work, name)
    with open(path, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
    try:
        if result.returncode != 0:
            raise ValueError(f"ngspice exited with {result.returncode}")
        return parse_measures(result.stdout, expected)
    except ValueError as error:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        sys.exit(f"delay_tables: {name}: {error}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("delay_tables: PDK_ROOT is not set")
    lib = pathlib.Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        cell_names = [f"{edge}_{cell}_{load}" for cell in CELLS for load in LOADS_FF for edge in "rf"]
        stage_names = [f"{edge}_fo{fanout}" for fanout in FANOUTS for edge in "rf"]
        cells = run(cell_deck(lib, args.corner), work, "cells.sp", cell_names)
        stages = run(stage_deck(lib, args.corner), work, "stages.sp", stage_names)

    header = f"# generated by scripts/delay_tables.py at {args.corner}, 27 C\n"
    with open(out / "delay_cells.csv", "w") as handle:
        handle.write(header + "# vdd 1.8 V, input edge from a kit inv_1, delays at vdd/2\n")
        handle.write("cell,load_ff,rise_ns,fall_ns\n")
        for cell in CELLS:
            for load in LOADS_FF:
                tag = f"{cell}_{load}"
                handle.write(f"{cell},{load},{cells['r_' + tag] * 1e9:.3f},{cells['f_' + tag] * 1e9:.3f}\n")
    with open(out / "delay_thick_inverter.csv", "w") as handle:
        handle.write(header + "# vhv 5.0 V, nfet/pfet_g5v0d10v5 w 2/5 um l 0.5 um, output rise and fall at vhv/2\n")
        handle.write("fanout,rise_ns,fall_ns\n")
        for fanout in FANOUTS:
            handle.write(f"{fanout},{stages['r_fo' + str(fanout)] * 1e9:.3f},{stages['f_fo' + str(fanout)] * 1e9:.3f}\n")
    print(f"wrote {out / 'delay_cells.csv'} and {out / 'delay_thick_inverter.csv'}")


if __name__ == "__main__":
    main()
