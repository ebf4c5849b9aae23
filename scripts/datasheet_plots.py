#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder."""

import argparse
import hashlib
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = "scripts/datasheet_plots.py"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SAMPLES = 20
CODES = 512
WAVE_CODES = (0, 256, 511)
TRIM_CODES = range(32)
LAYOUT_CELL = "cap_array"
LAYOUT_BACKGROUND = "#000000"

RUN_COMMAND = "signoff run signoff/tauheat.toml"
WAVE_COMMAND = "signoff sim signoff/tauheat.toml pwm --corner tt"
LAYOUT_COMMAND = "make layout"

PERIOD_NS = 500.0
SIZE = (6.0, 3.5)
DPI = 100
MAX_BYTES = 150_000
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:orange", "ff_hot": "tab:red"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_LINE = re.compile(rf"model period (\d+) code (\d+) width ({NUMBER}) ns duty ({NUMBER}) %")


class PlotError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text()


def number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise PlotError(f"{where}: cannot read '{text}' as a number")
    value = float(text)
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text} is not finite")
    return value


# parsers

def model_duty(path):
    """Duty in % of every code, from the one sweep of codes 0 to CODES - 1 in model.log."""
    traced = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("model period"):
            continue
        match = MODEL_LINE.fullmatch(line.strip())
        if not match:
            raise PlotError(f"{path}:{line_number}: cannot read '{line.strip()}'")
        traced.append((int(match.group(2)), number(match.group(4), f"{path}:{line_number}")))
    codes = [code for code, _ in traced]
    sweeps = [start for start in range(len(codes) - CODES + 1)
              if codes[start:start + CODES] == list(range(CODES))]
    if len(sweeps) != 1:
        raise PlotError(f"{path}: expected one sweep of codes 0 to {CODES - 1}, found {len(sweeps)}")
    return [duty for _, duty in traced[sweeps[0]:sweeps[0] + CODES]]


def dnl_lsb(duty):
    """DNL of codes 1 and up, in LSB of 100/CODES %."""
    lsb = 100.0 / len(duty)
    return [(duty[code] - duty[code - 1]) / lsb - 1.0 for code in range(1, len(duty))]


def trim_code(path):
    """The trim code that a bench kept, the last 'trim_code = N' of its log."""
    found = re.findall(r"^trim_code = (\S*)\s*$", read_text(path), re.MULTILINE)
    if not found:
        raise PlotError(f"{path}: no line 'trim_code = N'")
    value = number(found[-1], str(path))
    if value != int(value) or int(value) not in TRIM_CODES:
        raise PlotError(f"{path}: the trim search kept no trim code (trim_code = {found[-1]})")
    return int(value)


def waveform(path):
    """Time in ns from the clock edge and v(heat), from the pwm bench's wrdata file."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["ns_from_edge", "v(heat)"]:
        raise PlotError(f"{path}: expected the header 'ns_from_edge v(heat)'")
    times, volts = [], []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise PlotError(f"{path}:{line_number}: cannot read '{line.strip()}'")
        times.append(number(words[0], f"{path}:{line_number}"))
        volts.append(number(words[1], f"{path}:{line_number}"))
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: expected at least two points in rising time")
    return times, volts


def netlist_kind(path):
    """Which blocks of a bench's cells.spice come from an extracted layout."""
    text = read_text(path)
    blocks = re.findall(r"^\* (\w+)$", text, re.MULTILINE)
    extracted = re.findall(r"^\* (\w+), extracted by Magic$", text, re.MULTILINE)
    if not blocks and not extracted:
        raise PlotError(f"{path}: names no block")
    return tuple(sorted(extracted))


def netlist_words(extracted):
    if not extracted:
        return "transistor level, every block from its schematic"
    names = ", ".join(extracted)
    return f"transistor level, {names} from its extracted layout and the other blocks from their schematics"


# provenance

def shown(path):
    path = path.resolve()
    try:
        return str(path.relative_to(pathlib.Path.cwd()))
    except ValueError:
        return str(path)


def git(folder, *arguments, binary=False):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True,
                            text=not binary)
    if result.returncode != 0:
        return None
    return result.stdout if binary else result.stdout.strip()


