"""Whole channel at a corner: trim and pulse train, then pulse trains from the loops' periodic steady state."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from flags import train_flags
from load import Load, fc, operating_state
from measure import MeasureError
from thr import Channel, Spice, write_deck

ROOT = Path(__file__).resolve().parents[1]
TRAINS_FC = {"200fc": 200.0, "3p5fc": 3.5}
BURST_US = 1000.0
BURST_FROM_US = 50.0
# 3.5 fC trains whose hold duty is near 37 and 92%, as charge in fC and spacing in us
DUTY_TRAINS = {"duty_37": (3.5, 30.0), "duty_92": (3.5, 12.5)}


def train_run(folder, header, netlist, vdd):
    deck = (ROOT / "benches" / "func.sp").read_text()
    deck = deck.replace(".include channel_tb.spice", f'.include "{header}"\n.include "{netlist}"\n'
                        f'.include "{folder / "channel_tb.spice"}"')
    deck = deck.replace(".include func_train.spice", f'.include "{ROOT / "benches" / "func_train.spice"}"')
    if str(folder / "channel_tb.spice") not in deck or "func_train.spice\"" not in deck:
        raise MeasureError("benches/func.sp no longer includes channel_tb.spice and func_train.spice")
    (folder / "func.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "func.sp"], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / "func.log").write_text(run.stdout + run.stderr)
    if run.returncode or "simulation interrupted" in run.stdout.lower():
        raise MeasureError(f"ngspice failed on the pulse train, see {folder / 'func.log'}")
    return train_flags(folder / "flags.dat", vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    hot = os.environ.get("SIGNOFF_CORNER") == "ff_hot"
    figures = {}
    spice = load = None
    try:
        write_deck(folder, header, netlist)
        figures.update(train_run(folder, header, netlist, vdd))
        code = figures["code"]

        # threshold at the searched code, and the quiet integrators
        spice = Spice(folder / "thr.sp", folder, folder / "ngspice.log")
        channel = Channel(spice, folder)
        threshold = channel.threshold(code, temp, vdd, 2.0, 6.0)
        initial = operating_state(channel)
        spice.close()
        spice = None
        figures["threshold_fc"] = f"{threshold:.4f}"

        # with no pulses the loops never hold, so the operating point is the quiet steady state
        load = Load(folder, header, netlist, temp, vdd, initial)
        quiet = {"state": np.array(initial)}
        gain = load.gain(quiet["state"], code)
        quiet_baseline = load.quiet_baseline(quiet["state"], code)
        figures["gain_mv_per_fc"] = f"{gain:.4g}"
        load_errors = 0
        for name, charge in TRAINS_FC.items():
            steady = load.steady(code, charge, gain, quiet["state"])
            counts, after_pulse = load.check(steady["state"], code, charge, threshold)
            load_errors += counts["errors"]
            figures[f"probe_after_pulse_errors_{name}"] = after_pulse
            figures[f"shift_{name}_fc"] = f"{steady['shift_fc']:.4f}"
            figures[f"errors_{name}"] = counts["errors"]
            figures[f"lambda_servo_{name}"] = f"{steady['lambda'][0]:.6f}"
            figures[f"lambda_lcc_{name}"] = f"{steady['lambda'][1]:.6f}"
            figures[f"predicted_{name}_fc"] = f"{steady['error_fc']:.2e}"
            figures[f"duty_{name}"] = f"{steady['duty']:.3f}"
            figures[f"held_drift_{name}_fc_per_ms"] = f"{steady['drift_fc_per_ms']:.4f}"
            if name == "200fc":
                burst = steady["state"]
        figures["load_errors"] = load_errors
        figures["errors"] += load_errors

        # a burst that stops: the baseline's return from the burst's steady state
        time, shaper, *_ = load.run(burst, code, BURST_US, step_ns=200)
        late = time > BURST_FROM_US * 1e-6
        figures["burst_return_fc"] = f"{fc(np.abs(shaper[late] - quiet_baseline).max(), gain):.4f}"
        figures["burst_end_fc"] = f"{fc(shaper[-1] - quiet_baseline, gain):.4f}"

        # leakage of the held integrators when hot, at three hold duties
        if hot:
            shifts = {"duty_0": 0.0}
            for name, (charge, period) in DUTY_TRAINS.items():
                spaced = Load(folder, header, netlist, temp, vdd, initial, period_us=period)
                steady = spaced.steady(code, charge, gain, quiet["state"])
                shifts[name] = steady["shift_fc"]
                figures[f"{name}_duty"] = f"{steady['duty']:.3f}"
                figures[f"{name}_shift_fc"] = f"{steady['shift_fc']:.4f}"
                load.shots += spaced.shots
            figures["duty_spread_fc"] = f"{max(shifts.values()) - min(shifts.values()):.4f}"
        figures["shots"] = load.shots
    except MeasureError as error:
        sys.exit(f"func: {error} (logs in {folder})")
    finally:
        for process in (spice, load):
            if process is not None:
                process.close()

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
