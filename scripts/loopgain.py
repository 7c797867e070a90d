"""Phase margins of the loop-gain files that a deck leaves in its folder."""

from pathlib import Path

from measure import MeasureError, crossover, middlebrook, phase_margin, read_wrdata


def loop_figures(folder):
    """{loop name: (phase margin in degrees, crossover in Hz)} from mb_NAME.dat and loop_NAME.dat."""
    found = {}
    for path in sorted(Path(folder).glob("mb_*.dat")):
        freq, (tv, ti) = read_wrdata(path, 2, complex_values=True)
        loop = middlebrook(tv, ti)
        found[path.stem[3:]] = (phase_margin(freq, loop), crossover(freq, loop))
    for path in sorted(Path(folder).glob("loop_*.dat")):
        freq, (loop,) = read_wrdata(path, 1, complex_values=True)
        name = path.stem[5:]
        if name in found:
            raise MeasureError(f"loop {name} is written twice")
        found[name] = (phase_margin(freq, loop), crossover(freq, loop))
    return found


def print_figures(figures):
    for name, (margin, frequency) in figures.items():
        print(f"{name}_deg = {margin:.4g}")
        print(f"{name}_ugf_hz = {frequency:.4g}")
