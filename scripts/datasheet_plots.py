#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from kilhist import MeasurementError, figures, model, post  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (6.0, 3.4)
DPI = 100


def progress(text):
    print(f"datasheet_plots: {text}", flush=True)


def corner_thresholds(spec, corner):
    """Thresholds of codes 0 to 31 in volts, from a codes bench run."""
    path = spec / "codes" / corner / "bisection.txt"
    codes, lows, highs = post.parse_bisection(path.read_text(errors="replace"), str(path))
    return figures.codes_figures(codes, lows, highs)["thresholds"]


def plot_thresholds(spec, out, label):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    codes = np.arange(figures.CODE_COUNT)
    for corner in CORNERS:
        error = (corner_thresholds(spec, corner) - figures.threshold_volts(codes)) * 1e3
        axes.plot(codes, error, marker="o", markersize=3, linewidth=1, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("threshold code")
    axes.set_ylabel("threshold - 25 mV x (code - 16) (mV)")
    axes.set_title(f"Slice thresholds, schematic, {label}", fontsize=9)
    axes.legend(fontsize=7, ncol=4)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "thresholds.png")
    plt.close(figure)


def plot_histograms(spec, out, label, corner="tt"):
    path = spec / "entropy" / corner / "entropy_gaussian.log"
    text = path.read_text(errors="replace")
    rows = [("start codes", model.parse_histogram(text, "histogram_before")),
            ("training on", model.parse_histogram(text, "histogram")),
            ("codes held", model.parse_histogram(text, "histogram_held"))]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    width = 0.27
    for index, (name, counts) in enumerate(rows):
        share = counts / counts.sum()
        bits = model.entropy_from_counts(counts)
        axes.bar(np.arange(model.LEVELS) + (index - 1) * width, share, width, label=f"{name}, {bits:.3f} bit")
    axes.axhline(1 / model.LEVELS, color="grey", linewidth=0.5)
    axes.set_xlabel("output code")
    axes.set_ylabel("share of conversions")
    axes.set_title(f"Gaussian input (sigma 132 mV), model at {corner}, {label}", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(out / "histograms.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a sign-off run.")
    parser.add_argument("thresholds", type=Path, help="spec folder of a run that holds codes/CORNER/bisection.txt")
    parser.add_argument("thresholds_run", help="that run, as the plot names it")
    parser.add_argument("histograms", type=Path, help="spec folder of a run that holds entropy/tt/*.log")
    parser.add_argument("histograms_run", help="that run, as the plot names it")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    try:
        progress(f"thresholds from {arguments.thresholds}")
        plot_thresholds(arguments.thresholds, arguments.out, arguments.thresholds_run)
        progress(f"histograms from {arguments.histograms}")
        plot_histograms(arguments.histograms, arguments.out, arguments.histograms_run)
    except (MeasurementError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    progress(f"wrote thresholds.png and histograms.png in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
