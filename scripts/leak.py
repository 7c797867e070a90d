"""Threshold shift as the detector leakage goes from 0 to 10 nA, at the run's conditions and code 15."""

import sys

from measure import MeasureError
from thr import RESOLUTION_FC, open_run

CODE = 15

folder, temp, vdd, spice, channel = open_run()
try:
    # both on the same bisection grid, so a shift below one step reads zero
    dark = channel.threshold(CODE, temp, vdd, leakage=0.0)
    leaky = channel.threshold(CODE, temp, vdd, leakage=10e-9)
except MeasureError as error:
    spice.close()
    sys.exit(f"leak: {error} (log in {folder / 'ngspice.log'})")
spice.close()

print(f"q_0na_fc = {dark:.4f}")
print(f"q_10na_fc = {leaky:.4f}")
print(f"resolution_fc = {RESOLUTION_FC:.4f}")
print(f"shift_fc = {abs(leaky - dark):.4f}")
