import os
import sys
from pathlib import Path

from measure import MeasureError, code_windows, core_decisions, read_wrdata

# a trip point more than 20 mV (nine codes, about 2 fC) from the dac level is taken as a wrong decision
TOLERANCE = 20e-3

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

try:
    time, (inp, vref, vth, hit, rnd, *bits) = read_wrdata(folder / "core.dat", 10)
    windows = code_windows(time, rnd, bits, vdd)
    counts = core_decisions(time, inp, vref, vth, hit, windows, vdd, TOLERANCE)
except MeasureError as error:
    sys.exit(f"core: {error}")

for name in ("errors", "missed", "extra", "order", "windows"):
    print(f"{name} = {counts[name]}")
print(f"lsb_mv = {counts['lsb'] * 1e3:.4g}")
print(f"offset_mv = {counts['offset'] * 1e3:.4g}")