def checkout_commit(folder, inputs, what, option):
    """Short commit of the checkout that holds folder, once its inputs are shown to match it.

    inputs maps project paths to their sha256, or to None where only local changes are checked."""
    top = git(folder, "rev-parse", "--show-toplevel")
    if top is None:
        raise PlotError(f"{what} lies in no git checkout, so give its commit with {option}")
    commit = git(top, "rev-parse", "--short", "HEAD")
    for path, digest in inputs.items():
        if git(top, "ls-files", "--error-unmatch", path) is None:
            continue
        if digest is None:
            if git(top, "diff", "--quiet", "HEAD", "--", path) is None:
                raise PlotError(f"{path} has local changes in {top}, so give the commit of {what} "
                                f"with {option}")
            continue
        content = git(top, "show", f"HEAD:{path}", binary=True)
        if content is None or hashlib.sha256(content).hexdigest() != digest:
            raise PlotError(f"{path} of {what} differs from commit {commit} in {top}, so give its "
                            f"commit with {option}")
    return commit


def run_inputs(run):
    report = run / "report.json"
    try:
        inputs = json.loads(read_text(report))["inputs"]
    except (ValueError, KeyError, TypeError):
        raise PlotError(f"{report}: no 'inputs' section")
    if not isinstance(inputs, dict) or not inputs:
        raise PlotError(f"{report}: the 'inputs' section is empty")
    return inputs


# figures

def figure(title):
    fig = plt.figure(figsize=SIZE, dpi=DPI)
    fig.suptitle(title, fontsize=10, y=0.975)
    return fig


def caption(fig, lines, left=0.012, width=118):
    text = "\n".join(textwrap.fill(line, width) for line in lines)
    fig.text(left, 0.012, text, fontsize=6.5, va="bottom", ha="left", color="0.25")


