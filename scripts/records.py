"""Configurations, signoff sim printouts and revisions for the recorded runs (make crossings, corners, mc)."""

import re
import subprocess
import tomllib
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# configurations

def read_config(path, root=ROOT):
    """Corners of the file itself, every corner and every row, following its includes.

    Rows and corners come back as the dictionaries of their TOML tables."""
    seen = set()

    def load(name):
        file = (root / name).resolve()
        if file in seen:
            raise MeasureError(f"{name} is included twice")
        seen.add(file)
        try:
            table = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"cannot read {name}: {error}") from None
        includes = table.get("include", [])
        corners, rows = [], []
        for included in [includes] if isinstance(includes, str) else includes:
            more_corners, more_rows = load(included)
            corners += more_corners
            rows += more_rows
        return corners + table.get("corner", []), rows + table.get("spec", [])

    corners, rows = load(path)
    own = tomllib.loads((root / path).read_text()).get("corner", [])
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a corner name repeats")
    return own, {corner["name"]: corner for corner in corners}, {row["name"]: row for row in rows}


def describe_corner(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    words += [f"{part} {corner[part]}" for part in ("res", "cap") if part in corner]
    return ", ".join(words)


def row_bench(row):
    bench, dot, _ = row["figure"].partition(".")
    if not dot:
        raise MeasureError(f"row {row['name']} has no bench in its figure {row['figure']}")
    return bench


def row_limit(rows, name):
    """The max of a locked row, as the specification sets it."""
    if name not in rows or "max" not in rows[name]:
        raise MeasureError(f"no row {name} with a max")
    return float(rows[name]["max"])


def revision(root=ROOT):
    """Short commit, marked when the worktree holds changes, or 'unknown' outside git."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with uncommitted changes" if changes else commit


# signoff sim printout

# a value, or a spread over mismatch samples such as 17..18(sigma 0.707)
FIGURE_PAIR = re.compile(r"^[A-Za-z_][\w.\[\]()-]*=[^\s=,]+(\(sigma [^)\s]+\))?$")
SHOWN_FIGURES = re.compile(r"^(.*?)( and (\d+) more)?$")
ROW_LINE = re.compile(r"^row ([\w.-]+), ([^:]+): (.*)$")
ROW_STATES = ("met", "missed", "not measured")


def is_figures(message):
    """Whether a bench's line of signoff sim holds only figures, 'name=value' between commas."""
    return all(FIGURE_PAIR.match(pair) for pair in message.split(", "))


def bench_messages(text, bench):
    """What signoff sim said of a bench other than its figures, by corner."""
    said = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        where, colon, message = line[len(bench) + 1:].partition(": ")
        if colon and where and not is_figures(message):
            said.setdefault(where.split()[0], []).append(message)
    return {corner: "; ".join(messages) for corner, messages in said.items()}


def parse_sim(text, corner, benches):
    """Figures, failures, rows and notes of one signoff sim run of some benches at one corner.

    A line of no known form is refused, and so is a bench that printed neither figures nor a failure."""
    figures, failures, rows, notes = {}, {}, [], []
    netlists = None
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip():
            continue
        if line.startswith("Not a sign-off. "):
            netlists = line.removeprefix("Not a sign-off. ")
            continue
        if line.lower().startswith("note:"):
            notes.append(line)
            continue
        row = ROW_LINE.match(line)
        if row:
            state = next((state for state in ROW_STATES if row[2].startswith(state)), None)
            if state is None:
                raise MeasureError(f"row {row[1]} has an unknown status: {row[2]}")
            rows.append((row[1], state, row[2], row[3]))
            continue
        bench, _, rest = line.partition(" ")
        where, colon, message = rest.partition(": ")
        if bench in benches and where == corner and colon:
            # signoff sim shows the first figures of a long list and counts the rest
            shown, more, hidden = SHOWN_FIGURES.match(message).groups()
            if is_figures(shown):
                figures[bench] = [tuple(pair.split("=", 1)) for pair in shown.split(", ")]
                if more:
                    notes.append(f"note: signoff sim showed the first figures of {bench} and {hidden} more in "
                                 "its run folder")
            else:
                failures[bench] = message
            continue
        raise MeasureError(f"a line of signoff sim is not understood: {line}")
    missing = [bench for bench in benches if bench not in figures and bench not in failures]
    if missing:
        raise MeasureError(f"signoff sim printed nothing for {', '.join(missing)} at {corner}")
    if netlists is None:
        raise MeasureError("signoff sim did not say which netlists it ran")
    return {"figures": figures, "failures": failures, "rows": rows, "notes": notes, "netlists": netlists}
