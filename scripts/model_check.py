"""Table of the model bench's figures at each corner, from the command logs of one signoff sim run."""

import argparse
import subprocess
import sys
from pathlib import Path

from measure import FIGURE, MeasureError

COLUMNS = ("q_model_fc", "q_transistors_fc", "err_fc", "csa_gain_mv_fc", "shaper_gain_mv_fc", "shaper_tau_ns",
           "baseline_mv", "hold_kick_fc", "dac_pedestal_mv", "dac_step_mv", "dac_half_mv", "disc_trip_mv",
           "disc_tau_ns", "enc_e")
LIMIT_FC = 0.3


def read_figures(text):
    """Figures printed as 'name = number', one a line; any other non-empty line fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if match is None:
            raise MeasureError(f"line {number} is not 'name = number': {line.strip()}")
        figures[match[1]] = float(match[2])
    missing = [name for name in COLUMNS if name not in figures]
    if missing:
        raise MeasureError(f"no figure {missing[0]}")
    return figures


def record(folder, corners):
    """Lines of the table, and whether every corner ran and met the limit."""
    lines = ["corner " + " ".join(COLUMNS) + " status"]
    good = True
    for corner in corners:
        log = Path(folder) / "model" / corner / "command.log"
        try:
            figures = read_figures(log.read_text())
        except (OSError, MeasureError) as error:
            lines.append(f"{corner} " + " ".join("-" for _ in COLUMNS) + f" FAILED ({error})")
            good = False
            continue
        status = "met" if figures["err_fc"] <= LIMIT_FC else "MISSED"
        good &= status == "met"
        lines.append(f"{corner} " + " ".join(f"{figures[name]:.4g}" for name in COLUMNS) + f" {status}")
    return lines, good


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True, help="the spec folder under the --out folder of signoff sim")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--record", required=True)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    lines, good = record(arguments.out, corners)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    text = "\n".join([
        f"# written by make model-check (scripts/model_check.py) from signoff sim signoff/channel.toml model "
        f"--corner {arguments.corners}, commit {commit or 'unknown'}",
        "# model threshold against the transistors' at code 16 with rnd 1 (schematic blocks, extracted core),",
        "# and the model's main parameters fitted at each corner",
        *lines, ""])
    Path(arguments.record).write_text(text)
    print(text, end="")
    if not good:
        sys.exit("model_check: a corner failed or missed the limit")


if __name__ == "__main__":
    main()
