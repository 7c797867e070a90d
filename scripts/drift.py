"""Temperature drift of the trimmed threshold, split into the shares of its parts.

The code is searched at 27 C and 1.8 V as in thr, then held through the pins at each temperature. The gains
come from a pulse just under each temperature's threshold: the hold starts on the rising edge of such a
pulse and its switching kicks the CSA input, so a smaller pulse, whose hold starts near its peak or not at
all, gives gains that the threshold does not see."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import thr
from measure import MeasureError, crossing_time, crossover, read_wrdata, rising_edges, run_deck

ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40.0, 27.0, 125.0)
REFERENCE = 27.0
TARGET_FC = 4.0
BASELINE_US = 0.5
OPEN_LOOP_HZ = 1e3
SHAPING_HZ = 160e3
PARTS = ("csa", "shaper", "dac", "servo", "trip")
PROBES = ("xchannel.csa_out", "xchannel.sh_out", "xchannel.vth", "xchannel.vref_sh", "hit")


# steps under the threshold, in units of the bisection's resolution, for the gain pulse
GAIN_STEPS = (1, 2, 4, 8)


class GainPulseFired(MeasureError):
    """The gain pulse raised hit."""


def tag(celsius):
    return f"m{-celsius:g}" if celsius < 0 else f"{celsius:g}"


def step_response(time, csa, shaper, start, charge_fc):
    """CSA gain and shaper peak gain in mV/fC, the 10-90% fall time of the CSA output in ns, and the
    shaper's peaking time from the pulse in us.

    The CSA output falls for positive charge, and the shaper output rises."""
    time, csa, shaper = (np.asarray(values, float) for values in (time, csa, shaper))
    if not charge_fc > 0:
        raise MeasureError("the test charge must be positive")
    before = (time >= start - BASELINE_US * 1e-6) & (time < start)
    after = time > start
    if before.sum() < 2 or after.sum() < 2:
        raise MeasureError("the run does not cover the baseline and the pulse")
    csa_base, shaper_base = csa[before].mean(), shaper[before].mean()
    lowest = int(np.argmin(np.where(after, csa, np.inf)))
    swing = csa_base - csa[lowest]
    top = int(np.argmax(np.where(after, shaper, -np.inf)))
    peak = shaper[top] - shaper_base
    if not swing > 0:
        raise MeasureError("the csa output does not fall after the pulse")
    if not peak > 0:
        raise MeasureError("the shaper output does not rise after the pulse")
    window = slice(int(np.argmax(after)) - 1, lowest + 1)
    first = crossing_time(time[window], csa[window], csa_base - 0.1 * swing, rising=False)
    last = crossing_time(time[window], csa[window], csa_base - 0.9 * swing, rising=False)
    if first is None or last is None:
        raise MeasureError("the csa output has no clean 10-90% edge")
    return {"csa": swing * 1e3 / charge_fc, "rise": (last - first) * 1e9, "shaper": peak * 1e3 / charge_fc,
            "peaking": (time[top] - start) * 1e6}


def open_loop(freq, gain, at_hz=OPEN_LOOP_HZ):
    """Magnitude of an inverting open-loop gain in dB at at_hz, and its unity-gain frequency in Hz."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies must rise")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"the sweep does not cover {at_hz:g} Hz")
    if gain[0].real >= 0:
        raise MeasureError("the open-loop gain is not inverting at the lowest frequency")
    level = np.interp(np.log10(at_hz), np.log10(freq), np.log10(np.abs(gain)))
    return 20 * level, crossover(freq, gain)


def trip_mv(row):
    """Discriminator trip point against vth, as the shaper peak at the threshold charge above vth."""
    return row["shaper"] * row["q"] - (row["dac"] - row["servo"])


def drift_shares(rows, reference=REFERENCE):
    """Change of the threshold from the reference temperature, split into the shares of PARTS, in fC.

    The threshold is (dac - servo + trip) / gain, with the gain the product of the csa gain and the
    shaper's own gain. The voltage terms are taken over the reference gain and the gain terms at
    the other temperature's level, so the shares add up to the change exactly."""
    if reference not in rows:
        raise MeasureError(f"no row at {reference:g} C")
    for celsius, row in rows.items():
        missing = {"csa", "shaper", "dac", "servo", "q"} - set(row)
        if missing:
            raise MeasureError(f"the row at {celsius:g} C lacks {', '.join(sorted(missing))}")
        if not row["csa"] > 0 or not row["shaper"] > 0:
            raise MeasureError(f"a gain at {celsius:g} C is not positive")
    base = rows[reference]
    gain = base["shaper"]
    shares = {}
    for celsius, row in rows.items():
        if celsius == reference:
            continue
        level = row["shaper"] * row["q"]
        csa_ratio = base["csa"] / row["csa"]
        shaper_ratio = (base["shaper"] / base["csa"]) / (row["shaper"] / row["csa"])
        shares[celsius] = {
            "csa": level / gain * (csa_ratio - 1),
            "shaper": level / gain * csa_ratio * (shaper_ratio - 1),
            "dac": (row["dac"] - base["dac"]) / gain,
            "servo": -(row["servo"] - base["servo"]) / gain,
            "trip": (trip_mv(row) - trip_mv(base)) / gain,
        }
    return shares


def buffer_probe(netlist):
    """Name of the dac buffer's output vb in the channel: flattened into an extracted tcore, or one level
    down in the tdac schematic."""
    text = netlist.lower()
    if re.search(r"^\s*\.subckt\s+tcore\b", text, re.M) is None:
        raise MeasureError("the netlist holds no tcore")
    if re.search(r"\bxtdac_vb\b", text):
        return "xchannel.xtcore.xtdac_vb"
    if re.search(r"^\s*\.subckt\s+tdac\b", text, re.M):
        return "xchannel.xtcore.xtdac.vb"
    raise MeasureError("the netlist holds neither an extracted tcore nor the tdac schematic")


