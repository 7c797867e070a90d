"""Record of the drift bench over mismatch samples: each sample's shares, and their mean and spread."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from measure import FIGURE, MeasureError

PARTS = ("csa", "shaper", "dac", "servo", "trip")
TAGS = ("m40", "125")


def sample_figures(text):
    """The drift and share figures that one sample's drift run printed, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match[1]
        if name in figures:
            raise MeasureError(f"{name} is printed twice")
        figures[name] = float(match[2])
    wanted = [f"drift_{tag}_fc" for tag in TAGS] + [f"share_{part}_{tag}_fc" for part in PARTS for tag in TAGS]
    missing = [name for name in wanted + ["code"] if name not in figures]
    if missing:
        raise MeasureError(f"the drift run printed no {missing[0]}")
    if not all(math.isfinite(figures[name]) for name in wanted):
        raise MeasureError("a drift figure is not finite")
    return figures


def summary(samples):
    """Mean and standard deviation of every drift figure over the samples, with the largest change."""
    if len(samples) < 2:
        raise MeasureError("a spread needs two samples or more")
    names = [f"drift_{tag}_fc" for tag in TAGS] + [f"share_{part}_{tag}_fc" for part in PARTS for tag in TAGS]
    table = {}
    for name in names:
        values = [figures[name] for figures in samples.values()]
        table[name] = (statistics.fmean(values), statistics.stdev(values), max(values, key=abs))
    return table


def read_runs(folder, corner):
    """Each sample's figures from the command logs of a signoff sim run of the drift bench."""
    runs = sorted(Path(folder).glob(f"{corner}_sample_*/command.log"))
    if not runs:
        raise MeasureError(f"no drift run of {corner} under {folder}")
    samples, failed = {}, {}
    for log in runs:
        seed = re.search(r"_sample_(\d+)$", log.parent.name)[1]
        try:
            samples[seed] = sample_figures(log.read_text())
        except MeasureError as error:
            failed[seed] = str(error)
    return samples, failed


def write(samples, failed, corner, command, path):
    lines = [f"# written by scripts/drift_record.py from: {command}",
             "# schematic channel, extracted core; changes of the trimmed threshold from 27 C in fC, each",
             "# split into the shares of the csa gain, shaper gain, dac step, servo offset and trip point",
             "", "corner seed code " + " ".join(f"drift_{tag}" for tag in TAGS) + " "
             + " ".join(f"{part}_{tag}" for tag in TAGS for part in PARTS)]
    for seed, figures in sorted(samples.items()):
        values = [f"{figures[f'drift_{tag}_fc']:.4f}" for tag in TAGS]
        values += [f"{figures[f'share_{part}_{tag}_fc']:.4f}" for tag in TAGS for part in PARTS]
        lines.append(f"{corner} {seed} {int(figures['code'])} " + " ".join(values))
    for seed, reason in sorted(failed.items()):
        lines.append(f"{corner} {seed} FAILED {reason}")
    lines += ["", f"# over {len(samples)} samples: mean, standard deviation and largest change, in fC"]
    for name, (mean, sd, largest) in summary(samples).items():
        lines.append(f"{name} {mean:.4f} {sd:.4f} {largest:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, help="the spec/drift folder of the signoff sim run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--record", required=True)
    arguments = parser.parse_args()
    try:
        samples, failed = read_runs(arguments.runs, arguments.corner)
        write(samples, failed, arguments.corner, arguments.command, arguments.record)
    except MeasureError as error:
        sys.exit(f"drift_record: {error}")
    if failed:
        sys.exit(f"drift_record: {len(failed)} samples failed, recorded in {arguments.record}")


if __name__ == "__main__":
    main()