def save(fig, out, name, source, description):
    """Write the figure as a PNG of at most 256 colours, which keeps a layout image small."""
    path = out / name
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(256, dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    for key, value in (("Software", SCRIPT), ("Source", source), ("Description", description),
                       ("Comment", f"Generated by {SCRIPT} from {source}")):
        info.add_text(key, value)
    image.save(path, pnginfo=info, optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    print(f"wrote {path} ({size} bytes)")
    return path


def style(axes, xlabel=None, ylabel=None):
    axes.tick_params(labelsize=7)
    axes.grid(True, lw=0.3)
    if xlabel:
        axes.set_xlabel(xlabel, fontsize=8)
    else:
        axes.tick_params(labelbottom=False)
    if ylabel:
        axes.set_ylabel(ylabel, fontsize=7)


def trim_label(corner, trims):
    return f"{corner} (trim {trims[corner]})"


def plot_duty(duty, trims, out, source, provenance):
    fig = figure("Duty against code, model at the trim the whole circuit found")
    codes = list(range(len(duty["tt"])))
    ideal = [100.0 * code / len(codes) for code in codes]
    lsb = 100.0 / len(codes)
    upper = fig.add_axes((0.1, 0.53, 0.86, 0.36))
    lower = fig.add_axes((0.1, 0.265, 0.86, 0.25), sharex=upper)
    upper.plot(codes, ideal, color="0.6", lw=0.8, ls="--", label=f"code / {len(codes)}")
    for corner in CORNERS:
        upper.plot(codes, duty[corner], color=COLOURS[corner], lw=1.0, label=trim_label(corner, trims))
        lower.plot(codes, [(value - target) / lsb for value, target in zip(duty[corner], ideal)],
                   color=COLOURS[corner], lw=1.0)
    upper.set_xlim(0, len(codes) - 1)
    upper.set_ylim(0, 100)
    upper.legend(fontsize=6.5, loc="upper left")
    style(upper, ylabel="duty (%)")
    style(lower, xlabel="code", ylabel="error (LSB)")
    ends = ", ".join(f"{corner} {duty[corner][0]:.2f} to {duty[corner][-1]:.2f}%" for corner in CORNERS)
    lines = [f"Real-number model of the model bench over every code. The error is the duty less code/{len(codes)} "
             f"in LSB of 100/{len(codes)} %. Duty at codes 0 and {len(codes) - 1}: {ends}.",
             provenance]
    caption(fig, lines)
    return save(fig, out, "model_duty.png", source, " ".join(lines))


def plot_dnl(duty, trims, out, source, provenance):
    fig = figure("DNL against code, model at the trim the whole circuit found")
    count = len(duty["tt"])
    junction = count // 2
    dnl = {corner: dnl_lsb(duty[corner]) for corner in CORNERS}
    rest = [value for corner in CORNERS for code, value in enumerate(dnl[corner], 1) if code != junction]
    limit = max(1.0, 1.2 * max(abs(value) for value in rest))
    height = 0.64 / len(CORNERS)
    for row, corner in enumerate(CORNERS):
        axes = fig.add_axes((0.1, 0.255 + (len(CORNERS) - 1 - row) * height, 0.86, 0.9 * height))
        axes.plot(range(1, count), dnl[corner], color=COLOURS[corner], lw=0.6)
        axes.set_xlim(0, count - 1)
        axes.set_ylim(-limit, limit)
        axes.set_yticks((-limit / 2, 0, limit / 2))
        axes.text(0.005, 0.9, trim_label(corner, trims), transform=axes.transAxes, fontsize=6.5,
                  ha="left", va="top")
        step = dnl[corner][junction - 1]
        if abs(step) > limit:
            axes.text(junction + 0.01 * count, -0.6 * math.copysign(limit, step), f"{junction - 1} to {junction}: "
                      f"{step:+.2f}", fontsize=6, va="center", color="0.2")
        style(axes, xlabel="code" if row == len(CORNERS) - 1 else None, ylabel="LSB")
    lines = [f"DNL of code c = (duty(c) - duty(c - 1)) / (100/{count} %) - 1. The step from {junction - 1} to "
             f"{junction} joins the two half ranges, and a value beyond the scale is printed beside it.",
             provenance]
    caption(fig, lines)
    return save(fig, out, "model_dnl.png", source, " ".join(lines))


def plot_waveforms(waves, out, source, provenance, netlist):
    fig = figure("Heater node over one period at codes " + ", ".join(str(code) for code in WAVE_CODES))
    height = 0.6 / len(WAVE_CODES)
    last = max(times[-1] for times, _ in waves.values())
    top = max(max(volts) for _, volts in waves.values())
    for row, code in enumerate(WAVE_CODES):
        axes = fig.add_axes((0.1, 0.29 + (len(WAVE_CODES) - 1 - row) * height, 0.8, height * 0.92))
        times, volts = waves[code]
        axes.plot(times, volts, color="tab:blue", lw=0.8)
        axes.axvline(PERIOD_NS, color="0.4", lw=0.7, ls=":")
        axes.set_xlim(0, last)
        axes.set_ylim(-0.3, 1.15 * top)
        axes.text(1.015, 0.5, f"code {code}", transform=axes.transAxes, fontsize=7, ha="left", va="center")
        bottom_row = row == len(WAVE_CODES) - 1
        style(axes, xlabel="time from the clock edge (ns)" if bottom_row else None, ylabel="V")
    lines = ["v(heat) of the pwm bench at tt after its trim search. The node is low while the heater is on, "
             "and the dotted line is the next clock edge.",
             f"{netlist[0].upper()}{netlist[1:]}. {provenance}"]
    caption(fig, lines)
    return save(fig, out, "heater_waveform.png", source, " ".join(lines))


def plot_trims(corner_trims, sample_trims, out, source, provenance, netlist):
    fig = figure("Trim code kept by the trim search")
    axes = fig.add_axes((0.1, 0.3, 0.86, 0.56))
    corner_positions = list(range(len(CORNERS)))
    sample_positions = [len(CORNERS) + 1 + index for index in range(len(sample_trims))]
    axes.plot(corner_positions, [corner_trims[corner] for corner in CORNERS], "o", color="tab:blue", ms=5)
    axes.plot(sample_positions, sample_trims, "o", color="tab:orange", ms=5)
    values = [corner_trims[corner] for corner in CORNERS] + list(sample_trims)
    axes.set_ylim(max(0, min(values) - 2) - 0.5, min(TRIM_CODES[-1], max(values) + 2) + 0.5)
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xticks(corner_positions + sample_positions)
    axes.set_xticklabels(list(CORNERS) + [str(sample) for sample in range(1, len(sample_trims) + 1)],
                         fontsize=6.5, rotation=90)
    axes.set_xlim(-0.8, sample_positions[-1] + 0.8)
    style(axes, ylabel="trim code")
    axes.tick_params(labelbottom=True)
    axes.text(sum(corner_positions) / len(corner_positions), 1.02, "pwm bench", fontsize=7,
              ha="center", transform=axes.get_xaxis_transform())
    axes.text(sum(sample_positions) / len(sample_positions), 1.02, "mismatch bench at tt, sample",
              fontsize=7, ha="center", transform=axes.get_xaxis_transform())
    lines = [f"Each bench searches its own trim code (0 to {TRIM_CODES[-1]}) and keeps the last one it prints. "
             f"{netlist[0].upper()}{netlist[1:]}.",
             provenance]
    caption(fig, lines)
    return save(fig, out, "trim_codes.png", source, " ".join(lines))


def render_layout(gds, lyp, height):
    """The layout over its bounding box as an image, drawn by KLayout in the kit's colours, and the
    name and colour of every drawn layer in it."""
    try:
        import klayout.lay as lay
    except ImportError as error:
        raise PlotError(f"the klayout Python module is missing ({error})")
    view = lay.LayoutView()
    view.set_config("background-color", LAYOUT_BACKGROUND)
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    layout = view.cellview(index).layout()
    cells = [cell.name for cell in layout.top_cells()]
    if cells != [LAYOUT_CELL]:
        raise PlotError(f"{gds}: expected the one top cell {LAYOUT_CELL}, found {cells}")
    top = layout.top_cell()
    drawn = top.dbbox()
    if drawn.empty():
        raise PlotError(f"{gds}: {LAYOUT_CELL} is empty")

    layers = []
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        name = properties.name.split(" - ")[0]
        if (properties.layer_index() >= 0 and name.endswith(".drawing")
                and not top.bbox_per_layer(properties.layer_index()).empty()):
            layers.append((name.removesuffix(".drawing"), f"#{properties.eff_frame_color(True) & 0xffffff:06x}"))
        node.next()
    if not layers:
        raise PlotError(f"{gds}: no drawn layer of {LAYOUT_CELL} is named in {lyp}")

    box = drawn.enlarged(0.02 * drawn.width(), 0.02 * drawn.height())
    width = round(height * box.width() / box.height())
    pixels = view.get_pixels_with_options(width, height, 1, 3, 0, box)
    return plt.imread(io.BytesIO(pixels.to_png_data()), format="png"), drawn, box, layers


def plot_layout(gds, lyp, out, provenance):
    fig = figure(f"Layout of {LAYOUT_CELL}")
    bottom, top = 0.1, 0.9
    height = round((top - bottom) * SIZE[1] * DPI)

    # Draw at twice the size and let matplotlib scale it down, so that the pin labels stay small.
    image, drawn, box, layers = render_layout(gds, lyp, 2 * height)
    axes = fig.add_axes((0.08, bottom, image.shape[1] / (2 * SIZE[0] * DPI), top - bottom))
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    axes.set_xlabel("µm", fontsize=7, labelpad=1)
    axes.tick_params(labelsize=6.5)

    handles = [Patch(facecolor=colour, edgecolor="0.3", lw=0.3, label=name) for name, colour in layers]
    fig.legend(handles=handles, loc="upper left", bbox_to_anchor=(0.6, 0.9), ncol=2, fontsize=6.5,
               frameon=False, handlelength=1.2, columnspacing=1.0)
    lines = [f"{LAYOUT_CELL}, {drawn.width():.1f} x {drawn.height():.1f} µm, as drawn by "
             f"scripts/draw_cap_array.py, in the kit's KLayout layer colours.",
             provenance]
    caption(fig, lines, left=0.6, width=48)
    return save(fig, out, f"{LAYOUT_CELL}_layout.png", shown(gds), " ".join(lines))


# run folder

def gather(run, wave_folder):
    spec = run / "spec"
    if not spec.is_dir():
        raise PlotError(f"{run} holds no spec folder, so it is no sign-off run folder")
    model = {corner: model_duty(spec / "model" / corner / "model.log") for corner in CORNERS}
    model_trims = {corner: trim_code(spec / "model" / corner / "command.log") for corner in CORNERS}
    corner_trims = {corner: trim_code(spec / "pwm" / corner / "run.log") for corner in CORNERS}

    samples = spec / "mismatch"
    found = sorted(int(match.group(1)) for match in
                   (re.fullmatch(r"tt_sample_(\d+)", path.name) for path in samples.glob("tt_sample_*"))
                   if match)
    if found != list(range(1, SAMPLES + 1)):
        raise PlotError(f"{samples}: expected samples 1 to {SAMPLES}, found {found or 'none'}")
    sample_trims = [trim_code(samples / f"tt_sample_{sample}" / "run.log") for sample in found]

    netlists = {netlist_kind(spec / "pwm" / corner / "cells.spice") for corner in CORNERS}
    netlists |= {netlist_kind(samples / f"tt_sample_{sample}" / "cells.spice") for sample in found}
    if len(netlists) != 1:
        raise PlotError(f"the pwm and mismatch runs differ in which blocks are extracted: {sorted(netlists)}")

    waves = {code: waveform(wave_folder / f"heat_code_{code}.txt") for code in WAVE_CODES}
    wave_netlist = netlist_kind(wave_folder / "cells.spice")
    return {"model": model, "model_trims": model_trims, "corner_trims": corner_trims,
            "sample_trims": sample_trims, "netlist": netlists.pop(), "waves": waves,
            "wave_netlist": wave_netlist}


def inside(path, folder):
    try:
        path.resolve().relative_to(folder.resolve())
        return True
    except ValueError:
        return False


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots for the datasheet from a sign-off run folder.")
    parser.add_argument("--run", type=pathlib.Path, default=pathlib.Path("build/signoff/tauheat"),
                        help="sign-off run folder")
    parser.add_argument("--waveforms", type=pathlib.Path,
                        help="folder of the pwm run at tt with heat_code_N.txt (default: RUN/spec/pwm/tt)")
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path(f"build/gds/{LAYOUT_CELL}.gds"))
    parser.add_argument("--lyp", type=pathlib.Path,
                        help="KLayout layer properties (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    parser.add_argument("--commit", help="commit of the sign-off run (default: from its checkout)")
    parser.add_argument("--waveform-commit", help="commit of a separate pwm run")
    parser.add_argument("--layout-commit", help="commit that drew the GDS")
    arguments = parser.parse_args(argv)

    run = arguments.run
    wave_folder = arguments.waveforms or run / "spec" / "pwm" / "tt"
    data = gather(run, wave_folder)
    gds = arguments.gds
    if not gds.is_file():
        raise PlotError(f"missing {gds} (make layout)")
    lyp = arguments.lyp
    if lyp is None:
        if not os.environ.get("PDK_ROOT"):
            raise PlotError("PDK_ROOT is not set, so give the layer properties with --lyp")
        lyp = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not lyp.is_file():
        raise PlotError(f"missing {lyp}, the kit's layer colours")

    # provenance of each source
    commit = arguments.commit or checkout_commit(run, run_inputs(run), shown(run), "--commit")
    run_text = f"{RUN_COMMAND}, commit {commit} ({shown(run)})."
    if inside(wave_folder, run):
        wave_text = run_text
    else:
        wave_commit = arguments.waveform_commit or checkout_commit(
            wave_folder, {path: None for path in ("benches", "spice", "rtl", "signoff")},
            shown(wave_folder), "--waveform-commit")
        wave_text = f"{WAVE_COMMAND}, commit {wave_commit} ({shown(wave_folder)})."
    layout_commit = arguments.layout_commit or checkout_commit(
        gds.resolve().parent, {"scripts/draw_cap_array.py": None}, shown(gds), "--layout-commit")
    layout_text = f"{LAYOUT_COMMAND}, commit {layout_commit} ({shown(gds)})."

    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    source = shown(run)
    netlist = netlist_words(data["netlist"])
    plot_duty(data["model"], data["model_trims"], out, source, run_text)
    plot_dnl(data["model"], data["model_trims"], out, source, run_text)
    plot_trims(data["corner_trims"], data["sample_trims"], out, source, run_text, netlist)
    plot_waveforms(data["waves"], out, shown(wave_folder), wave_text, netlist_words(data["wave_netlist"]))
    plot_layout(gds, lyp, out, layout_text)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"Error: datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
