"""Parameters of the real-number model from block simulations at the run's corner, and the model's threshold
against the transistors' at code 16 with rnd 1."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_run
import thr
from core import trip_points
from enc import enc_figures
from measure import MeasureError, crossing_time, printed_value, read_wrdata, run_deck

ROOT = Path(__file__).resolve().parents[1]
CODE = 16
RND = 1
GAIN_CHARGE_FC = 1.0
KICK_SHARE = 0.9
# the kick's pulse runs at the top code, which it cannot reach, so the fit never rests on the compared code
KICK_CODE = 31
KICK_RUN_US = 8.0
KICK_SPAN_US = 0.6
PULSE_US = 1.5
BASELINE_US = 0.5
RUN_US = 14.0
DAC_POINTS = ((0, 0), (15, 0), (0, 1))

# the csa's tail is fitted from this far after its lowest point, over this long
DECAY_START_US = 0.5
DECAY_SPAN_US = 6.0

# core ramps: the slow one of benches/core.sp at 0.5 mV/us, and one window of its code ramps at 24 mV/us
SLOW = {"codes": 0, "window": "160u", "settle": "5u", "rise": "70u", "low": "-10m", "high": "25m", "rest": "-10m"}
FAST = {"codes": 0, "window": "12u", "settle": "1.5u", "rise": "5u", "low": "-30m", "high": "90m", "rest": "0"}

# loop figures that no bench fits yet take the design values of the schematics
DESIGN = {
    "shaper_clip_mv": 1000.0,       # shaper: clamps near 100 fC at 10 mV/fC
    "servo_tau_ns": 160e3,          # shaper_servo: crossover near 1 kHz
    "servo_slew_mv_us": 0.1,        # shaper_servo: its tail reads 10 nA at tt in the channel, into 100 pF
    "hold_base_ns": 8000.0,         # shaper_hold: the comparator's held baseline, 1 MOhm into 8 pF
    "hold_extension_ns": 3.4e3,     # shaper_hold: 1.6 MOhm into 4 pF, read by an inverter
    "hold_longest_ns": 25e3,        # shaper_hold: near 70 nA into 2 pF
    "freeze_extension_ns": 0.0,     # lcc: held by the servo's own hold
    "lcc_tau_ns": 1.55e6,           # lcc: crossover near 100 Hz, a tenth of the servo's
    "lcc_sense_ns": 2000.0,         # lcc: reads the servo, which follows the baseline outside the hold
    "lcc_slew_na_us": 0.0175,       # lcc: 1.4 nA tail into 20 pF, over the sink's 4 MOhm degeneration
}


# fits

def pulse_window(time, start):
    time = np.asarray(time, float)
    before = (time >= start - BASELINE_US * 1e-6) & (time < start)
    if before.sum() < 2 or time[-1] <= start:
        raise MeasureError("the run does not cover the baseline and the pulse")
    return before, time > start


def csa_fit(time, csa, start, charge_fc):
    """CSA charge gain in mV/fC, 10-90% rise and Rf.Cf decay in ns, from the output's fall and return."""
    time, csa = np.asarray(time, float), np.asarray(csa, float)
    if not charge_fc > 0:
        raise MeasureError("the test charge must be positive")
    before, after = pulse_window(time, start)
    base = csa[before].mean()
    lowest = int(np.argmin(np.where(after, csa, np.inf)))
    swing = base - csa[lowest]
    if not swing > 0:
        raise MeasureError("the csa output does not fall after the pulse")
    window = slice(int(np.argmax(after)) - 1, lowest + 1)
    first = crossing_time(time[window], csa[window], base - 0.1 * swing, rising=False)
    last = crossing_time(time[window], csa[window], base - 0.9 * swing, rising=False)
    if first is None or last is None:
        raise MeasureError("the csa output has no clean 10-90% edge")

    # exponential return to the baseline
    begin = time[lowest] + DECAY_START_US * 1e-6
    tail = (time >= begin) & (time <= begin + DECAY_SPAN_US * 1e-6)
    depth = base - csa[tail]
    if tail.sum() < 10 or time[-1] < begin + DECAY_SPAN_US * 1e-6:
        raise MeasureError("the run ends before the csa's tail is fitted")
    if np.any(depth <= 0.02 * swing):
        raise MeasureError("the csa's tail reaches the baseline inside the fit window")
    slope = np.polyfit(time[tail], np.log(depth), 1)[0]
    if not slope < 0:
        raise MeasureError("the csa's tail does not decay")
    return {"csa_gain_mv_fc": swing * 1e3 / charge_fc, "csa_rise_ns": (last - first) * 1e9,
            "csa_decay_ns": -1e9 / slope}


