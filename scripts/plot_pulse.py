"""Pulse response of the channel at each corner: CSA and shaper outputs against their baselines."""

import sys

import matplotlib
import numpy as np

from measure import read_wrdata

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BASELINE_US = (3.0, 4.9)


def main():
    target, *pairs = sys.argv[1:]
    if not pairs or len(pairs) % 2:
        sys.exit("plot_pulse: give the png, then corner and wave file pairs")
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    for corner, source in zip(pairs[::2], pairs[1::2]):
        time, (qdet, csa, shaper, vth, hit) = read_wrdata(source, 5)
        time = time * 1e6
        rest = (time > BASELINE_US[0]) & (time < BASELINE_US[1])
        if not rest.any():
            sys.exit(f"plot_pulse: {source} has no samples before the first pulse")
        axes[0].plot(time, (csa - csa[rest].mean()) * 1e3, lw=0.8, label=corner)
        line, = axes[1].plot(time, (shaper - shaper[rest].mean()) * 1e3, lw=0.8, label=corner)
        axes[1].plot(time, (vth - shaper[rest].mean()) * 1e3, lw=0.6, ls="--", color=line.get_color())
    axes[0].set_ylabel("csa_out (mV)")
    axes[1].set_ylabel("sh_out, vth dashed (mV)")
    axes[1].set_xlabel("time (us); pulses of 2, 4 and 20 fC at 5, 25 and 45 us")
    axes[1].set_ylim(-20, 260)
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(loc="upper left", fontsize=8)
    figure.suptitle("pulse bench: channel with code 16 forced, schematic channel, extracted core")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
