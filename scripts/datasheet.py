"""Write doc/datasheet.md from its template, the last sign-off table, the recorded results and the datasheet runs.

Every placeholder {{name}} of the template must be filled and every picture that it names must exist."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

from measure import MeasureError, printed_value

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
SHARES = 6
FLOW_FIGURES = {
    "violations": "routing and antenna violations",
    "slack_slow_ns": "worst slack, ss_100C_1v60, 5% derate (ns)",
    "slack_fast_ns": "worst slack, ff_n40C_1v95, 5% derate (ns)",
    "derate_pct": "on-chip variation derate (%)",
    "power_uw": "power, larger corner, default activity (uW)",
    "area_um2": "die area (um2)",
}


def record_table(text):
    """The first table of a results record: comment lines skipped, a header line, rows up to a blank,
    comment or `name = value` line."""
    rows = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#") or re.match(r"\S+ = ", line):
            if rows:
                break
            continue
        rows.append(line.split())
    if len(rows) < 2:
        raise MeasureError("the record holds no table with a header and a row")
    width = len(rows[0])
    for row in rows[1:]:
        if len(row) != width:
            raise MeasureError(f"the row {' '.join(row)!r} has {len(row)} fields, the header {width}")
    return rows


def markdown(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(row) + " |" for row in rows[1:]]
    return "\n".join(lines)


def signoff_table(text):
    """The rows of signoff's spec/table.md, which must hold its header and at least one row."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise MeasureError("the sign-off table has no header and rows")
    return "\n".join(lines)


def post_figures(text, names):
    return {name: printed_value(text, name) for name in names}


def powerup_sentence(text):
    """The ready times of the powerup record, as a sentence."""
    times = {}
    for line in text.splitlines():
        match = re.match(r"powerup (\w+): ready_ms=([-+.\deE]+),", line)
        if match:
            times[match[1]] = float(match[2])
    if set(times) != set(CORNERS):
        raise MeasureError("the powerup record does not give a ready time at every corner")
    return ", ".join(f"{times[corner]:.1f} ms at {corner}" for corner in CORNERS)


def corner_curves(rows):
    """Untrimmed and trimmed thresholds against temperature, by corner, from the corners record's table."""
    header = rows[0]
    try:
        corner, temp, before, after = (header.index(name) for name in ("corner", "temp", "q_untrimmed_fc", "q_fc"))
    except ValueError as error:
        raise MeasureError(f"the corners record lacks a column: {error}") from None
    curves = {}
    for row in rows[1:]:
        points = curves.setdefault(row[corner], [])
        points.append((float(row[temp]), float(row[before]), float(row[after])))
    for points in curves.values():
        points.sort()
    return curves


