"""Baseline under the trim's own test pulses at the silicon spacing, from the loops' periodic steady state."""

import os
import sys
from pathlib import Path

from load import Load, fc, operating_state
from measure import MeasureError
from thr import Channel, Spice, write_deck

SPACING_US = 500.0
CHARGE_FC = 4.0
CODE = 15


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    try:
        write_deck(folder, header, netlist)
        spice = Spice(folder / "thr.sp", folder, folder / "ngspice.log")
        try:
            initial = operating_state(Channel(spice, folder))
        finally:
            spice.close()
        load = Load(folder, header, netlist, temp, vdd, initial, period_us=SPACING_US)
        quiet = {"state": initial}
        gain = load.gain(quiet["state"], CODE)
        train = load.steady(CODE, CHARGE_FC, gain, quiet["state"])

        # the baseline just before the next pulse, from each steady state
        before = SPACING_US - 1.0
        levels = []
        for state, charge in ((quiet["state"], 0.0), (train["state"], CHARGE_FC)):
            time, shaper, *_ = load.run(state, CODE, before, charge, 1, step_ns=load.step_ns)
            levels.append(shaper[-1])
    except MeasureError as error:
        sys.exit(f"spacing: {error} (logs in {folder})")
    print(f"shift_fc = {fc(levels[1] - levels[0], gain):.4f}")
    print(f"lambda_servo = {train['lambda'][0]:.6f}")
    print(f"lambda_lcc = {train['lambda'][1]:.6f}")
    print(f"predicted_fc = {train['error_fc']:.2e}")
    print(f"duty = {train['duty']:.4f}")
    print(f"gain_mv_per_fc = {gain:.4g}")


if __name__ == "__main__":
    main()
