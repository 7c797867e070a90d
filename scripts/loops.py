import os
import sys
from pathlib import Path

from loopgain import loop_figures, print_figures
from measure import MeasureError, run_deck

root = Path(__file__).resolve().parents[1]
work = Path(os.environ["SIGNOFF_DIR"])
header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

figures = {}
fragments = sorted((root / "benches" / "loops").glob("*.sp"))
if not fragments:
    sys.exit("loops: no deck under benches/loops")
for fragment in fragments:
    folder = work / fragment.stem
    try:
        run_deck(folder, f"loop gain of {fragment.stem}", fragment.read_text().replace("$ROOT", str(root)) + "\n.end",
                 header, netlist)
        found = loop_figures(folder)
        if not found:
            raise MeasureError(f"{fragment.name} wrote no loop gain")
    except MeasureError as error:
        sys.exit(f"loops: {fragment.name}: {error}")
    overlap = set(found) & set(figures)
    if overlap:
        sys.exit(f"loops: {', '.join(sorted(overlap))} written by two decks")
    figures.update(found)

print_figures(figures)
print(f"min_pm_deg = {min(margin for margin, _ in figures.values()):.4g}")
