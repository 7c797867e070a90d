"""Histogram of the threshold before and after trim from the record of make mc."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from records import read_config, row_limit
from thr_record import read_record

BIN_FC = 0.05


def bins(groups, width):
    """Edges on multiples of width that cover every value of every group, and each group's counts.

    A value on an edge counts in the bin above it."""
    groups = [np.asarray(group, float) for group in groups]
    every = np.concatenate(groups) if groups else np.array([])
    if not len(every) or not np.all(np.isfinite(every)):
        raise MeasureError("no values, or a value that is not finite")
    if not width > 0:
        raise MeasureError("the bin width must be positive")
    low = math.floor(every.min() / width + 1e-9)
    high = math.floor(every.max() / width + 1e-9) + 1
    edges = np.arange(low, high + 1) * width
    counts = [np.bincount(np.floor(group / width + 1e-9).astype(int) - low, minlength=high - low) for group in groups]
    return edges, counts


def record_header(path):
    return [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# ")]


def plot(record, image, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    rows = read_record(record)
    limit = row_limit(read_config("signoff/channel.toml")[2], "threshold_trimmed")
    done = [row for row in rows if not row["status"].startswith(("FAILED", "NOT RUN"))]
    if not done:
        raise MeasureError(f"{record} holds no measured run")
    failed = sum(row["status"].startswith("FAILED") for row in rows)
    corners = list(dict.fromkeys(row["corner"] for row in done))
    samples = len({(row["corner"], row["seed"]) for row in done})
    header = record_header(record)
    commit = next((line.split(" at commit ", 1)[1] for line in header if " at commit " in line), "unknown")
    netlists = next((line.removeprefix("netlists: ").split(";")[0] for line in header if line.startswith("netlists: ")),
                    "netlists not given")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, name, title in ((axes[0], "q_untrimmed_fc", "before trim (code 15, rnd 1)"),
                              (axes[1], "q_fc", "after trim")):
        groups = [[row[name] for row in done if row["corner"] == corner] for corner in corners]
        edges, counts = bins(groups, BIN_FC)
        bottom = np.zeros(len(edges) - 1)
        for corner, count in zip(corners, counts):
            axis.bar(edges[:-1], count, width=BIN_FC, bottom=bottom, align="edge", label=corner)
            bottom += count
        axis.axvline(target, color="black", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("threshold (fC)")
    for side in (-1, 1):
        axes[1].axvline(target + side * limit, color="black", linestyle="--", linewidth=0.8)
    axes[0].yaxis.set_major_locator(MaxNLocator(integer=True))
    axes[0].set_ylabel("runs")
    axes[1].legend(fontsize=8)
    temps = ", ".join(f"{temp:g}" for temp in dict.fromkeys(row["temp"] for row in done))
    figure.suptitle(f"make mc, {samples} samples at {temps} C, {len(done)} runs, {failed} samples failed", fontsize=9)
    figure.text(0.01, 0.01, f"{netlists}, commit {commit}; dashed lines at {target:g} +/- {limit:g} fC",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(image, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record")
    parser.add_argument("image")
    parser.add_argument("--target-fc", type=float, default=4.0)
    arguments = parser.parse_args()
    try:
        plot(arguments.record, arguments.image, arguments.target_fc)
    except MeasureError as error:
        sys.exit(f"mc_histogram: {error}")


if __name__ == "__main__":
    main()