def shaper_fit(time, shaper, vref, start, charge_fc):
    """Peak gain in mV/fC, peaking time in ns from the pulse, and the baseline sh_out - vref_sh in mV."""
    time, shaper, vref = (np.asarray(values, float) for values in (time, shaper, vref))
    if not charge_fc > 0:
        raise MeasureError("the test charge must be positive")
    before, after = pulse_window(time, start)
    base = shaper[before].mean()
    peak = int(np.argmax(np.where(after, shaper, -np.inf)))
    swing = shaper[peak] - base
    if not swing > 0:
        raise MeasureError("the shaper output does not rise after the pulse")
    if peak == len(time) - 1:
        raise MeasureError("the shaper output still rises at the end of the run")
    return {"shaper_gain_mv_fc": swing * 1e3 / charge_fc, "shaper_peak_ns": (time[peak] - start) * 1e9,
            "baseline_mv": (shaper[before] - vref[before]).mean() * 1e3}


def chain_peak(tau_ns, rise_ns, decay_ns, pz_ns, step_ns=10.0):
    """Step index and height of the peak of the model's csa and shaper for 1 fC at unit gains, stepped as
    channel_model's unit_peak steps them."""
    held, csa, differentiated, shaped = 1.0, 0.0, 0.0, 0.0
    decay, rise = math.exp(-step_ns / decay_ns), math.exp(-step_ns * math.log(9.0) / rise_ns)
    shaping = math.exp(-step_ns / tau_ns)
    best, peak = 0, 0.0
    steps = int((20.0 * tau_ns + 10.0 * rise_ns) / step_ns) + 1
    for index in range(steps):
        differentiated = csa + (differentiated - csa) * shaping
        network = csa - (1.0 - tau_ns / pz_ns) * differentiated
        shaped = -network + (shaped + network) * shaping
        if shaped > peak:
            best, peak = index, shaped
        csa = -held + (csa + held) * rise
        held *= decay
    return best, peak


def shaper_tau(peak_ns, rise_ns, decay_ns, pz_ns, step_ns=10.0):
    """Shaping time constant in ns whose model chain peaks peak_ns after the charge, by bisection."""
    if not peak_ns > 2 * step_ns or not rise_ns > 0 or not decay_ns > 0 or not pz_ns > 0:
        raise MeasureError("the peaking time, rise and decay must be positive")

    def peak_time(tau):
        # the charge enters the csa a step after the edge, and sh_out comes a step after the csa
        return (chain_peak(tau, rise_ns, decay_ns, pz_ns, step_ns)[0] + 1) * step_ns

    low, high = step_ns, 4.0 * peak_ns
    if peak_time(low) > peak_ns or peak_time(high) < peak_ns:
        raise MeasureError(f"no shaping time gives a peak {peak_ns:.4g} ns after the charge")
    while high - low > 1.0:
        middle = (low + high) / 2
        if peak_time(middle) < peak_ns:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def csa_response(time, rise_ns, decay_ns):
    """The model's csa output for 1 fC at time 0 at unit gain: a decaying step through a first-order rise."""
    time = np.asarray(time, float) * 1e9
    rise = rise_ns / math.log(9.0)
    late = np.clip(time, 0, None)
    shape = decay_ns / (decay_ns - rise) * (np.exp(-late / decay_ns) - np.exp(-late / rise))
    return np.where(time > 0, shape, 0.0)


