#!/usr/bin/env python3
"""Draw the datasheet's plots from the records of a sign-off run.

    python3 tools/plot_datasheet.py RUN_SPEC OUTPUT_FOLDER [--config TOML] [--commit HASH] [--enc-curve ENC_SPEC]

RUN_SPEC is the spec folder of `signoff run` or `signoff sim` (for example
build/signoff/addqfe/spec), ENC_SPEC that of `make enc-curve`. Each plot names
its run by configuration and commit and says which cells were extracted, as the
run's cells.spice gives them. A bench or record that is missing stops the script with exit status 1.
"""
import argparse
import io
import re
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from addqfe import MeasurementError  # noqa: E402
from addqfe.fit import line_residuals  # noqa: E402
from addqfe.post import injections, pulse_heights  # noqa: E402
from addqfe.tester import printed_figures, read_sweep_charges, run_folders  # noqa: E402
from addqfe.waveform import read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
POLARITIES = (("holes", "--"), ("electrons", "-"))
SIZE = (6, 3.2)
DPI = 100
ENC_CONFIG = "sweeps/enc.toml"


def corners_of(spec, bench):
    """Corner folders of a bench, the specification's corners first; mismatch samples are left out."""
    corners, _ = run_folders(spec, bench)
    order = [name for name in CORNERS if name in corners] + sorted(set(corners) - set(CORNERS))
    return [(name, corners[name]) for name in order]


def source(folder):
    """Which cells of a run were extracted and which were schematic, from its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such record")
    extracted, schematic = [], []
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\*\s+(addqfe_\w+)(,\s*extracted.*)?", line.strip())
        if match:
            (extracted if match[2] else schematic).append(match[1].removeprefix("addqfe_"))
    if not extracted and not schematic:
        raise MeasurementError(f"{path}: names no cells")
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    return "; ".join(parts)


def caption(config, commit, folder):
    """The run's configuration, its commit and its netlists."""
    return f"{config}, commit {commit or 'not recorded'}\n{source(folder)}"


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    return figure, axes


