"""ENC at the shaper output from the noise bench: output noise over the peak gain of a 3 fC pulse."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import (ELECTRON, MeasureError, crossing_time, enc_electrons, integrate_density, noise_contributions,
                     printed_value, read_wrdata, rectified_shift)

PULSE_AT = 2e-6
TEST_CHARGE = 3e-15
SHOWN = 10

def enc_figures(folder, vdd):
    """Gain, output noise, ENC, input current, hold level and the device shares from the noise bench's files."""
    folder = Path(folder)
    input_ua = printed_value((folder / "input.txt").read_text(), "i(vfront)") * 1e6
    time, (shaper, hold) = read_wrdata(folder / "gain.dat", 2)
    before = (time > PULSE_AT - 0.5e-6) & (time < PULSE_AT)
    if not before.any() or time[-1] < PULSE_AT + 4e-6:
        raise MeasureError("gain.dat does not span the gain pulse")
    baseline = np.mean(shaper[before])
    swing = shaper[time > PULSE_AT].max() - baseline
    gain = swing / TEST_CHARGE
    held = crossing_time(time, hold, 0.5 * vdd)
    if held is None or held < PULSE_AT:
        raise MeasureError("the gain pulse did not raise the hold")
    level = float(np.interp(held, time, shaper)) - baseline
    freq, (density,) = read_wrdata(folder / "spectrum.dat", 1)
    output_rms = integrate_density(freq, density)
    devices, printed_total = noise_contributions((folder / "devices.txt").read_text())
    if abs(output_rms / printed_total - 1) > 0.05:
        raise MeasureError(f"integrated noise {output_rms:.4g} V and ngspice's total {printed_total:.4g} V disagree")
    enc = enc_electrons(output_rms, gain)
    return {"gain": gain, "output_rms": output_rms, "enc": enc, "input_ua": input_ua, "level": level,
            "devices": devices}


def main():
    try:
        figures = enc_figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, OSError) as error:
        sys.exit(f"enc: {error}")
    gain, output_rms, level = figures["gain"], figures["output_rms"], figures["level"]

    print(f"gain_mv_per_fc = {gain * 1e-12:.4g}")
    print(f"noise_uv = {output_rms * 1e6:.4g}")
    print(f"enc_e = {figures['enc']:.4g}")
    print(f"input_ua = {figures['input_ua']:.4g}")

    # noise above the hold level is hidden from the servo, which moves the baseline by the mean of what it sees
    print(f"hold_level_mv = {level * 1e3:.4g}")
    print(f"rectified_fc = {rectified_shift(output_rms, level) / gain * 1e15:.4g}")

    # largest shares, as ENC in electrons of each device alone
    ranked = sorted(figures["devices"].items(), key=lambda item: item[1], reverse=True)
    for instance, share in ranked[:SHOWN]:
        name = instance.removeprefix("xchannel.").replace(".", "_")
        print(f"share_{name}_e = {share / gain / ELECTRON:.4g}")
    rest = np.sqrt(sum(share ** 2 for _, share in ranked[SHOWN:]))
    print(f"share_others_e = {rest / gain / ELECTRON:.4g}")


if __name__ == "__main__":
    main()
