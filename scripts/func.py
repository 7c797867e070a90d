"""Whole channel at a corner: trim and pulse train, then pulse trains from the loops' periodic steady state."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flags import train_flags
from load import Load, fc, operating_state
from measure import MeasureError, run_bench
from thr import Channel, Spice, channel_include, write_deck

ROOT = Path(__file__).resolve().parents[1]
BURST_US = 1000.0
BURST_FROM_US = 50.0
# trains at every corner as charge in fC and spacing in us, and the spacings added at ff_hot
TRAINS = ((3.5, 10.0), (20.0, 10.0), (200.0, 10.0))
HOT_SPACINGS_US = (11.0, 12.5, 15.0, 20.0, 30.0)
HOT_CHARGES_FC = (3.5, 20.0)
JOBS = int(os.environ.get("FUNC_JOBS", "3"))


def train_name(charge, period):
    """Figure name of a train: 3p5fc for 3.5 fC every 10 us, 20fc_12p5us for 20 fC every 12.5 us."""
    def tag(value):
        return f"{value:g}".replace(".", "p")
    return f"{tag(charge)}fc" + ("" if period == 10.0 else f"_{tag(period)}us")


def trains(hot):
    chosen = list(TRAINS)
    if hot:
        chosen += [(charge, period) for charge in HOT_CHARGES_FC for period in HOT_SPACINGS_US]
    return chosen


def train_run(folder, header, netlist, vdd):
    run_bench(folder, ROOT / "benches" / "func.sp",
              [channel_include(folder, header, netlist),
               (".include func_train.spice", f'.include "{ROOT / "benches" / "func_train.spice"}"')], timeout=3600)
    return train_flags(folder / "flags.dat", vdd)


def loaded(folder, header, netlist, temp, vdd, initial, code, gain, threshold, charge, period):
    """Steady state of one train in a folder of its own, and the flags of its check run from there."""
    name = train_name(charge, period)
    work = folder / f"train_{name}"
    work.mkdir(exist_ok=True)
    load = Load(work, header, netlist, temp, vdd, initial, period_us=period)
    steady = load.steady(code, charge, gain, initial)
    counts, after_pulse = load.check(steady["state"], code, charge, threshold)
    figures = {f"duty_{name}": f"{steady['duty']:.3f}",
               f"lambda_servo_{name}": f"{steady['lambda'][0]:.6f}",
               f"lambda_lcc_{name}": f"{steady['lambda'][1]:.6f}"}
    # a train that holds a loop for good has no steady state to shift to, so it is judged by its drift
    if any(steady["held"]):
        figures[f"held_drift_{name}_fc_per_ms"] = f"{steady['drift_fc_per_ms']:.4f}"
    else:
        figures[f"shift_{name}_fc"] = f"{steady['shift_fc']:.4f}"
        figures[f"predicted_{name}_fc"] = f"{steady['error_fc']:.2e}"
    figures[f"errors_{name}"] = counts["errors"]
    figures[f"probe_after_pulse_errors_{name}"] = after_pulse
    return {"name": name, "charge": charge, "period": period, "steady": steady, "errors": counts["errors"],
            "figures": figures, "shots": load.shots}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    hot = os.environ.get("SIGNOFF_CORNER") == "ff_hot"
    figures = {}
    spice = None
    try:
        write_deck(folder, header, netlist)
        figures.update(train_run(folder, header, netlist, vdd))
        code = figures["code"]

        # threshold at the searched code, and the quiet integrators
        spice = Spice(folder / "thr.sp", folder, folder / "ngspice.log")
        channel = Channel(spice, folder)
        threshold = channel.threshold(code, temp, vdd, 2.0, 6.0)
        initial = np.array(operating_state(channel))
        spice.close()
        spice = None
        figures["threshold_fc"] = f"{threshold:.4f}"

        # with no pulses the loops never hold, so the operating point is the quiet steady state
        load = Load(folder, header, netlist, temp, vdd, initial)
        gain = load.gain(initial, code)
        quiet_baseline = load.quiet_baseline(initial, code)
        figures["gain_mv_per_fc"] = f"{gain:.4g}"

        # every train from its own steady state, several at once, each ngspice on one thread
        chosen = trains(hot)
        with ThreadPoolExecutor(max_workers=max(JOBS, 1)) as pool:
            results = list(pool.map(lambda train: loaded(folder, header, netlist, temp, vdd, initial, code, gain,
                                                         threshold, *train), chosen))
        load_errors = 0
        for result in results:
            figures.update(result["figures"])
            load_errors += result["errors"]
            load.shots += result["shots"]
        figures["load_errors"] = load_errors
        figures["errors"] += load_errors
        by_name = {result["name"]: result for result in results}

        # the hold's engage delay and the baseline that each of its edges moves, on one 4 fC pulse
        edges = load.edges(initial, code, gain, by_name["3p5fc"]["steady"]["sensitivity"])
        figures["engage_delay_ns"] = f"{edges['engage_delay_ns']:.1f}"
        figures["rise_edge_fc"] = f"{edges['rise_fc']:.4f}"
        figures["release_edge_fc"] = f"{edges['release_fc']:.4f}"
        figures["hold_4fc_us"] = f"{edges['hold_us']:.3f}"

        # a burst that stops: the baseline's return from the burst's steady state
        time, shaper, *_ = load.run(by_name["200fc"]["steady"]["state"], code, BURST_US, step_ns=200)
        late = time > BURST_FROM_US * 1e-6
        figures["burst_return_fc"] = f"{fc(np.abs(shaper[late] - quiet_baseline).max(), gain):.4f}"
        figures["burst_end_fc"] = f"{fc(shaper[-1] - quiet_baseline, gain):.4f}"

        # spread of the 3.5 fC trains' shifts over their hold duties, the quiet channel at duty 0
        if hot:
            shifts = [0.0] + [result["steady"]["shift_fc"] for result in results
                              if result["charge"] == 3.5 and not any(result["steady"]["held"])]
            figures["duty_spread_fc"] = f"{max(shifts) - min(shifts):.4f}"
        figures["shots"] = load.shots
    except MeasureError as error:
        sys.exit(f"func: {error} (logs in {folder})")
    finally:
        if spice is not None:
            spice.close()

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
