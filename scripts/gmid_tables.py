#!/usr/bin/env python3
"""Write gm/ID tables of the kit's transistors at the typical corner (tables/gmid_*.csv)."""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

# device, polarity, gate swing, drain bias, widths and lengths in um
DEVICES = [
    ("nfet_01v8", "n", 1.8, 0.9, 2.0, [0.15, 0.5, 1.0, 2.0, 4.0]),
    ("pfet_01v8", "p", 1.8, 0.9, 2.0, [0.15, 0.5, 1.0, 2.0, 4.0]),
    ("pfet_01v8_lvt", "p", 1.8, 0.9, 2.0, [0.35, 0.5, 1.0, 2.0]),
    ("nfet_g5v0d10v5", "n", 5.0, 2.5, 5.0, [0.5, 1.0, 2.0]),
    ("pfet_g5v0d10v5", "p", 5.0, 2.5, 5.0, [0.5, 1.0, 2.0]),
]
STEP = 0.01
DELTA_VDS = 0.05


def deck(lib, corner, raw):
    lines = ["* gm/ID sweep", f".lib {lib} {corner}", ".temp 27", "Vg g 0 0", "Vd d 0 0"]
    probes = []
    for name, polarity, _, _, width, lengths in DEVICES:
        for index, length in enumerate(lengths):
            tag = f"{name}_{index}"
            area = f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * (width + 0.29):.4f} ps={2 * (width + 0.29):.4f}"
            # each device sees the swept gate and drain through its own sources, so its current reads alone
            if polarity == "n":
                lines.append(f"Eg_{tag} g_{tag} 0 g 0 1")
                lines.append(f"Vd_{tag} d_{tag} dd_{tag} 0")
                lines.append(f"Ed_{tag} dd_{tag} 0 d 0 1")
                lines.append(f"X{tag} d_{tag} g_{tag} 0 0 sky130_fd_pr__{name} w={width} l={length} {area}")
            else:
                lines.append(f"Vs_{tag} s_{tag} 0 {DEVICES_SUPPLY[name]}")
                lines.append(f"Eg_{tag} g_{tag} s_{tag} g 0 -1")
                lines.append(f"Vd_{tag} d_{tag} dd_{tag} 0")
                lines.append(f"Ed_{tag} dd_{tag} s_{tag} d 0 -1")
                lines.append(f"X{tag} d_{tag} g_{tag} s_{tag} s_{tag} sky130_fd_pr__{name} w={width} l={length} {area}")
            probes.append(f"i(vd_{tag})")
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for swing, vds in sorted({(d[2], d[3]) for d in DEVICES}):
        for label, drain in (("a", vds), ("b", vds + DELTA_VDS)):
            lines.append(f"alter vd dc={drain}")
            lines.append(f"dc vg 0 {swing} {STEP}")
            lines.append(f"wrdata {raw}_{swing}_{label}.txt v(g) {' '.join(probes)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


DEVICES_SUPPLY = {name: swing for name, _, swing, _, _, _ in DEVICES}


def read(path, columns):
    """Gate voltage and the drain currents of a wrdata file, which holds an x,y pair for each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * (columns + 1) or data.shape[0] < 3:
        raise ValueError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * (columns + 1)} columns")
    if not np.allclose(data[:, 0::2], data[:, [0]]):
        raise ValueError(f"{path}: the sweep columns differ")
    return data[:, 1], data[:, 3::2]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("gmid_tables: PDK_ROOT is not set")
    lib = pathlib.Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        sys.exit(f"gmid_tables: no model library at {lib}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory() as work:
        raw = os.path.join(work, "sweep")
        path = os.path.join(work, "gmid.sp")
        with open(path, "w") as handle:
            handle.write(deck(lib, args.corner, raw))
        run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=work)
        if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
            sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
            sys.exit("gmid_tables: ngspice failed")

        column = {}
        position = 0
        for name, _, swing, vds, _, lengths in DEVICES:
            for index in range(len(lengths)):
                column[(name, index)] = position
                position += 1
        for name, polarity, swing, vds, width, lengths in DEVICES:
            vg, current_a = read(f"{raw}_{swing}_a.txt", position)
            _, current_b = read(f"{raw}_{swing}_b.txt", position)
            rows = []
            for index, length in enumerate(lengths):
                ids = np.abs(current_a[:, column[(name, index)]])
                ids_b = np.abs(current_b[:, column[(name, index)]])
                gm = np.gradient(ids, vg)
                gds = (ids_b - ids) / DELTA_VDS
                for k in range(len(vg)):
                    if ids[k] < 1e-10:
                        continue
                    rows.append((length, vg[k], ids[k] / width, gm[k] / ids[k], gm[k] / max(gds[k], 1e-15)))
            target = out / f"gmid_{name}.csv"
            with open(target, "w") as handle:
                handle.write(f"# generated by scripts/gmid_tables.py at {args.corner}, 27 C, |vds| = {vds} V, w = {width} um\n")
                handle.write("l_um,vgs_v,id_per_um_a,gm_id_per_v,intrinsic_gain\n")
                for row in rows:
                    handle.write("{:.3g},{:.3f},{:.4e},{:.3f},{:.1f}\n".format(*row))
            print(f"wrote {target} ({len(rows)} rows)")


if __name__ == "__main__":
    main()
