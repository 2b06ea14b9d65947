#!/usr/bin/env python3
"""Draws the datasheet's curves from the folder of one sign-off run (build/signoff/sram64x4 after `signoff run`)."""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)\s*$")


class PlotError(Exception):
    pass


def row_values(values_csv):
    """{row: [(where, value)]} from the run's spec/values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise PlotError(f"no {path}")
    rows = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise PlotError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: unreadable value in {line}") from None
            rows.setdefault(line["row"], []).append((line["where"], value))
    return rows


def corner_samples(entries):
    """{corner: [values]} from where-labels such as 'tt sample 3'."""
    found = {}
    for where, value in entries:
        words = where.split()
        if not words or words[0] not in CORNERS:
            raise PlotError(f"unknown corner in '{where}'")
        found.setdefault(words[0], []).append(value)
    return found


def run_figures(log):
    """{name: value} of the 'name = number' lines of one run's log; a figure printed twice or unreadable fails."""
    path = Path(log)
    if not path.is_file():
        raise PlotError(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in figures:
            raise PlotError(f"{path} prints {name} twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text} is not a number") from None
    return figures


def model_curve(path):
    """Columns of the model bench's model_curve.txt, named by the last comment line before the numbers."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no {path}")
    names, rows = None, []
    for line in path.read_text().splitlines():
        words = line.lstrip("#").split()
        if not words:
            continue
        if line.startswith("#"):
            if not rows:
                names = words
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise PlotError(f"{path}: unreadable number in '{line.strip()}'") from None
    if names is None or len(rows) < 2:
        raise PlotError(f"{path} holds no named curve")
    if any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path}: rows do not have the {len(names)} columns that the header names")
    return dict(zip(names, zip(*rows)))


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_offsets(run, out, title):
    rows = row_values(Path(run) / "spec/values.csv")
    for name in ("offset_trimmed", "offset_untrimmed"):
        if name not in rows:
            raise PlotError(f"the run has no row {name}")
    trimmed, untrimmed = corner_samples(rows["offset_trimmed"]), corner_samples(rows["offset_untrimmed"])
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        for values, colour, shift, label in ((untrimmed, "tab:grey", -0.12, "before calibration"),
                                              (trimmed, "tab:blue", 0.12, "after calibration")):
            points = values.get(corner, [])
            axes.plot([index + shift] * len(points), points, "o", color=colour, markersize=3, alpha=0.7,
                      label=label if index == 0 else None)
    axes.axhline(5.0, color="tab:red", linewidth=1, label="5 mV limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("largest offset of the four amplifiers (mV)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def plot_corners(run, out, title):
    access, energy = [], []
    for corner in CORNERS:
        figures = run_figures(Path(run) / "spec/read" / corner / "post.log")
        for name in ("access_ns", "energy_pj"):
            if name not in figures:
                raise PlotError(f"the read run at {corner} prints no {name}")
        access.append(figures["access_ns"])
        energy.append(figures["energy_pj"])
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    left.bar(CORNERS, access, color="tab:blue")
    left.axhline(4.0, color="tab:red", linewidth=1, label="4.0 ns limit")
    left.axhline(2.8, color="tab:orange", linewidth=1, linestyle="--", label="2.8 ns stretch")
    left.set_ylabel("read access, clock to Q (ns)")
    left.legend(fontsize=8)
    right.bar(CORNERS, energy, color="tab:green")
    right.axhline(1.5, color="tab:red", linewidth=1, label="1.5 pJ limit (tt)")
    right.set_ylabel("energy of one read cycle (pJ)")
    right.legend(fontsize=8)
    for axes in (left, right):
        axes.grid(alpha=0.3, axis="y")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plot_model(run, corner, out, title):
    curve = model_curve(Path(run) / "spec/model" / corner / "model_curve.txt")
    figures = run_figures(Path(run) / "spec/model" / corner / "command.log")
    needed = ("time_ns", "model_mv", "transistor_mv", "ber", "ber_far")
    for name in needed:
        if name not in curve:
            raise PlotError(f"model_curve.txt has no column {name}")
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    upper.plot(curve["time_ns"], curve["model_mv"], color="tab:blue", label="model")
    upper.plot(curve["time_ns"][::4], curve["transistor_mv"][::4], "o", color="tab:orange", markersize=3,
               label="transistors (extracted array)")
    if "sae_ns" in figures:
        for axes in (upper, lower):
            axes.axvline(figures["sae_ns"], color="grey", linestyle="--", linewidth=1)
    upper.set_ylabel("bitline differential (mV)")
    upper.legend(fontsize=8)
    floor = 1e-30
    lower.semilogy(curve["time_ns"], [max(value, floor) for value in curve["ber"]], color="tab:blue", label="nominal cell")
    lower.semilogy(curve["time_ns"], [max(value, floor) for value in curve["ber_far"]], color="tab:purple",
                   label="-3 sigma cell")
    lower.set_ylim(floor, 1)
    lower.set_ylabel("bit-error rate")
    lower.set_xlabel("sense enable, time from the clock edge (ns)")
    lower.legend(fontsize=8)
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=["offsets", "corners", "model"])
    parser.add_argument("--run", default="build/signoff/sram64x4", help="the sign-off run's folder")
    parser.add_argument("--corner", default="sf", help="corner of the model plot, the one with the largest error")
    parser.add_argument("--title", required=True, help="the run that made the figures, for the caption")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        if options.plot == "offsets":
            plot_offsets(options.run, options.out, options.title)
        elif options.plot == "corners":
            plot_corners(options.run, options.out, options.title)
        else:
            plot_model(options.run, options.corner, options.out, options.title)
    except PlotError as error:
        sys.exit(f"plot_datasheet.py: {error}")


if __name__ == "__main__":
    main()
