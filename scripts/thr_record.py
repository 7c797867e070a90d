"""Threshold before and after trim at every corner and temperature, on the typical sample or over mismatch."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from measure import MeasureError
from records import ROOT, bench_messages, read_config, revision, row_limit

BENCH = "thr_temps"
CODE_END = 31
CODE_MARGIN = 2
FIELDS = ("q_untrimmed_fc", "q_fc", "err_fc", "lsb_fc")
COLUMNS = "corner seed temp vdd code code_ok q_untrimmed_fc q_fc err_fc lsb_fc status"


def read_entries(path):
    """One dictionary a run from the JSON lines that thr.py --temps appends."""
    path = Path(path)
    if not path.is_file():
        return []
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
            if not isinstance(entry, dict) or not {"corner", "seed", "vdd", "temps"} <= set(entry):
                raise ValueError("keys missing")
            if "error" not in entry and not isinstance(entry.get("code"), int):
                raise ValueError("no code")
            for figures in entry["temps"].values():
                if set(figures) != set(FIELDS) or not all(math.isfinite(figures[name]) for name in FIELDS):
                    raise ValueError("figures missing")
        except (ValueError, TypeError, AttributeError) as error:
            raise MeasureError(f"{path}:{number}: not a record of thr: {error}") from None
        entries.append(entry)
    return entries


def bench_temps(config):
    """Temperatures of the thr_temps command, from its --temps option in the configuration."""
    try:
        benches = tomllib.loads((ROOT / config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {config}: {error}") from None
    commands = [bench.get("command", "") for bench in benches if bench.get("name") == BENCH]
    found = re.findall(r"--temps=(\S+)", commands[0]) if len(commands) == 1 else []
    if len(found) != 1:
        raise MeasureError(f"{config} has no single {BENCH} bench with --temps=")
    try:
        return [float(word) for word in found[0].split(",")]
    except ValueError:
        raise MeasureError(f"{BENCH} has temperatures that are not numbers: {found[0]}") from None


def code_ok(code):
    return CODE_MARGIN <= code <= CODE_END - CODE_MARGIN


def record_rows(entries, corners, temps, samples, limit, said=None, not_run=None):
    """Table rows of the record, a failing or missing run included, in corner and seed order.

    samples is the count of runs expected at each corner (1 on the typical sample), and said holds
    what signoff sim printed of the bench's failures, by corner. With not_run, a missing run is
    recorded as NOT RUN with that reason instead of as a failure."""
    said = said or {}
    rows = []
    for corner in corners:
        runs = sorted((entry for entry in entries if entry["corner"] == corner), key=lambda entry: str(entry["seed"]))
        seeds = [str(entry["seed"]) for entry in runs]
        if len(set(seeds)) != len(seeds):
            raise MeasureError(f"a sample at {corner} is recorded twice")
        for entry in runs:
            code = entry.get("code")
            for temp in temps:
                figures = entry["temps"].get(f"{temp:g}")
                if figures is None:
                    continue
                status = "met" if figures["err_fc"] <= limit else "MISSED"
                rows.append([corner, str(entry["seed"]), f"{temp:g}", f"{entry['vdd']:g}", str(code), str(int(code_ok(code))),
                             *(f"{figures[name]:.4f}" for name in FIELDS), status])
            missing = [f"{temp:g}" for temp in temps if f"{temp:g}" not in entry["temps"]]
            if "error" in entry or missing:
                reason = entry.get("error", f"no figures at {', '.join(missing)} C")
                rows.append([corner, str(entry["seed"]), "-", f"{entry['vdd']:g}",
                             "-" if code is None else str(code), "-" if code is None else str(int(code_ok(code))),
                             "-", "-", "-", "-", f"FAILED {reason}"])
        for _ in range(samples - len(runs)):
            status = (f"NOT RUN {not_run}" if not_run else
                      f"FAILED no record line{'; signoff sim said: ' + said[corner] if corner in said else ''}")
            rows.append([corner, "?", "-", "-", "-", "-", "-", "-", "-", "-", status])
    return rows


def summary_rows(rows, corners, temps, stretch):
    """Per corner and temperature: runs, failures, codes, mean and sigma before and after trim, worst error."""
    table = []
    for corner in corners:
        failed = sum(1 for row in rows if row[0] == corner and row[10].startswith("FAILED"))
        for temp in temps:
            done = [row for row in rows if row[0] == corner and row[2] == f"{temp:g}"]
            if not done:
                table.append([corner, f"{temp:g}", "0", str(failed)] + ["-"] * 10)
                continue
            codes = [int(row[4]) for row in done]
            before, after, error = ([float(row[index]) for row in done] for index in (6, 7, 8))
            table.append([corner, f"{temp:g}", str(len(done)), str(failed), str(min(codes)), str(max(codes)),
                          str(sum(not code_ok(code) for code in codes)), *mean_sigma(before), *mean_sigma(after),
                          f"{max(error):.4f}", str(sum(row[10] == "MISSED" for row in done)),
                          str(sum(value > stretch for value in error))])
    return table


def mean_sigma(values):
    mean = sum(values) / len(values)
    if len(values) < 2:
        return f"{mean:.4f}", "-"
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return f"{mean:.4f}", f"{sigma:.4f}"


def columns(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]) - 1)]
    return [" ".join(word.ljust(width) for word, width in zip(row, widths)) + " " + row[-1] for row in rows]


def write_record(path, target, header, rows, summary, limit, stretch):
    # a failing or missing sample has exactly one FAILED row
    failed = sum(row[10].startswith("FAILED") for row in rows)
    not_run = sum(row[10].startswith("NOT RUN") for row in rows)
    missed = sum(row[10] == "MISSED" for row in rows)
    near_end = {(row[0], row[1]) for row in rows if row[5] == "0"}
    lines = [*header,
             "# code from one search a sample at 27 C and 1.8 V, threshold by charge bisection at the corner's",
             "# supply and each temperature, with the code forced through the pins",
             f"# target {target:g} fC, the specification's limit on err_fc is {limit:g} fC (stretch {stretch:g} fC),",
             f"# code_ok is 1 when the searched code is at least {CODE_MARGIN} away from 0 and {CODE_END}", "",
             *columns([COLUMNS.split()] + rows), "",
             *columns([["corner", "temp", "runs", "failed", "code_min", "code_max", "code_near_end",
                        "q_untrimmed_mean", "q_untrimmed_sigma", "q_fc_mean", "q_fc_sigma", "err_fc_worst",
                        "over_limit", "over_stretch"]] + summary), "",
             f"{missed} runs over {limit:g} fC, {len(near_end)} samples with a code within {CODE_MARGIN} of an end, "
             f"{failed} samples failed" + (f", {not_run} samples not run" if not_run else "")]
    path.write_text("\n".join(lines) + "\n")
    return missed, len(near_end), failed


def read_record(path):
    """Rows of a record written by write_record, as dictionaries of the column names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    names = COLUMNS.split()
    starts = [number for number, line in enumerate(lines) if line.split() == names]
    if len(starts) != 1:
        raise MeasureError(f"{path} has no single table header")
    rows = []
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.strip():
            break
        words = line.split(maxsplit=len(names) - 1)
        if len(words) != len(names) or not words[-1].startswith(("met", "MISSED", "FAILED", "NOT RUN")):
            raise MeasureError(f"{path}:{number}: not a row of the record")
        row = dict(zip(names, words))
        if not row["status"].startswith(("FAILED", "NOT RUN")):
            try:
                for name in ("temp", "vdd", *FIELDS):
                    row[name] = float(row[name])
                row["code"] = int(row["code"])
            except ValueError:
                raise MeasureError(f"{path}:{number}: a figure is not a number") from None
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no row")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--made-by", default="mc", choices=("corners", "mc"))
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--samples", type=int, default=0, help="0 for the typical sample")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--target-fc", default="4")
    parser.add_argument("--record", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--plot", metavar="PNG", help="histogram of the record")
    parser.add_argument("--from-lines", action="store_true",
                        help="write the record from the lines of a run that was stopped, without running")
    arguments = parser.parse_args()

    corners = arguments.corners.split(",")
    if arguments.made_by == "mc" and arguments.samples < 2:
        sys.exit("thr_record: make mc needs SEEDS of 2 or more, because signoff draws no single sample")
    if arguments.made_by == "corners" and arguments.samples:
        sys.exit("thr_record: make corners runs the typical sample only")
    try:
        _, known, rows = read_config("signoff/channel.toml")
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise MeasureError(f"{', '.join(unknown)} is not a corner of signoff/channel.toml")
        limit = row_limit(rows, "threshold_trimmed")
        stretch = row_limit(rows, "threshold_trimmed_stretch")
        temps = bench_temps("signoff/channel.toml")
    except MeasureError as error:
        sys.exit(f"thr_record: {error}")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    lines = out / "thr_temps.jsonl"
    command = ["signoff", "sim", "signoff/channel.toml", BENCH, "--corner", ",".join(corners)]
    if arguments.samples:
        command += ["--samples", str(arguments.samples), "--seed", str(arguments.seed)]
    command += ["-j", str(arguments.cores), "--out", f"{arguments.out}/signoff"]
    if arguments.from_lines:
        # a stopped run leaves its finished samples in the lines; the others are recorded as not run
        if not lines.is_file():
            sys.exit(f"thr_record: no lines in {lines} to write the record from")
        said, messages = "", {}
        not_run = "the run was stopped before this sample finished"
        netlists = "as in the stopped run"
        stopped = ["# from the lines of a run that was stopped before every sample finished"]
    else:
        lines.unlink(missing_ok=True)
        environment = dict(os.environ, THR_RECORD=str(lines), TARGET_FC=arguments.target_fc)
        run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        said = run.stdout + run.stderr
        (out / "signoff.log").write_text(said)
        if run.returncode not in (0, 1):
            sys.exit(f"thr_record: signoff sim exited with {run.returncode}, nothing recorded: {said.strip()}")
        netlists = next((line.removeprefix("Not a sign-off. ") for line in said.splitlines()
                         if line.startswith("Not a sign-off. ")), "not given by signoff sim")
        messages = bench_messages(said, BENCH)
        not_run, stopped = None, []

    try:
        entries = read_entries(lines)
        table = record_rows(entries, corners, temps, max(arguments.samples, 1), limit, messages, not_run)
    except MeasureError as error:
        sys.exit(f"thr_record: {error}")
    header = [f"# written by make {arguments.made_by} (scripts/thr_record.py) at commit {revision()}",
              f"# command: THR_RECORD={arguments.out}/thr_temps.jsonl TARGET_FC={arguments.target_fc} {' '.join(command)}",
              f"# netlists: {netlists}", *stopped]
    record = ROOT / arguments.record
    record.parent.mkdir(parents=True, exist_ok=True)
    missed, near_end, failed = write_record(record, float(arguments.target_fc), header, table,
                                            summary_rows(table, corners, temps, stretch), limit, stretch)
    print(record.read_text(), end="")
    if arguments.plot:
        from mc_histogram import plot
        try:
            plot(record, ROOT / arguments.plot, float(arguments.target_fc))
        except MeasureError as error:
            sys.exit(f"thr_record: no histogram: {error}")
    if missed or near_end or failed or not_run:
        sys.exit(f"thr_record: {missed} runs over the limit, {near_end} codes near an end, {failed} samples failed"
                 f"{', and the run was stopped' if not_run else ''}, see {arguments.record}")


if __name__ == "__main__":
    main()
