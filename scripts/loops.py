import os
import subprocess
import sys
from pathlib import Path

from loopgain import loop_figures, print_figures
from measure import MeasureError

root = Path(__file__).resolve().parents[1]
work = Path(os.environ["SIGNOFF_DIR"])
header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

figures = {}
fragments = sorted((root / "benches" / "loops").glob("*.sp"))
if not fragments:
    sys.exit("loops: no deck under benches/loops")
for fragment in fragments:
    folder = work / fragment.stem
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([f"loop gain of {fragment.stem}", f'.include "{header}"', f'.include "{netlist}"',
                               fragment.read_text().replace("$ROOT", str(root)), ".end", ""]))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode or "error" in (run.stdout + run.stderr).lower().replace("reltol", ""):
        sys.exit(f"loops: ngspice failed on {fragment.name}, see {folder / 'run.log'}")
    try:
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
