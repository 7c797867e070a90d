"""Plot of the typical channel run: input, CSA output, shaper output with threshold, and hit."""

import sys

import matplotlib
import numpy as np

from measure import read_wrdata

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

source, target = sys.argv[1:3]
time, (detector, csa, shaper, threshold, hit) = read_wrdata(source, 5)
time = time * 1e6

figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 6.5))
axes[0].plot(time, detector, lw=0.8)
axes[0].set_ylabel("in (V)")
axes[1].plot(time, csa, lw=0.8)
axes[1].set_ylabel("csa_out (V)")
axes[2].plot(time, shaper, lw=0.8, label="sh_out")
axes[2].plot(time, threshold, lw=0.8, label="vth")
axes[2].set_ylabel("shaper (V)")
axes[2].legend(loc="upper right", fontsize=8)
axes[3].plot(time, hit, lw=0.8)
axes[3].set_ylabel("hit (V)")
axes[3].set_xlabel("time (us)")
for axis in axes:
    axis.grid(alpha=0.3)
figure.suptitle("make typ: whole channel at tt, schematic")
figure.tight_layout()
figure.savefig(target, dpi=80)
print(f"wrote {target} ({np.count_nonzero(time)} samples)")
