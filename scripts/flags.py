import os
import sys
from pathlib import Path

from measure import MeasureError, find_pulses, flag_errors, pin_state, read_wrdata, rising_edges

RELEASED = 1e-6


def train_flags(path, vdd):
    """Flags of a trim followed by a detector pulse train, from its wrdata file."""
    time, (hit, qdet, *pins) = read_wrdata(path, 9)
    done = pins[0]
    # done toggles in the first 20 ns of a run for the d_cosim workaround, before reset is released
    finished = [edge for edge in rising_edges(time, done, 0.5 * vdd) if edge > RELEASED]
    if not finished:
        raise MeasureError("the trim never asserted done")
    trimmed = finished[0]
    pulses = find_pulses(time, qdet, 1e-9)
    if any(start < trimmed for start, _ in pulses):
        raise MeasureError("a detector pulse comes before the end of the trim")
    edges = rising_edges(time, hit, 0.5 * vdd)
    counts = flag_errors(pulses, edges, trimmed, 2.0e-15, 8.0e-15)
    tight = flag_errors(pulses, edges, trimmed, 3.0e-15, 5.0e-15)
    code, rnd, _ = pin_state(pins, vdd)
    return {"errors": counts["errors"], "wrong": counts["wrong"], "missed": counts["missed"],
            "extra": counts["extra"], "errors_3_5fc": tight["errors"], "pulses": len(pulses),
            "trim_done_us": f"{trimmed * 1e6:.4g}", "code": code, "rnd": rnd}


if __name__ == "__main__":
    try:
        figures = train_flags(Path(os.environ["SIGNOFF_DIR"]) / "flags.dat", float(os.environ["SIGNOFF_VDD"]))
    except MeasureError as error:
        sys.exit(f"flags: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")