def kick_fit(time, small, large, hold, start, small_fc, large_fc, csa):
    """Charge in fC that the hold's onset couples onto the csa input, and the time in ns after which it
    leaves again, from a small pulse that starts no hold and a large one that does.

    The large pulse's csa output less the small one's, scaled to the same charge, is fitted near the hold's
    edge with a charge that enters at a time near the edge and leaves a while later. csa holds the fitted
    csa_gain_mv_fc, csa_rise_ns and csa_decay_ns."""
    time, small, large, hold = (np.asarray(values, float) for values in (time, small, large, hold))
    if not 0 < small_fc < large_fc or not csa["csa_gain_mv_fc"] > 0:
        raise MeasureError("the charges must rise and the gain must be positive")
    before, _ = pulse_window(time, start)
    level = 0.5 * (hold.max() + hold.min())
    if hold.max() - hold.min() < 0.5 or np.max(hold[before]) > level:
        raise MeasureError(f"the {large_fc:g} fC pulse does not start a hold from a tracking state")
    edge = crossing_time(time, hold, level)
    if edge is None or edge < start:
        raise MeasureError(f"the {large_fc:g} fC pulse does not start a hold")
    if time[-1] < edge + (KICK_SPAN_US + 0.2) * 1e-6:
        raise MeasureError("the run ends before the kick is over")
    grid = np.arange(edge - 0.3e-6, edge + KICK_SPAN_US * 1e-6, 5e-9)
    excess = np.interp(grid, time, (large - large[before].mean()) - large_fc / small_fc * (small - small[before].mean()))
    excess *= 1e3 / -csa["csa_gain_mv_fc"]
    best = None
    for onset in np.arange(-300e-9, 100e-9 + 1e-12, 10e-9):
        entered = csa_response(grid - edge - onset, csa["csa_rise_ns"], csa["csa_decay_ns"])
        for stay in np.arange(20e-9, 1500e-9 + 1e-12, 10e-9):
            basis = entered - csa_response(grid - edge - onset - stay, csa["csa_rise_ns"], csa["csa_decay_ns"])
            charge = float(basis @ excess / (basis @ basis))
            residual = float(np.sum((excess - charge * basis) ** 2))
            if best is None or residual < best[0]:
                best = (residual, charge, stay, onset)
    _, charge, stay, onset = best
    return {"hold_kick_fc": charge, "hold_kick_ns": stay * 1e9, "hold_kick_onset_ns": onset * 1e9}


def kick_charge(fitted, code=CODE, rnd=RND):
    """Charge for the kick's pulse: KICK_SHARE of the threshold that the fitted levels and gain give without
    the kick or the preamplifier's lag, so that the pulse starts its hold on the rising edge as a pulse at
    the threshold does and stays under the threshold."""
    level = fitted["dac_pedestal_mv"] + code * fitted["dac_step_mv"] + rnd * fitted["dac_half_mv"]
    estimate = (level - fitted["baseline_mv"] + fitted["disc_trip_mv"]) / fitted["shaper_gain_mv_fc"]
    if not estimate > 0:
        raise MeasureError("the fitted levels put the threshold at or below zero")
    charge = KICK_SHARE * estimate
    if not charge * fitted["shaper_gain_mv_fc"] > fitted["hold_level_mv"]:
        raise MeasureError(f"a {charge:.3g} fC pulse stays under the hold level")
    return charge


def dac_fit(levels):
    """Pedestal, step and half step in mV from vth - vref_sh in volts at (0, 0), (15, 0) and (0, 1)."""
    missing = [point for point in DAC_POINTS if point not in levels]
    if missing:
        raise MeasureError(f"no dac level at code {missing[0][0]} rnd {missing[0][1]}")
    pedestal = levels[(0, 0)] * 1e3
    step = (levels[(15, 0)] - levels[(0, 0)]) * 1e3 / 15
    half = (levels[(0, 1)] - levels[(0, 0)]) * 1e3
    if not step > 0 or not half > 0:
        raise MeasureError(f"the dac does not rise with the code ({step:.4g} mV a step, {half:.4g} mV half step)")
    return {"dac_pedestal_mv": pedestal, "dac_step_mv": step, "dac_half_mv": half}


