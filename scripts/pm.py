import os
import sys

from loopgain import loop_figures, print_figures
from measure import MeasureError

WANTED = ("csa_0pf", "csa_100pf")

try:
    figures = loop_figures(os.environ["SIGNOFF_DIR"])
    missing = [name for name in WANTED if name not in figures]
    if missing:
        raise MeasureError(f"no loop gain written for {', '.join(missing)}")
except MeasureError as error:
    sys.exit(f"pm: {error}")
print_figures(figures)
