#!/usr/bin/env python3
"""Draw the datasheet's curves from the model records and the values of a sign-off run."""
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
HISTOGRAM = re.compile(r"^histogram (\w+) (.*)$", re.M)
WHERE = re.compile(r"^(\w+)(?: temp=(-?[0-9.]+))?(?: sample (\d+))?$")


class PlotError(Exception):
    """A record or a values file that lacks what a plot needs."""


def record_figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def record_histograms(text):
    """{name: [(lower_mv, count)]} from 'histogram NAME lower:count ...' lines."""
    found = {}
    for name, pairs in HISTOGRAM.findall(text):
        bins = []
        for pair in pairs.split():
            lower, count = pair.split(":")
            bins.append((float(lower), int(count)))
        found[name] = bins
    return found


def require(figures, name):
    if name not in figures:
        raise PlotError(f"the record has no {name}")
    return figures[name]


def sign_off_values(path, row):
    """[(corner, temperature or None, sample or None, value)] of one row in a values.csv."""
    values = []
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"].strip())
            if not match:
                raise PlotError(f"unread place {line['where']!r} in {path}")
            corner, temperature, sample = match.groups()
            values.append((corner, None if temperature is None else float(temperature),
                           None if sample is None else int(sample), float(line["value"])))
    if not values:
        raise PlotError(f"{path} has no values of {row}")
    return values


TEMPERATURE_NAME = re.compile(r"^(model|transistor)_code(\d+)_residual_(m?)([0-9.]+)c_mv$")


def residual_points(figures, source):
    """{code: [(temperature, residual)]} of the model's lines or the transistor points, coldest first."""
    points = {}
    for name, value in figures.items():
        match = TEMPERATURE_NAME.match(name)
        if match and match.group(1) == source:
            sign = -1 if match.group(3) else 1
            points.setdefault(int(match.group(2)), []).append((sign * float(match.group(4)), value))
    return {code: sorted(line) for code, line in points.items()}


def trip_temperature(text, target):
    figures = record_figures(text)
    lines = residual_points(figures, "model")
    points = residual_points(figures, "transistor")
    if not lines or any(len(line) < 2 for line in lines.values()) or not points:
        raise PlotError("the temperature record lacks the model's lines or the transistor points")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for code, line in sorted(lines.items()):
        axis.plot([t for t, _ in line], [250 + v for _, v in line], "-", label=f"model, code {code}")
    for code, line in sorted(points.items()):
        axis.plot([t for t, _ in line], [250 + v for _, v in line], "o", label=f"transistors, code {code}")
    axis.axhspan(225, 275, color="0.9", zorder=0, label="limit")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("trip point (mV)")
    axis.set_title("tt, trimmed at 27 C")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def offsets(text, values_path, target):
    histograms = record_histograms(text)
    if "untrimmed_mv" not in histograms or "residual_mv" not in histograms:
        raise PlotError("the temperature record lacks its histograms")
    trim = {name: sign_off_values(values_path, name) for name in ("untrimmed_offset", "residual_offset")}
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    panels = [("untrimmed_mv", "untrimmed_offset", "untrimmed, code 10000", "model at 27 C"),
              ("residual_mv", "residual_offset", "after the 27 C trim", "model, worse of -20 and 85 C")]
    for axis, (name, row, title, model_label) in zip(axes, panels):
        bins = histograms[name]
        total = sum(count for _, count in bins)
        axis.bar([lower + 0.5 for lower, _ in bins], [count / total for _, count in bins], width=1.0,
                 color="0.7", label=f"{model_label}, {total} samples")
        samples = [value for _, _, _, value in trim[row]]
        axis.plot(samples, [0.002] * len(samples), "|", color="C3", markersize=14,
                  label=f"transistors at -20 and 85 C, {len(samples)} runs")
        axis.set_xlabel("trip point less 0.25 V (mV)")
        axis.set_title(title)
        axis.legend(fontsize=8)
    axes[0].set_ylabel("share of samples")
    figure.tight_layout()
    figure.savefig(target)


def corner_sections(text):
    """{corner: section text} of a record, from its '## corner' lines."""
    parts = re.split(r"^## (\w+)\s*$", text, flags=re.M)
    return {parts[index]: parts[index + 1] for index in range(1, len(parts), 2)}


def trip_code(text, target):
    sections = corner_sections(text)
    if not sections:
        raise PlotError("the codes record has no corner sections")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for corner, section in sections.items():
        figures = record_figures(section)
        trips = [require(figures, f"trip{code}_mv") for code in range(32)]
        axis.plot(range(32), trips, ".-", label=corner)
    axis.axhline(250, color="0.6", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("trip point (mV)")
    axis.set_title("model, from block runs")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def strobe_delay(values_path, target):
    delays = sign_off_values(values_path, "strobe_delay")
    order = {"ss_cold": 0, "tt": 1, "ff_hot": 2}
    delays.sort(key=lambda item: order.get(item[0], 3))
    figure, axis = plt.subplots(figsize=(4, 3), dpi=80)
    axis.bar([corner for corner, _, _, _ in delays], [value for _, _, _, value in delays], color="C0")
    axis.axhline(3.0, color="C3", label="limit")
    axis.axhline(1.5, color="C3", linestyle="--", label="stretch")
    axis.set_ylabel("CLK to OUT (ns)")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def main(arguments):
    if len(arguments) != 1:
        print("usage: plot_datasheet.py VALUES_CSV", file=sys.stderr)
        return 2
    values_path = Path(arguments[0])
    try:
        if not values_path.is_file():
            raise PlotError(f"no values file {values_path}; run the sign-off first")
        trip_code((RECORDS / "model_codes.txt").read_text(), ROOT / "doc" / "trip_code.png")
        text = (RECORDS / "model_temperature.txt").read_text()
        trip_temperature(text, ROOT / "doc" / "trip_temperature.png")
        offsets(text, values_path, ROOT / "doc" / "offsets.png")
        strobe_delay(values_path, ROOT / "doc" / "strobe_delay.png")
    except (PlotError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
