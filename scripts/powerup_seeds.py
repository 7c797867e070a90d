"""Power-up of the whole channel on chosen mismatch samples, each from a 1 us supply ramp.

signoff draws sample N by MC_MM_SWITCH=1 and `.option seed=N` in its header, so the header of the run's
corner is copied once a seed with those two lines changed."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata, run_deck
from powerup import READY_MV, ready_time

ROOT = Path(__file__).resolve().parents[1]
SEEDS = (10010, 10013, 10018, 10027, 10030, 10039, 10040)
RUN_MS = 40.0
# tracking at the end: loops released, and the baseline still and near its reference
SETTLED_MV_PER_MS = 0.01
OFFSET_MV = 10.0
PROBES = ("xchannel.sh_out", "xchannel.vref_sh", "xchannel.hold", "hit")


def sample_header(text, seed):
    """The corner's header with mismatch on and the sample's seed; both lines must be there to change."""
    if not re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text, re.M | re.I):
        raise MeasureError("the header has no .param MC_MM_SWITCH=0 line")
    if not re.search(r"^\.option\s+seed\s*=\s*\d+\s*$", text, re.M | re.I):
        raise MeasureError("the header has no .option seed line")
    text = re.sub(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M | re.I)
    return re.sub(r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={seed}", text, flags=re.M | re.I)


def tracking(time, shaper, vref, hold, vdd, span=5e-3):
    """Whether the channel ends tracking: hold low over the last span, baseline still and near vref."""
    time = np.asarray(time, float)
    late = time >= time[-1] - span
    if late.sum() < 2:
        raise MeasureError("too few points at the end of the run")
    slope = np.polyfit(time[late], np.asarray(shaper, float)[late], 1)[0]
    offset = (shaper[-1] - vref[-1]) * 1e3
    released = bool(np.all(np.asarray(hold, float)[late] < 0.5 * vdd))
    return released and abs(slope) <= SETTLED_MV_PER_MS and abs(offset) <= OFFSET_MV, offset


def one_seed(folder, header_text, netlist, seed, vdd):
    work = folder / f"seed_{seed}"
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(sample_header(header_text, seed))
    bench = (ROOT / "benches" / "channel_tb.spice").read_text()
    channel = (ROOT / "spice" / "channel.spice").read_text().replace("$ROOT", str(ROOT))
    (work / "channel.spice").write_text(channel)
    bench = bench.replace(".include ../spice/channel.spice", f'.include "{work / "channel.spice"}"')
    body = "\n".join([bench, ".param powerup=1 force=1 forced_code=15 clock_cycles=0", "vqdet qdet 0 0",
                      ".control", "set num_threads=1", "save " + " ".join(f"v({probe})" for probe in PROBES),
                      f"tran 100n {RUN_MS:g}m 0 2u",
                      "wrdata powerup.dat " + " ".join(f"v({probe})" for probe in PROBES), ".endc", ".end"])
    run_deck(work, f"power-up of sample {seed}", body, header, netlist, timeout=3600)
    time, (shaper, vref, hold, hit) = read_wrdata(work / "powerup.dat", len(PROBES))
    settled, offset = tracking(time, shaper, vref, hold, vdd)
    return {"tracking": int(settled), "ready_ms": ready_time(time, shaper, READY_MV * 1e-3) * 1e3,
            "offset_mv": offset}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", default=",".join(str(seed) for seed in SEEDS))
    arguments = parser.parse_args()
    try:
        seeds = [int(word) for word in arguments.seeds.split(",")]
    except ValueError:
        sys.exit(f"powerup_seeds: {arguments.seeds!r} is not a list of seeds")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    jobs = int(os.environ.get("POWERUP_JOBS", "4"))
    try:
        with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
            results = list(pool.map(lambda seed: one_seed(folder, header_text, netlist, seed, vdd), seeds))
    except MeasureError as error:
        sys.exit(f"powerup_seeds: {error}")
    for seed, result in zip(seeds, results):
        print(f"tracking_{seed} = {result['tracking']}")
        print(f"ready_{seed}_ms = {result['ready_ms']:.4g}")
        print(f"offset_{seed}_mv = {result['offset_mv']:.3f}")
    print(f"not_tracking = {sum(1 for result in results if not result['tracking'])}")


if __name__ == "__main__":
    main()