def plot_temperature(curves, target):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner, points in curves.items():
        temps, before, after = zip(*points)
        line, = axis.plot(temps, after, marker="o", label=f"{corner}, trimmed")
        axis.plot(temps, before, marker="x", ls="--", color=line.get_color(), label=f"{corner}, code 15")
    axis.axhspan(3.5, 4.5, color="green", alpha=0.08)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("threshold (fC)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    axis.set_title("make corners: typical sample, schematic channel, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def noise_rows(logs):
    """ENC and the largest shares at each corner from the noise bench's printed figures."""
    table = {}
    for corner, text in logs.items():
        figures = {}
        for line in text.splitlines():
            match = re.match(r"\s*(share_\w+_e)\s*=\s*(\S+)\s*$", line)
            if match:
                figures[match[1][len("share_"):-len("_e")]] = float(match[2])
        if not figures:
            raise MeasureError(f"the noise run at {corner} printed no share")
        table[corner] = {"enc": printed_value(text, "enc_e"), "shares": figures}
    return table


def plot_shares(table, target):
    names = []
    for figures in table.values():
        for name, _ in sorted(figures["shares"].items(), key=lambda item: -item[1])[:SHARES]:
            if name not in names and name != "others":
                names.append(name)
    names.append("others")
    figure, axis = plt.subplots(figsize=(8, 4))
    width = 0.8 / len(table)
    for index, (corner, figures) in enumerate(table.items()):
        values = [figures["shares"].get(name, 0.0) for name in names]
        axis.bar(np.arange(len(names)) + index * width, values, width, label=f"{corner}, ENC {figures['enc']:.0f} e")
    axis.set_xticks(np.arange(len(names)) + 0.4 - width / 2, names, rotation=35, ha="right", fontsize=7)
    axis.set_ylabel("ENC of the device alone (e)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, axis="y")
    axis.set_title("noise bench: .noise, schematic channel, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def figure_table(text, labels):
    """Rows of label and value for the named figures of a record of `name = value` lines."""
    rows = [["figure", "value"]]
    for name, label in labels.items():
        rows.append([label, f"{printed_value(text, name):g}"])
    return markdown(rows)


def scurve_points(text):
    """Charge and occupancy of the model's S-curve record, from its `charge_fc occupancy` table."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.split() == ["charge_fc", "occupancy"])
    except StopIteration:
        raise MeasureError("the S-curve record has no charge_fc occupancy table") from None
    points = []
    for line in lines[start + 1:]:
        if not line.strip() or line.startswith("#"):
            break
        fields = line.split()
        try:
            charge, occupancy = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"the S-curve line {line!r} is not two numbers") from None
        if not 0 <= occupancy <= 1:
            raise MeasureError(f"the occupancy {occupancy} lies outside 0 to 1")
        points.append((charge, occupancy))
    if len(points) < 3:
        raise MeasureError("the S-curve record has fewer than three points")
    return points


def plot_scurve(points, centre, width, target):
    charge, occupancy = zip(*points)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(charge, occupancy, marker="o")
    axis.axvline(centre, color="grey", lw=0.8, ls="--")
    axis.set_xlabel("charge (fC)")
    axis.set_ylabel("hit occupancy")
    axis.grid(alpha=0.3)
    axis.set_title(f"make model-scurve: model, tt fit, centre {centre:.2f} fC, width {width:.3f} fC", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    plt.close(figure)


def pending_table(text):
    rows = [["item", "reason"]]
    for line in text.splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise MeasureError(f"the pending line {line!r} has no reason")
            rows.append([f"`{key}`", reason.strip().replace("|", "/")])
    return markdown(rows)


def fill(template, values, folder):
    names = set(PLACEHOLDER.findall(template))
    missing = names - set(values)
    if missing:
        raise MeasureError(f"no value for {', '.join(sorted(missing))}")
    text = PLACEHOLDER.sub(lambda match: values[match[1]], template)
    for picture in re.findall(r"!\[[^\]]*\]\(([^)]+)\)", text):
        if not (folder / picture).is_file():
            raise MeasureError(f"the picture {picture} does not exist")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", type=Path, required=True, help="spec/table.md of signoff run signoff/channel.toml")
    parser.add_argument("--runs", type=Path, required=True, help="the folder of the datasheet's own signoff sim runs")
    arguments = parser.parse_args()
    doc = ROOT / "doc"
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        characteristics = signoff_table(arguments.table.read_text())
        corners = record_table((ROOT / "results" / "corners.txt").read_text())
        plot_temperature(corner_curves(corners), doc / "threshold-temperature.png")

        pulse_rows = [["corner", "CSA gain (mV/fC)", "shaper gain (mV/fC)", "peaking (us)", "waveform"]]
        waves = []
        for corner in CORNERS:
            run = arguments.runs / "pulse" / "spec" / "pulse" / corner
            figures = post_figures((run / "post.log").read_text(),
                                   ("csa_gain_4fc_mv_fc", "shaper_gain_4fc_mv_fc", "peaking_4fc_us"))
            pulse_rows.append([corner, *(f"{value:.3g}" for value in figures.values()), "4 fC"])
            waves += [corner, str(run / "pulse.dat")]
        subprocess.run([sys.executable, str(ROOT / "scripts" / "plot_pulse.py"), str(doc / "pulse-response.png"),
                        *waves], check=True)

        logs = {corner: (arguments.runs / "noise" / "spec" / "noise" / corner / "post.log").read_text()
                for corner in CORNERS}
        noise = noise_rows(logs)
        plot_shares(noise, doc / "enc-shares.png")
        noise_table = [["corner", "ENC (e)", *(f"share {rank}" for rank in range(1, 4))]]
        for corner, figures in noise.items():
            ranked = sorted(((name, value) for name, value in figures["shares"].items() if name != "others"),
                            key=lambda item: -item[1])[:3]
            noise_table.append([corner, f"{figures['enc']:.0f}", *(f"{name} {value:.0f} e" for name, value in ranked)])

        scurve = (ROOT / "results" / "model_scurve.txt").read_text()
        plot_scurve(scurve_points(scurve), printed_value(scurve, "centre_fc"), printed_value(scurve, "width_fc"),
                    doc / "model-scurve.png")
        scurve_figures = figure_table(scurve, {"code": "searched code at 4 fC", "centre_fc": "centre (fC)",
                                               "width_fc": "width, one standard deviation (fC)",
                                               "enc_fc": "ENC of the tt fit (fC)"})

        values = {
            "powerup": powerup_sentence((ROOT / "results" / "powerup.txt").read_text()),
            "characteristics": characteristics,
            "stamp": (f"From the table that `signoff run signoff/channel.toml` left in {arguments.table.parent.parent} "
                      f"(this file was generated at commit {commit}). Every transistor row runs on the schematic "
                      "blocks with the drawn core `tcore` as its extracted netlist, which signoff's Status column "
                      "calls the schematic. The model row compares the model with those transistors, the logic "
                      "rows come from RTL simulation and the flow rows from the routed trim logic."),
            "corners": markdown(corners),
            "pulse": markdown(pulse_rows),
            "noise": markdown(noise_table),
            "model": markdown(record_table((ROOT / "results" / "model_check.txt").read_text())),
            "scurve": scurve_figures,
            "rate": markdown(record_table((ROOT / "results" / "model_rate.txt").read_text())),
            "trim": markdown(record_table((ROOT / "results" / "model_trim.txt").read_text())),
            "burst": markdown(record_table((ROOT / "results" / "model_burst.txt").read_text())),
            "flow": figure_table((ROOT / "results" / "flow.txt").read_text(), FLOW_FIGURES),
            "pending": pending_table((ROOT / "signoff" / "pending").read_text()),
        }
        text = fill((doc / "datasheet.in.md").read_text(), values, doc)
    except (MeasureError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"datasheet: {error}")
    header = "<!-- generated by scripts/datasheet.py from doc/datasheet.in.md (make datasheet); edit the template -->\n"
    (doc / "datasheet.md").write_text(header + text)
    print(f"wrote {doc / 'datasheet.md'}")


if __name__ == "__main__":
    main()