def trip_fit(slow, fast, vdd):
    """Trip point above vth, hysteresis and the preamplifier's time constant from two ramps of the core.

    Each ramp is (time, inp - vref, vth - vref, hit). A first-order preamplifier lags a ramp of slope s by
    its time constant, so the trip point moves by s.tau between the slow and the fast ramp."""
    found = []
    for time, ramp, level, hit in (slow, fast):
        time, ramp, level = (np.asarray(values, float) for values in (time, ramp, level))
        rise, fall = trip_points(time, ramp, hit, vdd)
        up = time[int(np.argmax(ramp >= rise))]
        near = (ramp > rise - 5e-3) & (ramp < rise + 5e-3) & (time <= up)
        if near.sum() < 3:
            raise MeasureError("too few points on the ramp near its trip point")
        slope = np.polyfit(time[near], ramp[near], 1)[0]
        found.append((rise - float(np.interp(up, time, level)), rise - fall, slope))
    (slow_offset, hysteresis, slow_slope), (fast_offset, _, fast_slope) = found
    if not fast_slope > 2 * slow_slope > 0:
        raise MeasureError("the fast ramp is not faster than the slow one")
    if not hysteresis > 0:
        raise MeasureError("the core shows no hysteresis")
    tau = (fast_offset - slow_offset) / (fast_slope - slow_slope)
    return {"disc_trip_mv": slow_offset * 1e3, "disc_hysteresis_mv": hysteresis * 1e3,
            "disc_tau_ns": max(tau, 0.0) * 1e9}


# decks

def driven_deck(folder, header, netlist):
    """The channel bench with the trim logic replaced by code pins driven through 2 kOhm, so that the dac
    can sit at any code with rnd 0 or 1, and with the bench's own detector pulse."""
    folder.mkdir(parents=True, exist_ok=True)
    channel = (ROOT / "spice" / "channel.spice").read_text()
    drivers = "\n".join([
        "* code pins from the bench in place of the trim logic",
        "vdrive_c0 c0_d vss {vdd*(dac_code - 2*floor(dac_code/2))}",
        "vdrive_c1 c1_d vss {vdd*(floor(dac_code/2) - 2*floor(dac_code/4))}",
        "vdrive_c2 c2_d vss {vdd*(floor(dac_code/4) - 2*floor(dac_code/8))}",
        "vdrive_c3 c3_d vss {vdd*(floor(dac_code/8) - 2*floor(dac_code/16))}",
        "vdrive_c4 c4_d vss {vdd*floor(dac_code/16)}",
        "vdrive_rnd rnd_d vss {vdd*dac_rnd}",
        *[f"rdrive_{pin} {pin}_d {pin} 2k" for pin in ("c0", "c1", "c2", "c3", "c4", "rnd")],
        "rdrive_tp tp vss 2k",
        "rdrive_done done vss 2k",
    ])
    channel, count = re.subn(r"^xtrim .*$", lambda _: drivers, channel, flags=re.M)
    if count != 1:
        raise MeasureError("the channel no longer places the trim logic as xtrim")
    (folder / "channel.spice").write_text(channel.replace("$ROOT", str(ROOT)))
    bench = (ROOT / "benches" / "channel_tb.spice").read_text()
    bench = bench.replace(".include ../spice/channel.spice", f'.include "{folder / "channel.spice"}"')
    if f'{folder / "channel.spice"}' not in bench:
        raise MeasureError("the channel bench no longer includes ../spice/channel.spice")
    (folder / "channel_tb.spice").write_text(bench)
    deck = folder / "fit.sp"
    deck.write_text("\n".join([
        "model fit: dac levels and the gain pulse",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{folder / "channel_tb.spice"}"',
        f".param dac_code={CODE} dac_rnd={RND} qpulse=0 pulse_at={PULSE_US}u",
        "vqdet qdet 0 pwl(0 0 {pulse_at} 0 {pulse_at+2n} {qpulse*1e-7} {pulse_at+10n} {qpulse*1e-7} {pulse_at+12n} 0)",
        ".end", ""]))
    return deck


