"""Routing violations, slack at both corners, derate, power and area of the trim logic, from the reports of
the kit's stock OpenROAD flow (flow/run.sh)."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "trim" / "base"


class FlowError(Exception):
    pass


def last_count(log, pattern, what):
    counts = re.findall(pattern, log)
    if not counts:
        raise FlowError(f"no {what} in the route log")
    return int(counts[-1])


def route_violations(drc_report, route_log):
    """Routing DRC violations plus antenna violations of the routed block.

    The detailed router lists each remaining violation in its report and states the count in its log, and
    the two must agree. Antenna violations are counted by pin, from the last antenna check in the log."""
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    counted = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", "detailed route count")
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the route log counts {counted}")
    antenna = last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations", "antenna check")
    return counted + antenna


def corner_slacks(report):
    """Worst of setup and hold slack at each corner, in ns."""
    slacks = {}
    for line in report.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) slack (-?[\d.]+(?:e-?\d+)?)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, check, value = match.groups()
        slacks[corner, check] = float(value)
    worst = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at corner {corner}")
        worst[corner] = min(slacks[corner, "setup"], slacks[corner, "hold"])
    return worst


def derate_pct(sdc):
    """Smallest on-chip variation derate, in percent, that covers early and late cell and net delays.

    A derate on named objects, or on data or clock paths alone, is refused rather than read as global."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late)(?: -(cell_delay|net_delay))? ([\d.]+)", line.strip())
        if not match:
            raise FlowError(f"unreadable derate: {line!r}")
        edge, kind, value = match.groups()
        for delay in (kind,) if kind else ("cell_delay", "net_delay"):
            factors[edge, delay] = float(value)
    margins = []
    for edge in ("early", "late"):
        for delay in ("cell_delay", "net_delay"):
            if (edge, delay) not in factors:
                raise FlowError(f"no {edge} derate on {delay.replace('_', ' ')}s")
            factor = factors[edge, delay]
            margins.append((1 - factor if edge == "early" else factor - 1) * 100)
    return min(margins)


def power_uw(report):
    """Largest total power of the corners in the final report, in uW."""
    section = report.split("finish report_power", 1)
    if len(section) != 2:
        raise FlowError("no power section in the final report")
    totals = {}
    corner = None
    for line in section[1].splitlines():
        if line.startswith("Corner:"):
            corner = line.split()[1]
        elif line.startswith("Total") and corner is not None:
            try:
                totals[corner] = float(line.split()[4])
            except (IndexError, ValueError):
                raise FlowError(f"unreadable power total: {line!r}") from None
            corner = None
        elif line.startswith("====="):
            break
    missing = [name for name in CORNERS if name not in totals]
    if missing:
        raise FlowError(f"no power total at corner {', '.join(missing)}")
    return max(totals.values()) * 1e6


def die_area_um2(metrics):
    try:
        return float(json.loads(metrics)["finish__design__die__area"])
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"no die area in the final metrics ({error})") from None


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN

    def read(path):
        try:
            return path.read_text()
        except OSError as error:
            raise FlowError(str(error)) from None

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    return {
        "violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "derate_pct": derate_pct(read(reports / "6_constraints.sdc")),
        "power_uw": power_uw(read(reports / "6_finish.rpt")),
        "area_um2": die_area_um2(read(logs / "6_report.json")),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", type=Path, help="flow work folder (default $SIGNOFF_DIR/flow)")
    parser.add_argument("--reports-only", action="store_true", help="read a finished run without running the flow")
    args = parser.parse_args()
    work = args.work or Path(os.environ["SIGNOFF_DIR"]) / "flow"

    # $SIGNOFF_NETLIST is not read, because the flow starts from the RTL; signoff accepts a no_corners bench without it
    if not args.reports_only:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], timeout=900)
        if result.returncode:
            sys.exit(f"flow: the OpenROAD flow failed (log in {work / 'flow.log'})")

    try:
        values = figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