def finish(figure, title, note, output, legend_title=None):
    # one legend for the figure, right of the axes, so that no curve hides behind it
    handles, labels = [], []
    for axes in figure.axes:
        for handle, label in zip(*axes.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    figure.legend(handles, labels, loc="center right", fontsize=6.5, title=legend_title, title_fontsize=6.5,
                  frameon=False)
    figure.suptitle(title, fontsize=9, y=0.97)
    figure.text(0.5, 0.01, note, ha="center", va="bottom", fontsize=6.5, color="0.3")
    figure.subplots_adjust(left=0.1, right=0.8, top=0.88, bottom=0.27, wspace=0.45)
    # a 64-colour palette keeps each committed plot to about 20 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def plot_pulses(spec, output, config, commit):
    figure, axes = new_figure()
    corners = corners_of(spec, "pulse")
    for corner, folder in corners:
        for polarity, style in POLARITIES:
            table = read_table(folder / f"pulse_{polarity}.txt", ("vdiff", "iin"))
            t = table["time"] * 1e9
            keep = t <= 400
            axes.plot(t[keep], table["vdiff"][keep] * 1e3, style, color=COLOURS.get(corner), lw=1,
                      label=corner if polarity == "electrons" else None)
    axes.set_xlabel("time (ns)", fontsize=8)
    axes.set_ylabel("outp - outn (mV)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    finish(figure, "10 fC at the strip input, pulse bench", caption(config, commit, corners[0][1]), output,
           "electrons solid\nholes dashed")


def linearity_points(folder, polarity):
    table = read_table(folder / f"linearity_{polarity}.txt", ("vdiff", "iin"))
    pulses = injections(table["time"], table["iin"])
    if len(pulses) < 3:
        raise MeasurementError(f"{folder}/linearity_{polarity}: {len(pulses)} injections, at least 3 needed")
    charges, heights = pulse_heights(table["time"], table["vdiff"], pulses)
    return np.abs(charges) * 1e15, heights * 1e3


def plot_linearity(spec, output, config, commit):
    figure, (peaks, deviation) = new_figure(2)
    corners = corners_of(spec, "linearity")
    for corner, folder in corners:
        for polarity, style in POLARITIES:
            charge, height = linearity_points(folder, polarity)
            slope, offset, residual = line_residuals(charge, height)
            full = slope * np.max(charge) + offset
            colour = COLOURS.get(corner)
            name = corner if polarity == "electrons" else None
            peaks.plot(charge, height, style, marker=".", ms=3, color=colour, lw=1, label=name)
            deviation.plot(charge, residual / full * 100, style, marker=".", ms=3, color=colour, lw=1)
    for axes in (peaks, deviation):
        axes.set_xlabel("charge (fC)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    peaks.set_ylabel("peak (mV)", fontsize=8)
    deviation.set_ylabel("from the line (% of 63 fC)", fontsize=8)
    finish(figure, "Linearity, 2 to 63 fC, linearity bench", caption(config, commit, corners[0][1]), output,
           "electrons solid\nholes dashed")


def enc_sweep(spec):
    """ENC against detector capacitance (pF) for each corner of an enc-curve run."""
    curves = {}
    root = Path(spec) / "enc_cdet"
    if not root.is_dir():
        raise MeasurementError(f"{root}: the run has no enc_cdet records")
    for folder in sorted(root.iterdir()):
        match = re.fullmatch(r"(\w+?)_cstrip_([\d.]+)p", folder.name)
        if not folder.is_dir() or not match:
            continue
        corner, capacitance = match[1], float(match[2])
        figures = printed_figures(folder)
        if "enc_e" not in figures:
            raise MeasurementError(f"{folder}: no enc_e")
        curves.setdefault(corner, []).append((capacitance, figures["enc_e"]))
    if not curves:
        raise MeasurementError(f"{root}: no runs at a detector capacitance")
    return {corner: np.array(sorted(points)).T for corner, points in curves.items()}


def plot_enc(spec, output, config, commit, curve=None):
    figure, axes = new_figure()
    corners = corners_of(spec, "noise")
    for corner, folder in corners:
        figures = printed_figures(folder)
        values = [figures.get("enc_10pf_e"), figures.get("enc_30pf_e")]
        if None in values:
            raise MeasurementError(f"{folder}: no enc_10pf_e or enc_30pf_e")
        axes.plot([10, 30], values, "o-", color=COLOURS.get(corner), lw=1, ms=4, label=corner)
    title = "ENC from .noise weighted by the shaper, noise bench at two capacitances"
    note = caption(config, commit, corners[0][1])
    if curve:
        for corner, (capacitance, value) in enc_sweep(curve).items():
            axes.plot(capacitance, value, "s:", color=COLOURS.get(corner), lw=1, ms=3,
                      label=f"{corner}, enc curve")
        title = "ENC from .noise weighted by the shaper, noise and enc_cdet benches"
        note = note.replace("\n", f"; squares from {ENC_CONFIG}\n", 1)
    axes.plot([10], [900], "x", color="tab:green", ms=8, mew=2, label="limit, 10 pF")
    axes.plot([30], [2500], "+", color="tab:green", ms=9, mew=2, label="stretch, 30 pF")
    axes.set_xlabel("detector capacitance (pF)", fontsize=8)
    axes.set_ylabel("ENC (e rms)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_xlim(0, 42)
    axes.set_ylim(0, None)
    axes.grid(alpha=0.3)
    finish(figure, title, note, output)


def plot_tpcharge(spec, output, config, commit):
    figure, (charge_axes, residual_axes) = new_figure(2)
    corners = corners_of(spec, "tpcharge")
    for corner, folder in corners:
        for polarity, (codes, charges) in sorted(read_sweep_charges(folder / "tpcharge.txt").items()):
            style = POLARITIES[polarity][1]
            charges = charges * 1e15
            _, _, residual = line_residuals(codes, charges)
            colour = COLOURS.get(corner)
            charge_axes.plot(codes, charges, style, marker=".", ms=3, color=colour, lw=1,
                             label=corner if polarity else None)
            residual_axes.plot(codes, residual, style, marker=".", ms=3, color=colour, lw=1)
    for axes in (charge_axes, residual_axes):
        axes.set_xlabel("code", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    charge_axes.set_ylabel("injected charge (fC)", fontsize=8)
    residual_axes.set_ylabel("from the line (fC)", fontsize=8)
    finish(figure, "Test-pulse charge against code, tpcharge bench", caption(config, commit, corners[0][1]), output,
           "pol 1 solid\npol 0 dashed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plot_datasheet.py")
    parser.add_argument("spec", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--config", default="signoff/addqfe.toml", help="configuration of the run, printed on every plot")
    parser.add_argument("--commit", help="commit of the run, printed on every plot")
    parser.add_argument("--enc-curve", type=Path, help="spec folder of an enc-curve run")
    args = parser.parse_args(argv)

    # every plot is drawn before any is replaced, so that a failed run leaves no mix of runs behind
    args.output.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        try:
            plot_pulses(args.spec, scratch / "datasheet_pulse.png", args.config, args.commit)
            plot_linearity(args.spec, scratch / "datasheet_linearity.png", args.config, args.commit)
            plot_enc(args.spec, scratch / "datasheet_enc.png", args.config, args.commit, args.enc_curve)
            plot_tpcharge(args.spec, scratch / "datasheet_tpcharge.png", args.config, args.commit)
        except MeasurementError as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            return 1
        for plot in sorted(scratch.iterdir()):
            shutil.copyfile(plot, args.output / plot.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