def channel_fits(folder, header, netlist, temp, vdd):
    """DAC levels from the channel's operating point, and the csa and shaper from the gain pulse."""
    deck = driven_deck(folder, header, netlist)
    spice = thr.Spice(deck, folder, folder / "ngspice.log")
    try:
        levels = {}
        for code, rnd in DAC_POINTS:
            spice.send(f"alterparam dac_code={code}", f"alterparam dac_rnd={rnd}", "alterparam qpulse=0",
                       "alterparam ileak=10n", "alterparam clock_cycles=0", f"alterparam vdd={vdd}", "reset",
                       f"option temp={temp}")
            printed = spice.send("op", "print v(xchannel.vth) v(xchannel.vref_sh)")
            if re.search(r"simulation\(s\) aborted", printed):
                raise MeasureError(f"the channel's operating point at code {code} rnd {rnd} failed")
            levels[(code, rnd)] = printed_value(printed, "v(xchannel.vth)") - printed_value(printed,
                                                                                             "v(xchannel.vref_sh)")
        pulse_run(spice, "gain", GAIN_CHARGE_FC, RUN_US, temp, vdd)
    finally:
        spice.close()
    time, (csa, shaper, vref, hold, _) = read_pulse(folder, "gain", GAIN_CHARGE_FC, vdd)
    start = PULSE_US * 1e-6
    if np.max(hold) > 0.5 * vdd:
        raise MeasureError(f"the {GAIN_CHARGE_FC:g} fC gain pulse started a hold")
    fitted = {**dac_fit(levels), **csa_fit(time, csa, start, GAIN_CHARGE_FC),
              **shaper_fit(time, shaper, vref, start, GAIN_CHARGE_FC)}
    return fitted


def pulse_run(spice, name, charge, length_us, temp, vdd, code=CODE):
    spice.send(f"alterparam dac_code={code}", f"alterparam dac_rnd={RND}", f"alterparam qpulse={charge:.6f}",
               "alterparam ileak=10n", "alterparam clock_cycles=0", f"alterparam vdd={vdd}", "reset",
               f"option temp={temp}")
    spice.send(f"tran 5n {length_us}u 0 20n", f"wrdata {name}.dat v(xchannel.csa_out) v(xchannel.sh_out) "
               "v(xchannel.vref_sh) v(xchannel.hold) v(hit)")


def read_pulse(folder, name, charge, vdd):
    time, columns = read_wrdata(folder / f"{name}.dat", 5)
    if np.max(columns[4]) > 0.5 * vdd:
        raise MeasureError(f"the {charge:.4g} fC pulse raised hit")
    return time, columns


def kick_fits(folder, fitted, temp, vdd):
    """The hold's kick, from a pulse that starts its hold on the rising edge, against the 1 fC gain pulse.

    The kick grows when the hold trips slowly near a pulse's peak (1.4 mV on the csa for 2 fC at ff_hot
    against 0.55 mV for 3.85 fC), so it is taken from a pulse just under the estimated threshold."""
    charge = kick_charge(fitted)
    spice = thr.Spice(folder / "fit.sp", folder, folder / "ngspice_kick.log")
    try:
        pulse_run(spice, "kick", charge, KICK_RUN_US, temp, vdd, KICK_CODE)
    finally:
        spice.close()
    time, (csa, *_) = read_wrdata(folder / "gain.dat", 5)
    large_time, (large, _, _, large_hold, _) = read_pulse(folder, "kick", charge, vdd)
    inside = time <= large_time[-1]
    time, csa = time[inside], csa[inside]
    large, large_hold = np.interp(time, large_time, large), np.interp(time, large_time, large_hold)
    found = kick_fit(time, csa, large, large_hold, PULSE_US * 1e-6, GAIN_CHARGE_FC, charge, fitted)
    found["hold_kick_pulse_fc"] = charge
    return found


