"""S-curve of the model at its trimmed threshold: hit occupancy against charge with the ENC on."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_run
from measure import MeasureError

ELECTRON_FC = 1.602176634e-4
SEARCH_PULSES = 64
CURVE_PULSES = 200
CURVE_POINTS = 13


def occupancy(params, charge_fc, code, rnd, seeds):
    return float(np.mean([model_run.pulse(params, charge_fc, code, rnd, seed=seed)[0] > 0 for seed in seeds]))


def search(params, target_fc, first_seed):
    """Binary search of the code with rnd 0, keeping each bit whose occupancy at the target is at least 50%."""
    code = 0
    for bit in (16, 8, 4, 2, 1):
        seeds = range(first_seed, first_seed + SEARCH_PULSES)
        first_seed += SEARCH_PULSES
        if occupancy(params, target_fc, code | bit, 0, seeds) >= 0.5:
            code |= bit
    return code


def scurve_width(charges, occupancies):
    """Centre (50%) and width (half the distance from 16% to 84%) of a rising S-curve, in the charge's unit."""
    charges, occupancies = np.asarray(charges, float), np.asarray(occupancies, float)
    if len(charges) < 3 or np.any(np.diff(charges) <= 0):
        raise MeasureError("the charges must rise")
    if np.any((occupancies < 0) | (occupancies > 1)):
        raise MeasureError("an occupancy lies outside 0 to 1")
    if occupancies[0] > 0.16 or occupancies[-1] < 0.84:
        raise MeasureError("the curve does not span 16 to 84%")

    def crossing(level):
        # the first rise through the level, interpolated
        index = int(np.argmax(occupancies >= level))
        low, high = occupancies[index - 1], occupancies[index]
        return charges[index - 1] + (level - low) / (high - low) * (charges[index] - charges[index - 1])

    return crossing(0.5), (crossing(0.84) - crossing(0.16)) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default="model/typical.params")
    parser.add_argument("--target-fc", type=float, default=4.0)
    parser.add_argument("--record", required=True)
    arguments = parser.parse_args()
    try:
        model_run.build()
        params = Path(arguments.params)
        enc_fc = model_run.read_params(params)["enc_e"] * ELECTRON_FC
        code = search(params, arguments.target_fc, 1)
        threshold = model_run.threshold(params, code, 1)
        charges = threshold + enc_fc * np.linspace(-3, 3, CURVE_POINTS)
        seeds = range(10001, 10001 + CURVE_PULSES)
        occupancies = [occupancy(params, charge, code, 1, seeds) for charge in charges]
        centre, width = scurve_width(charges, occupancies)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"model_scurve: {error}")
    lines = [
        f"# written by make model-scurve (scripts/model_scurve.py) from the model with {params}",
        f"# search at {arguments.target_fc:g} fC with rnd 0, {SEARCH_PULSES} pulses a step; curve with rnd 1, "
        f"{CURVE_PULSES} pulses a point",
        f"code = {code}",
        f"threshold_noiseless_fc = {threshold:.4f}",
        f"enc_fc = {enc_fc:.4f}",
        f"centre_fc = {centre:.4f}",
        f"width_fc = {width:.4f}",
        "charge_fc occupancy",
        *[f"{charge:.4f} {value:.3f}" for charge, value in zip(charges, occupancies)], ""]
    Path(arguments.record).write_text("\n".join(lines))
    print("\n".join(lines), end="")


if __name__ == "__main__":
    main()
