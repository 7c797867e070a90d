"""Trip level of the hold comparator above the held baseline, from the dc sweeps of the hold_level bench."""

import os
import sys
from pathlib import Path

from measure import MeasureError, crossing_time, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
BASE_V = 0.4
TEMPS = (("m40", -40), ("27", 27), ("125", 125))


def trip_level_mv(sense, out2, vdd, base=BASE_V):
    """Sense above base, in mV, where out2 first falls through half the supply.

    out2 must start above half the supply (the comparator reads below the level at the sweep's start)."""
    if len(sense) < 2 or out2[0] <= 0.5 * vdd:
        raise MeasureError("out2 does not start high, so the sweep does not begin below the level")
    crossing = crossing_time(sense, out2, 0.5 * vdd, rising=False)
    if crossing is None:
        raise MeasureError("out2 never falls through half the supply in the sweep")
    return (crossing - base) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = {}
    try:
        title, body = (ROOT / "benches" / "hold_level.sp").read_text().split("\n", 1)
        run_deck(folder, title, f".param vdd={vdd}\n{body}", os.environ["SIGNOFF_HEADER"],
                 os.environ["SIGNOFF_NETLIST"], timeout=600)
        for name, _ in TEMPS:
            sense, (out2,) = read_wrdata(folder / f"level_{name}.dat", 1)
            levels[name] = trip_level_mv(sense, out2, vdd)
    except (MeasureError, OSError) as error:
        sys.exit(f"hold_level: {error}")
    for name, _ in TEMPS:
        print(f"level_{name}_mv = {levels[name]:.4g}")
    print(f"level_min_mv = {min(levels.values()):.4g}")


if __name__ == "__main__":
    main()
