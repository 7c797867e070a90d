"""Input offset of the shaper's servo transconductor at -40, 27 and 125 C, from the servo_offset bench."""

import argparse
import os
import re
import statistics
import sys
from pathlib import Path

from measure import FIGURE, MeasureError, run_deck

ROOT = Path(__file__).resolve().parents[1]
PRINTED = "v(sense)-v(vref_sh)"
NAMES = ("offset_27_mv", "change_m40_mv", "change_125_mv")


def offsets_mv(text):
    """The three printed offsets (-40, 27 and 125 C) in mV, in the order the deck prints them."""
    values = []
    for line in text.splitlines():
        if not line.strip().lower().startswith(PRINTED):
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasureError(f"unreadable offset line: {line.strip()}")
        values.append(float(match[2]) * 1e3)
    if len(values) != 3:
        raise MeasureError(f"expected three offsets, ngspice printed {len(values)}")
    return values


def sample_figures(text):
    """The three figures one sample's run printed, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in NAMES:
            if match[1] in figures:
                raise MeasureError(f"{match[1]} is printed twice")
            figures[match[1]] = float(match[2])
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise MeasureError(f"the run printed no {missing[0]}")
    return figures


def spread(values):
    """Mean, standard deviation and the larger end of mean plus or minus three of them."""
    if len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    mean, sd = statistics.fmean(values), statistics.stdev(values)
    return mean, sd, abs(mean) + 3 * sd


def record(folder, corners, command):
    """Each sample's figures and their spread at every corner, from a signoff sim run's folders."""
    lines = [f"# written by scripts/servo_offset.py --record from: {command}",
             "# schematic of the servo and the bias block, output held at 0.92 V; offset in mV at 27 C and",
             "# its change from 27 C to -40 and 125 C", "", "corner seed " + " ".join(NAMES)]
    table, failed = [], 0
    for corner in corners:
        runs = sorted(Path(folder).glob(f"{corner}_sample_*/command.log"))
        if not runs:
            raise MeasureError(f"no servo_offset run of {corner} under {folder}")
        samples = []
        for log in runs:
            seed = re.search(r"_sample_(\d+)$", log.parent.name)[1]
            try:
                figures = sample_figures(log.read_text())
            except MeasureError as error:
                lines.append(f"{corner} {seed} FAILED {error}")
                failed += 1
                continue
            samples.append(figures)
            lines.append(f"{corner} {seed} " + " ".join(f"{figures[name]:.4f}" for name in NAMES))
        for name in NAMES:
            mean, sd, end = spread([figures[name] for figures in samples])
            table.append(f"{corner} {name} {len(samples)} {mean:.4f} {sd:.4f} {end:.4f}")
    lines += ["", "# corner, figure, samples, mean, standard deviation, |mean| + 3 sd (mV)"] + table
    return "\n".join(lines) + "\n", failed


def main():
    if "--record" in sys.argv:
        parser = argparse.ArgumentParser()
        parser.add_argument("--record", required=True)
        parser.add_argument("--runs", required=True)
        parser.add_argument("--corners", required=True)
        parser.add_argument("--command", required=True)
        arguments = parser.parse_args()
        try:
            text, failed = record(arguments.runs, arguments.corners.split(","), arguments.command)
        except MeasureError as error:
            sys.exit(f"servo_offset: {error}")
        Path(arguments.record).write_text(text)
        if failed:
            sys.exit(f"servo_offset: {failed} samples failed, recorded in {arguments.record}")
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        title, body = (ROOT / "benches" / "servo_offset.sp").read_text().split("\n", 1)
        run_deck(folder, title, f".param vdd={vdd}\n{body}", os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], timeout=600)
        cold, room, hot = offsets_mv((folder / "run.log").read_text())
    except (MeasureError, OSError) as error:
        sys.exit(f"servo_offset: {error}")
    print(f"offset_27_mv = {room:.4f}")
    print(f"change_m40_mv = {cold - room:.4f}")
    print(f"change_125_mv = {hot - room:.4f}")


if __name__ == "__main__":
    main()
