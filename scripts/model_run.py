"""The real-number model's pulse harness, built once with Verilator, and its threshold by charge bisection."""

import math
import re
import subprocess
from pathlib import Path

from measure import MeasureError, bisect_threshold

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "pulse_tb"
RESOLUTION_FC = 0.002

# the names of model/model_params.sv, in the order in which a parameter file lists them
NAMES = (
    "csa_gain_mv_fc", "csa_rise_ns", "csa_decay_ns",
    "shaper_gain_mv_fc", "shaper_tau_ns", "shaper_pz_ns", "shaper_clip_mv", "baseline_mv",
    "servo_tau_ns", "servo_slew_mv_us",
    "hold_level_mv", "hold_kick_fc", "hold_kick_ns", "hold_base_ns", "hold_extension_ns", "hold_longest_ns", "freeze_extension_ns",
    "lcc_tau_ns", "lcc_sense_ns", "lcc_slew_na_us",
    "dac_pedestal_mv", "dac_step_mv", "dac_half_mv",
    "disc_trip_mv", "disc_hysteresis_mv", "disc_tau_ns", "enc_e",
)


def build():
    """The harness binary, made by the Makefile's rule when a source is newer."""
    run = subprocess.run(["make", "-s", "-C", str(ROOT), str(BINARY.relative_to(ROOT))], capture_output=True, text=True)
    if run.returncode or not BINARY.is_file():
        raise MeasureError(f"the model did not build: {(run.stdout + run.stderr).strip()[-2000:]}")
    return BINARY


def write_params(path, values, comments=()):
    """A parameter file with every name of NAMES, after the comment lines given."""
    missing = [name for name in NAMES if name not in values]
    unknown = sorted(set(values) - set(NAMES))
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing} or unknown {unknown}")
    lines = [f"# {comment}" for comment in comments]
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasureError(f"the parameter {name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise MeasureError(f"{path}:{number}: not a 'name value' line of a new parameter")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[1]!r} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path} gives no {missing[0]}")
    return values


def pulse(params, charge_fc, code, rnd, leakage_na=10.0, seed=None, binary=BINARY, extra=()):
    """Hit edges after one pulse of charge_fc, and the time of the first in ns after the pulse.

    Without a seed the noise is off. A hit before the pulse, a failed run or an unread figure fails."""
    arguments = [str(binary), f"+model_params={params}", f"+charge_fc={charge_fc:.6f}", f"+code={code}",
                 f"+rnd={rnd}", f"+leakage_na={leakage_na:.6g}"]
    arguments.append(f"+model_seed={seed}" if seed is not None else "+model_noise_off")
    arguments += list(extra)
    run = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    said = run.stdout + run.stderr
    if run.returncode or "%Fatal" in said or "%Error" in said:
        raise MeasureError(f"the model run failed: {said.strip()[-1000:]}")
    figures = {}
    for name in ("early", "hits", "first_ns"):
        match = re.search(rf"^{name} = (-?[0-9.]+)\s*$", run.stdout, re.M)
        if match is None:
            raise MeasureError(f"the model run printed no {name}")
        figures[name] = float(match[1])
    if figures["early"]:
        raise MeasureError(f"hit rose before the pulse with code {code} rnd {rnd}")
    return int(figures["hits"]), figures["first_ns"]


def threshold(params, code, rnd, low=0.0, high=20.0, leakage_na=10.0, resolution=RESOLUTION_FC, binary=BINARY,
              extra=()):
    """The model's threshold in fC, noise off, by the same bisection as the transistors'."""
    return bisect_threshold(
        lambda charge: pulse(params, charge, code, rnd, leakage_na, binary=binary, extra=extra)[0] > 0,
        low, high, resolution)
