"""Shortest bench of every block at each crossing of the specification's ranges, recorded with its command."""

import argparse
import subprocess
import sys

from measure import MeasureError
from records import ROOT, describe_corner, parse_sim, read_config, revision, row_bench


def parse_blocks(words):
    """Pairs of block and bench from words such as 'bias=startup,loops'."""
    pairs = []
    for word in words:
        block, equals, benches = word.partition("=")
        if not equals or not block or not benches or "" in benches.split(","):
            raise MeasureError(f"{word!r} is not BLOCK=BENCH[,BENCH]")
        pairs += [(block, bench) for bench in benches.split(",")]
    return pairs


def bench_status(bench, parsed, rows):
    """failed, missed, met, or 'no row' for a bench that no row reads."""
    if bench in parsed["failures"]:
        return "failed"
    states = [state for name, state, _, _ in parsed["rows"] if name in rows and row_bench(rows[name]) == bench]
    if "not measured" in states:
        return "failed"
    if "missed" in states:
        return "missed"
    return "met" if states else "no row"


def run_crossing(config, corner, benches, cores, out):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(cores), "--out", f"{out}/{corner}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = run.stdout + run.stderr
    try:
        if run.returncode not in (0, 1):
            raise MeasureError(f"signoff sim exited with {run.returncode}: {text.strip().splitlines()[-1:]}")
        parsed = parse_sim(text, corner, benches)
    except MeasureError as error:
        parsed = {"figures": {}, "failures": {bench: f"no result, {error}" for bench in benches}, "rows": [],
                  "notes": [], "netlists": "no netlist ran"}
    return " ".join(command), parsed


def write_record(path, config, crossings, pairs, results, rows):
    benches = list(dict.fromkeys(bench for _, bench in pairs))
    lines = [f"# written by make crossings (scripts/crossings.py) at commit {revision()}",
             f"# corners from {config}", ""]
    for corner in crossings:
        command, parsed = results[corner["name"]]
        lines += [f"{corner['name']}: {describe_corner(corner)}", f"  command: {command}",
                  f"  netlists: {parsed['netlists']}"]
        for bench in benches:
            if bench in parsed["failures"]:
                lines.append(f"  {bench}: FAILED: {parsed['failures'][bench]}")
            else:
                lines.append(f"  {bench}: " + ", ".join(f"{name}={value}" for name, value in parsed["figures"][bench]))
        for name, _, status, detail in parsed["rows"]:
            lines.append(f"  row {name}: {status}: {detail}")
        lines += [f"  {note}" for note in parsed["notes"]]
        lines.append("")

    names = [corner["name"] for corner in crossings]
    width = max(len(name) for name in names + ["missed"]) + 2
    lines.append("block    bench    " + "".join(name.ljust(width) for name in names).rstrip())
    problems = 0
    for block, bench in pairs:
        states = [bench_status(bench, results[name][1], rows) for name in names]
        problems += sum(state in ("failed", "missed") for state in states)
        lines.append(f"{block:<8} {bench:<8} " + "".join(state.ljust(width) for state in states).rstrip())
    lines += ["", f"{problems} block and crossing pairs missed a row or failed" if problems
              else "every block met its rows at every crossing"]
    path.write_text("\n".join(lines) + "\n")
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--corners", help="a subset of the crossings, with commas between them")
    parser.add_argument("--record", default="results/crossings.txt")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("blocks", nargs="+", metavar="BLOCK=BENCH[,BENCH]")
    arguments = parser.parse_args()

    try:
        pairs = parse_blocks(arguments.blocks)
        own, _, rows = read_config(arguments.config)
        crossings = own
        if arguments.corners:
            wanted = arguments.corners.split(",")
            unknown = set(wanted) - {corner["name"] for corner in own}
            if unknown:
                raise MeasureError(f"{', '.join(sorted(unknown))} is not a crossing of {arguments.config}")
            crossings = [corner for corner in own if corner["name"] in wanted]
        if not crossings:
            raise MeasureError(f"{arguments.config} defines no corner of its own")
    except MeasureError as error:
        sys.exit(f"crossings: {error}")

    benches = list(dict.fromkeys(bench for _, bench in pairs))
    results = {}
    for corner in crossings:
        print(f"crossings: {corner['name']} ({describe_corner(corner)})", flush=True)
        results[corner["name"]] = run_crossing(arguments.config, corner["name"], benches, arguments.cores,
                                               arguments.out)
    record = ROOT / arguments.record
    record.parent.mkdir(parents=True, exist_ok=True)
    problems = write_record(record, arguments.config, crossings, pairs, results, rows)
    print(record.read_text(), end="")
    if problems:
        sys.exit(f"crossings: {problems} block and crossing pairs missed a row or failed, see {arguments.record}")


if __name__ == "__main__":
    main()