def pulse_run(spice, folder, code, celsius, vdd, buffer, charge_fc):
    """Levels before a pulse of charge_fc that must not fire and the gains after it, with the code forced
    through the pins."""
    probes = PROBES[:4] + (buffer,) + PROBES[4:]
    spice.send("alterparam force=1", f"alterparam forced_code={code}", "alterparam clock_cycles=0",
               f"alterparam pulse_at={thr.PULSE_US}e-6", "alterparam qtest=0", f"alterparam qpulse={charge_fc:.6f}",
               "alterparam ileak=10n", f"alterparam vdd={vdd}", "reset", f"option temp={celsius}")
    spice.send(f"tran 1n {thr.RUN_US}u 0 2n", "wrdata gain.dat " + " ".join(f"v({probe})" for probe in probes))
    time, (csa, shaper, vth, vref, vb, hit) = read_wrdata(folder / "gain.dat", len(probes))
    start = thr.PULSE_US * 1e-6
    if rising_edges(time, hit, 0.5 * vdd):
        raise GainPulseFired(f"the {charge_fc:g} fC gain pulse raised hit at {celsius:g} C")
    before = (time >= start - BASELINE_US * 1e-6) & (time < start)
    if before.sum() < 2:
        raise MeasureError("no samples before the gain pulse")
    row = step_response(time, csa, shaper, start, charge_fc)
    row["dac"] = (vth[before] - vref[before]).mean() * 1e3
    row["buffer"] = (vb[before] - vref[before]).mean() * 1e3
    row["servo"] = (shaper[before] - vref[before]).mean() * 1e3
    return row


def gain_run(spice, folder, code, celsius, vdd, buffer, threshold_fc, steps=GAIN_STEPS):
    """pulse_run just under the threshold: the bisection's midpoint lies less than its resolution above the
    last charge that did not fire, but the gain run's finer time step can move the threshold by a little
    more, so the pulse steps down until it does not fire."""
    for step in steps:
        charge = threshold_fc - step * thr.RESOLUTION_FC
        try:
            return pulse_run(spice, folder, code, celsius, vdd, buffer, charge)
        except GainPulseFired:
            continue
    raise MeasureError(f"every gain pulse down to {charge:g} fC raised hit at {celsius:g} C")


def open_loop_runs(folder, header, netlist):
    """Open-loop gain of the csa at every temperature, from its own ngspice run."""
    work = folder / "csa_open_loop"
    run_deck(work, "csa open loop against temperature", (ROOT / "benches" / "drift_csa.sp").read_text() + "\n.end",
             header, netlist)
    figures = {}
    for celsius in TEMPS:
        freq, (gain,) = read_wrdata(work / f"csa_open_loop_{celsius:g}.dat", 1, complex_values=True)
        figures[celsius] = open_loop(freq, gain) + open_loop(freq, gain, SHAPING_HZ)[:1]
    return figures


def main():
    try:
        buffer = buffer_probe(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except (MeasureError, OSError) as error:
        sys.exit(f"drift: {error}")
    folder, _, vdd, spice, channel = thr.open_run()
    rows = {}
    try:
        code, rnd, done = channel.search(TARGET_FC)
        if not done or rnd != 1:
            raise MeasureError(f"the search ended with done {done} and rnd {rnd}")
        for celsius in TEMPS:
            charge = channel.threshold(code, celsius, vdd, TARGET_FC - 2.0, TARGET_FC + 2.0)
            rows[celsius] = gain_run(spice, folder, code, celsius, vdd, buffer, charge)
            rows[celsius]["q"] = charge
    except MeasureError as error:
        spice.close()
        sys.exit(f"drift: {error} (log in {folder / 'ngspice.log'})")
    spice.close()
    try:
        loops = open_loop_runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        shares = drift_shares(rows)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        sys.exit(f"drift: {error}")

    print(f"code = {code}")
    for celsius, row in rows.items():
        name = tag(celsius)
        gain_db, unity_hz, shaping_db = loops[celsius]
        print(f"csa_gain_{name}_mv_fc = {row['csa']:.5g}")
        print(f"csa_open_loop_{name}_db = {gain_db:.4g}")
        print(f"csa_open_loop_shaping_{name}_db = {shaping_db:.4g}")
        print(f"csa_unity_{name}_mhz = {unity_hz / 1e6:.4g}")
        print(f"csa_rise_{name}_ns = {row['rise']:.4g}")
        print(f"shaper_gain_{name}_mv_fc = {row['shaper']:.5g}")
        print(f"shaper_ratio_{name} = {row['shaper'] / row['csa']:.5g}")
        print(f"shaper_peaking_{name}_us = {row['peaking']:.4g}")
        print(f"dac_{name}_mv = {row['dac']:.5g}")
        print(f"buffer_{name}_mv = {row['buffer']:.4g}")
        print(f"servo_{name}_mv = {row['servo']:.4g}")
        print(f"trip_{name}_mv = {trip_mv(row):.4g}")
        print(f"q_{name}_fc = {row['q']:.4f}")
    for celsius, parts in shares.items():
        name = tag(celsius)
        for part in PARTS:
            print(f"share_{part}_{name}_fc = {parts[part]:.4f}")
        print(f"drift_{name}_fc = {rows[celsius]['q'] - rows[REFERENCE]['q']:.4f}")
    print(f"temp_term_fc = {max(abs(rows[celsius]['q'] - rows[REFERENCE]['q']) for celsius in shares):.4f}")


if __name__ == "__main__":
    main()
