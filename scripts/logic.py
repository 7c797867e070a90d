"""Trim logic bench around the channel model in Verilator, and the trim logic's reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ["tests/logic/trim_tb.sv", "tests/logic/trim_channel.sv", "rtl/trim.sv"]
RESET_BENCH = ["tests/logic/trim_reset_tb.sv", "rtl/trim.sv"]
MODEL = "model"
PARAMETERS = "model/typical.params"
NOISE = "enc_e"
SEED = 1


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The single `name = value` line of a simulator's output, as a float."""
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name}, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} = {values[0]} is not a number") from None


def read_count(text, name):
    value = read_figure(text, name)
    if value < 0 or value != int(value):
        raise BenchError(f"{name} = {value:g} is not a count")
    return int(value)


def without_noise(text, name=NOISE):
    """The model's parameter file with its noise parameter set to zero."""
    lines = []
    found = 0
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == name:
            if len(words) != 2:
                raise BenchError(f"unparsed parameter line: {line}")
            line = f"{name} 0"
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError(f"{found} lines of {name} in the model's parameters, one expected")
    return "\n".join(lines) + "\n"


def run(command, folder, log):
    path = folder / log
    with open(path, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = path.read_text()
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (log in {path})")
    return text


def model_bench(folder):
    sources = sorted((ROOT / MODEL).glob("*.sv"))
    if not sources:
        raise BenchError(f"no model sources in {ROOT / MODEL}")
    parameters = (ROOT / PARAMETERS).read_text()
    (folder / "quiet.params").write_text(without_noise(parameters))

    run(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "--timescale", "1ns/1ps",
         "--top-module", "trim_tb", "--build-jobs", "2", "-Mdir", "obj", "-o", "trim_tb"]
        + [str(ROOT / name) for name in BENCH] + [str(path) for path in sources],
        folder, "build.log")

    # the noisy cases take the thresholds that the quiet run measured
    thresholds = folder / "thresholds.txt"
    quiet = run(["obj/trim_tb", f"+model_params={folder / 'quiet.params'}", f"+model_seed={SEED}", "+cases=quiet",
                 f"+thresholds={thresholds}"], folder, "quiet.log")
    noisy = run(["obj/trim_tb", f"+model_params={ROOT / PARAMETERS}", f"+model_seed={SEED}", "+cases=noisy",
                 f"+thresholds={thresholds}"], folder, "noisy.log")
    return read_count(quiet, "failures") + read_count(noisy, "failures")


def reset_test(folder):
    run(["iverilog", "-g2012", "-o", "reset.vvp"] + [str(ROOT / name) for name in RESET_BENCH], folder,
        "reset_build.log")
    return read_count(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"), "reset_unknowns")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        failures = model_bench(folder)
        unknowns = reset_test(folder)
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
