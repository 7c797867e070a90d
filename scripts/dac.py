"""Drift of the dac's full-scale step against temperature, from the three operating points of the dac bench."""

import os
import sys
from pathlib import Path

from measure import MeasureError

folder = Path(os.environ["SIGNOFF_DIR"])

try:
    rows = {}
    celsius = None
    for line in (folder / "dac.txt").read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        name, value = name.strip().rsplit(".", 1)[-1], float(value)
        if name == "celsius":
            celsius = round(value)
            rows[celsius] = {}
        elif celsius is None:
            raise MeasureError(f"{name} comes before any temperature")
        else:
            rows[celsius][name] = value
    if sorted(rows) != [-40, 27, 125] or any(set(row) != {"step", "bandgap"} for row in rows.values()):
        raise MeasureError("dac.txt does not hold step and bandgap at -40, 27 and 125 C")
    if not 0.02 < rows[27]["step"] < 0.2 or not 0.5 < rows[27]["bandgap"] < 0.9:
        raise MeasureError("the bias has not started or the dac gives no step")
except (MeasureError, OSError, ValueError) as error:
    sys.exit(f"dac: {error}")

reference = rows[27]["step"]
for celsius in (-40, 27, 125):
    tag = f"m{-celsius}" if celsius < 0 else f"{celsius}"
    print(f"step_{tag}_mv = {rows[celsius]['step'] * 1e3:.4g}")
drift = max(abs(rows[celsius]["step"] / reference - 1) for celsius in (-40, 125))
print(f"step_drift_pct = {drift * 100:.3g}")
