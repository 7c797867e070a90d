"""Measurements on ngspice results: loop gain, settling, noise, flags and threshold search."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(Exception):
    pass


class BracketError(MeasureError):
    """The threshold lies outside the bracket given to the bisection."""


# wrdata files

def read_wrdata(path, vectors, complex_values=False):
    """Columns of an ngspice wrdata file: the scale, then one array per vector.

    wrdata repeats the scale before every vector, and writes a real and an
    imaginary column for a complex one."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width * vectors:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width * vectors}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    scale = table[:, 0]
    columns = []
    for index in range(vectors):
        first = width * index
        if not np.allclose(table[:, first], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: vector {index + 1} has a scale of its own")
        if complex_values:
            columns.append(table[:, first + 1] + 1j * table[:, first + 2])
        else:
            columns.append(table[:, first + 1])
    return scale, columns


# loop gain

def middlebrook(tv, ti):
    """Loop gain from a voltage and a current injection at one break point."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1.

    The loop gain of a negative feedback loop is positive at low frequency,
    and its phase is unwrapped from the lowest frequency."""
    freq, loop = np.asarray(freq, float), np.asarray(loop, complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so no crossover is seen")
    if loop[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency: positive feedback, or the sign is swapped")
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls to 1")
    index = below[0]
    phase = np.unwrap(np.angle(loop))
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(crossing)


def crossover(freq, loop):
    """Frequency where the loop gain magnitude first falls through 1, interpolated on log axes."""
    freq, magnitude = np.asarray(freq, float), np.abs(np.asarray(loop, complex))
    below = np.nonzero(magnitude <= 1)[0]
    if not len(below) or below[0] == 0:
        raise MeasureError("no crossover in the sweep")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    return 10 ** (np.log10(freq[index - 1]) + share * (np.log10(freq[index]) - np.log10(freq[index - 1])))


# settling

def crossing_time(time, value, level, rising=True):
    """First time that value crosses level in the given direction, interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    before, after = value[:-1], value[1:]
    hits = np.nonzero((before < level) & (after >= level) if rising else (before > level) & (after <= level))[0]
    if not len(hits):
        return None
    index = hits[0]
    share = (level - before[index]) / (after[index] - before[index])
    return time[index] + share * (time[index + 1] - time[index])


def settle_time(time, signals, started, start, tolerance=0.02):
    """Time from start until every signal stays within tolerance of its started-state value.

    A signal still outside at the last sample, or a transient that ends
    before start, reads the whole length from start to the end."""
    time = np.asarray(time, float)
    if start is None or start >= time[-1]:
        raise MeasureError("the supply never reaches its start level in the transient")
    length = time[-1] - start
    latest = start
    for signal, target in zip(signals, started, strict=True):
        if target == 0:
            raise MeasureError("a started-state value of 0 cannot set a relative band")
        outside = np.abs(np.asarray(signal, float) - target) > tolerance * abs(target)
        if outside[-1]:
            return length
        late = np.nonzero(outside & (time >= start))[0]
        if len(late):
            latest = max(latest, time[late[-1] + 1])
    return latest - start


# noise

def enc_electrons(output_noise_vrms, gain_v_per_coulomb):
    """Equivalent noise charge: output rms noise over the peak gain, in electrons."""
    if not output_noise_vrms > 0:
        raise MeasureError("the output noise must be positive")
    if not gain_v_per_coulomb > 0:
        raise MeasureError("the gain must be positive")
    return output_noise_vrms / gain_v_per_coulomb / ELECTRON


def integrate_density(freq, density):
    """rms value from a noise density in V/sqrt(Hz), by the trapezoid rule over the sweep."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    power = density ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


# pulses and flags

def rectified_shift(sigma, level):
    """Mean of Gaussian noise of rms sigma below level: what a loop held above level sees, as a magnitude."""
    if sigma <= 0 or not math.isfinite(sigma) or not math.isfinite(level):
        raise MeasureError("the noise must be positive and the level finite")
    ratio = level / sigma
    density = math.exp(-0.5 * ratio ** 2) / math.sqrt(2 * math.pi)
    below = 0.5 * (1 + math.erf(ratio / math.sqrt(2)))
    return sigma * density / below


def find_pulses(time, current, floor):
    """Start time and charge of each pulse of a current waveform, in seconds and coulombs.

    A pulse is a run of samples above floor."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    active = current > floor
    pulses = []
    index = 0
    while index < len(time):
        if not active[index]:
            index += 1
            continue
        first = max(index - 1, 0)
        while index < len(time) and active[index]:
            index += 1
        last = min(index, len(time) - 1)
        part = slice(first, last + 1)
        charge = float(np.sum((current[part][1:] + current[part][:-1]) / 2 * np.diff(time[part])))
        pulses.append((float(time[first]), charge))
    return pulses


def rising_edges(time, value, level):
    time, value = np.asarray(time, float), np.asarray(value, float)
    before, after = value[:-1], value[1:]
    edges = []
    for index in np.nonzero((before < level) & (after >= level))[0]:
        share = (level - before[index]) / (after[index] - before[index])
        edges.append(float(time[index] + share * (time[index + 1] - time[index])))
    return edges


def flag_errors(pulses, edges, start, quiet_max, fire_min):
    """Wrong, missed and extra flags of a pulse train.

    Each pulse owns the flags from its own start to the next pulse's start.
    A pulse of at most quiet_max must raise none, one of at least fire_min
    exactly one; between the two any count of one or none is accepted.
    Flags after start and before the first pulse are extra."""
    if not pulses:
        raise MeasureError("no pulse in the train")
    pulses = sorted(pulses)
    edges = [edge for edge in edges if edge >= start]
    counts = {"wrong": 0, "missed": 0, "extra": 0}
    counts["extra"] += sum(1 for edge in edges if edge < pulses[0][0])
    for number, (begin, charge) in enumerate(pulses):
        end = pulses[number + 1][0] if number + 1 < len(pulses) else math.inf
        flags = sum(1 for edge in edges if begin <= edge < end)
        if charge <= quiet_max:
            counts["wrong"] += flags
        else:
            counts["extra"] += max(flags - 1, 0)
            if charge >= fire_min and flags == 0:
                counts["missed"] += 1
    counts["errors"] = counts["wrong"] + counts["missed"] + counts["extra"]
    return counts


# trim logic pins

def pin_state(columns, vdd):
    """Code, rnd and done at the end of a run, from the columns done, rnd, c0 to c4."""
    done, rnd, *bits = columns
    if len(bits) != 5:
        raise MeasureError(f"{len(bits)} code bits, expected 5")
    code = sum(1 << number for number, bit in enumerate(bits) if bit[-1] > 0.5 * vdd)
    return code, int(rnd[-1] > 0.5 * vdd), int(done[-1] > 0.5 * vdd)


# threshold search

def bisect_threshold(fires, low, high, resolution):
    """Smallest charge that fires, to within resolution, for a monotonic fires(charge).

    low must not fire and high must, or the bracket is refused."""
    if not low < high or not resolution > 0:
        raise MeasureError("the bracket or the resolution is not ordered")
    if fires(low):
        raise BracketError(f"{low} already fires: the threshold lies below the bracket")
    if not fires(high):
        raise BracketError(f"{high} does not fire: the threshold lies above the bracket")
    while high - low > resolution:
        middle = (low + high) / 2
        if fires(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


# ngspice printout

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def printed_value(text, name):
    """The last value that ngspice printed as 'name = number'."""
    found = None
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() == name.lower():
            found = float(match[2])
    if found is None or not math.isfinite(found):
        raise MeasureError(f"ngspice printed no value of {name}")
    return found


# noise shares

def noise_contributions(text, prefix="onoise_total"):
    """Integrated output noise of each device instance, in V rms, and the printed total.

    ngspice prints one line a noise source; the sub-sources of a device
    (flicker, thermal, head and body of a kit resistor) are summed in squares
    under the instance that holds them."""
    total = None
    powers = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            level = float(value)
        except ValueError:
            raise MeasureError(f"line {number} is not 'name = value': {line.strip()}") from None
        if not equals or not math.isfinite(level) or level < 0:
            raise MeasureError(f"line {number} holds no noise level: {line.strip()}")
        if not name.startswith(prefix):
            continue
        source = name[len(prefix):]
        if not source:
            total = level
            continue
        instance = _noise_instance(source)
        if instance is not None:
            powers[instance] = powers.get(instance, 0.0) + level ** 2
    if total is None:
        raise MeasureError(f"no {prefix} line")
    if not powers:
        raise MeasureError("no device noise lines")
    return {instance: math.sqrt(power) for instance, power in powers.items()}, total


NOISE_PARTS = {"id", "1overf", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs",
               "ib", "ic", "rb", "rc", "re", "rbi", "rbx", "rci", "rcx", "rbe", "flicker", "shot", "thermal"}


def _noise_instance(source):
    """Instance path of one noise line, or None for a line that is part of a sum.

    A device line '.m.PATH.MODEL' is the device's sum, and '.m.PATH.MODEL.PART'
    one of its parts. A resistor line '_r.PATH' or '_NAME' is thermal plus
    flicker, and its '_thermal' and '_1overf' lines are the parts. A kit
    resistor's head and body are summed under the resistor."""
    if source.endswith(("_thermal", "_1overf")):
        return None
    if re.match(r"^\.[a-z]\.", source):
        words = source[3:].split(".")
        if len(words) < 2:
            raise MeasureError(f"unexpected noise source {source}")
        if words[-1] in NOISE_PARTS:
            return None
        return ".".join(words[:-1])
    if source.startswith("_r."):
        words = source[3:].split(".")
        return ".".join(words[:-1]) if words[-1] in ("rbody", "rhead") else ".".join(words)
    if source.startswith("_"):
        return source[1:]
    raise MeasureError(f"unexpected noise source {source}")


# headroom

def smallest_headroom(time, pairs, begin, end):
    """Smallest |vds| - |vdsat| over the devices and the window, with the device's index.

    pairs holds one (vds, vdsat) pair of arrays a device."""
    time = np.asarray(time, float)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {begin:.3g} and {end:.3g} s")
    if not pairs:
        raise MeasureError("no device to judge")
    margins = [float(np.min(np.abs(np.asarray(vds)[inside]) - np.abs(np.asarray(vdsat)[inside])))
               for vds, vdsat in pairs]
    index = int(np.argmin(margins))
    return margins[index], index


# decisions of the drawn core

def code_windows(time, rnd, bits, vdd, shortest=100e-9):
    """Spans of constant (code, rnd) as (start, end, code, rnd), decoded at vdd / 2, in time order.

    Spans shorter than shortest are the skew between bits that change together, and are dropped."""
    if len(bits) != 5:
        raise MeasureError(f"{len(bits)} code bits, expected 5")
    level = 0.5 * vdd
    value = (np.asarray(rnd) > level).astype(int)
    for number, bit in enumerate(bits):
        value = value + ((np.asarray(bit) > level).astype(int) << (number + 1))
    starts = [0] + [int(index) + 1 for index in np.nonzero(np.diff(value))[0]]
    ends = starts[1:] + [len(time) - 1]
    return [(float(time[a]), float(time[b]), int(value[a]) >> 1, int(value[a]) & 1)
            for a, b in zip(starts, ends) if time[b] - time[a] >= shortest]


def core_decisions(time, inp, vref, vth, hit, windows, vdd, tolerance):
    """Missed, extra and out-of-order decisions of the discriminator, one rising ramp on inp a window.

    The dac level, vth - vref, is taken where the ramp last sits on its floor (its lowest tenth). A window whose hit
    never rises, or rises more than tolerance above the level, is missed; one where hit is high on
    the floor, rises more than once, or rises more than tolerance below the level is extra. Windows
    must count up through every code with rnd 0 then 1, and each trip point must lie above the one
    before, or the decision is out of order."""
    time, inp, vref, vth, hit = (np.asarray(v, float) for v in (time, inp, vref, vth, hit))
    expected = [(code, rnd) for code in range(32) for rnd in (0, 1)]
    found = [(code, rnd) for _, _, code, rnd in windows]
    if found != expected:
        raise MeasureError(f"the windows run {found[:4]}..., not every code with rnd 0 and 1 in order")
    ramp = inp - vref
    counts = {"missed": 0, "extra": 0, "order": 0}
    trips, levels, offsets = [], [], []
    previous = None
    for start, end, code, rnd in windows:
        inside = np.nonzero((time >= start) & (time < end))[0]
        if len(inside) < 3:
            raise MeasureError(f"the window of code {code} rnd {rnd} holds too few points")
        edges = [edge for edge in rising_edges(time[inside], hit[inside], 0.5 * vdd)]
        floor = np.percentile(ramp[inside], 10)
        first = edges[0] if edges else time[inside[-1]]
        on_floor = inside[(ramp[inside] < floor + 1e-3) & (time[inside] <= first)]
        if len(on_floor) == 0:
            raise MeasureError(f"the ramp of code {code} rnd {rnd} has no floor before it fires")
        rest = on_floor[-1]
        level = vth[rest] - vref[rest]
        levels.append(level)
        if hit[rest] > 0.5 * vdd:
            counts["extra"] += 1
        if not edges:
            counts["missed"] += 1
            continue
        counts["extra"] += len(edges) - 1
        trip = float(np.interp(edges[0], time, ramp))
        trips.append(trip)
        offsets.append(trip - level)
        if trip > level + tolerance:
            counts["missed"] += 1
        elif trip < level - tolerance:
            counts["extra"] += 1
        if previous is not None and trip <= previous:
            counts["order"] += 1
        previous = trip
    counts["errors"] = counts["missed"] + counts["extra"] + counts["order"]
    counts["windows"] = len(windows)
    counts["lsb"] = (levels[-1] - levels[0]) / 31.5
    counts["offset"] = float(np.median(offsets)) if offsets else math.nan
    return counts


# batch ngspice

def run_bench(folder, bench, replacements, timeout):
    """A copy of the bench in folder with each (old, new) text replaced, run in batch, its output in <stem>.log.

    A text that the bench no longer holds, a non-zero exit or an interrupted run fails."""
    bench, folder = Path(bench), Path(folder)
    deck = bench.read_text()
    for old, new in replacements:
        if old not in deck:
            raise MeasureError(f"{bench.name} no longer holds {old!r}")
        deck = deck.replace(old, new)
    (folder / bench.name).write_text(deck)
    run = subprocess.run(["ngspice", "-b", bench.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{bench.stem}.log").write_text(run.stdout + run.stderr)
    if run.returncode or "simulation interrupted" in run.stdout.lower():
        raise MeasureError(f"ngspice failed on {bench.name}, see {folder / (bench.stem + '.log')}")


def run_deck(folder, title, body, header, netlist, timeout=1800):
    """Write deck.sp in folder (title, the kit's header and the netlist, then body) and run it in batch.

    A non-zero exit or an error in ngspice's output fails, with the output kept in run.log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"',
                                               body.rstrip("\n"), ""]))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    said = run.stdout + run.stderr
    (folder / "run.log").write_text(said)
    if run.returncode or "error" in said.lower().replace("reltol", ""):
        raise MeasureError(f"ngspice failed, see {folder / 'run.log'}")