def core_fits(folder, header, netlist, vdd):
    """Trip point, hysteresis and preamplifier time constant of the drawn core alone, from benches/core.sp's
    circuit with a slow and a fast ramp at code 0, rnd 0."""
    text = (ROOT / "benches" / "core.sp").read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    runs = []
    for name, values in (("slow", SLOW), ("fast", FAST)):
        length = "155u" if name == "slow" else "12u"
        runs += [f"alterparam {key}={value}" for key, value in values.items()]
        runs += ["reset", f"tran 10n {length} 0 10n", f"wrdata core_{name}.dat v(inp) v(vref) v(vth) v(hit)"]
    control = "\n".join([".control", "set num_threads=1", "save v(inp) v(vref) v(vth) v(hit)", *runs, ".endc",
                         ".end"])
    run_deck(folder, "model fit: trip point of the drawn core", body + control, header, netlist)
    ramps = []
    for name in ("slow", "fast"):
        time, (inp, vref, vth, hit) = read_wrdata(folder / f"core_{name}.dat", 4)
        ramps.append((time, inp - vref, vth - vref, hit))
    return trip_fit(*ramps, vdd)


def noise_fits(folder, header, netlist, vdd):
    """ENC and the hold level above the held baseline from the noise bench."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = (ROOT / "benches" / "channel_tb.spice").read_text().replace("$ROOT", str(ROOT))
    channel = (ROOT / "spice" / "channel.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "channel.spice").write_text(channel)
    bench = bench.replace(".include ../spice/channel.spice", f'.include "{folder / "channel.spice"}"')
    (folder / "channel_tb.spice").write_text(bench)
    lines = (ROOT / "benches" / "noise.sp").read_text().rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise MeasureError("benches/noise.sp does not end in .end")
    body = "\n".join(lines[1:-1])
    run_deck(folder, "model fit: noise of the channel", body, header, netlist)
    figures = enc_figures(folder, vdd)
    return {"enc_e": figures["enc"], "hold_level_mv": figures["level"] * 1e3}


def fit_all(folder, header, netlist, temp, vdd):
    # the core and noise runs need nothing from the channel's, so they run beside them one after the other;
    # the kick's pulse needs the core's trip point and the hold level
    with ThreadPoolExecutor(max_workers=1) as pool:
        core = pool.submit(core_fits, folder / "core", header, netlist, vdd)
        noise = pool.submit(noise_fits, folder / "noise", header, netlist, vdd)
        fitted = channel_fits(folder / "channel", header, netlist, temp, vdd)
        fitted.update(core.result())
        fitted.update(noise.result())
    fitted.update(kick_fits(folder / "channel", fitted, temp, vdd))

    # Rpz is made of the csa's Rf unit, so the network's zero follows the csa's own decay
    fitted["shaper_pz_ns"] = fitted["csa_decay_ns"]
    fitted["shaper_tau_ns"] = shaper_tau(fitted["shaper_peak_ns"], fitted["csa_rise_ns"], fitted["csa_decay_ns"],
                                         fitted["shaper_pz_ns"])
    return fitted


def transistor_threshold():
    _, temp, vdd, spice, channel = thr.open_run()
    try:
        return channel.threshold(CODE, temp, vdd)
    finally:
        spice.close()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    try:
        model_run.build()
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistors = pool.submit(transistor_threshold)
            fitted = fit_all(folder / "fit", header, netlist, temp, vdd)
            q_transistors = transistors.result()
        params = {**DESIGN, **{name: value for name, value in fitted.items() if name in model_run.NAMES}}
        path = folder / "model.params"
        corner = os.environ.get("SIGNOFF_CORNER", "-")
        model_run.write_params(path, params, [
            f"generated by scripts/model.py at corner {corner}, {temp:g} C, {vdd:g} V, from block simulations "
            "of the schematic blocks and the drawn core as signoff gives them"])
        q_model = model_run.threshold(path, CODE, RND)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"model: {error}")

    print(f"err_fc = {abs(q_model - q_transistors):.4f}")
    print(f"q_model_fc = {q_model:.4f}")
    print(f"q_transistors_fc = {q_transistors:.4f}")
    print(f"shaper_peak_ns = {fitted['shaper_peak_ns']:.4g}")
    print(f"hold_kick_onset_ns = {fitted['hold_kick_onset_ns']:.4g}")
    print(f"hold_kick_pulse_fc = {fitted['hold_kick_pulse_fc']:.4g}")
    for name in model_run.NAMES:
        if name in fitted:
            print(f"{name} = {fitted[name]:.5g}")


if __name__ == "__main__":
    main()
