#!/usr/bin/env python3
"""Whole-modulator benches run as commands: dc and wake"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import deck
import measure
import model

ROOT = deck.ROOT
EDGE = 100e-12
WAKE_CASES = {0: {"pre": 1, "force": -1}, 1: {"pre": 0, "force": 0}, 2: {"pre": 0, "force": 1}}


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name.upper()} is not set")
    return value


def simulate(name, folder, params, tag=""):
    """Assemble one deck into the run folder and run it on one thread."""
    runnable = deck.assemble(ROOT / "benches" / f"{name}.sp", folder / f"{name}{tag}.sp", params)
    print(f"running {runnable.name} with " + ", ".join(f"{key} {value}" for key, value in params.items()),
          flush=True)
    deck.run_ngspice(runnable, folder / f"{name}{tag}.log")
    return runnable


def command_dc(arguments):
    folder = Path(setting("dir"))
    slow = int(float(setting("slow")))
    supply = float(setting("vdd"))
    simulate("dc", folder, {"slow": slow})

    # mean of the bits that the logic registered, each checked against the waveform at its edge
    mean = measure.dc_mean(folder / "bits.txt", supply, EDGE, registered=folder / "logic_bits.txt")
    print(f"mean_fs = {mean:.6f}")
    print(f"error_fs = {abs(mean - arguments.expect):.6f}")

    # the model on the same input with the corner's parameters
    speed = "slow" if slow else "fast"
    params = derive_params(folder, [speed])[speed]
    predicted = model.Model(workdir=folder).dc(arguments.expect, params=str(params), seed=arguments.seed)
    print(model.noise_note(model.read_params(params), arguments.seed))
    print(f"model_mean_fs = {predicted:.6f}")
    print(f"agree_fs = {abs(predicted - mean):.6f}")


def derive_params(folder, speeds):
    """Model parameters of the corner from the block simulations, one file a speed in the run folder."""
    command = [sys.executable, str(ROOT / "scripts" / "model_params.py"), "--speed",
               speeds[0] if len(speeds) == 1 else "both", "--out", str(folder)]
    print("deriving the model's parameters: " + " ".join(command[1:]), flush=True)
    with open(folder / "params.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the parameter simulations failed; see {folder / 'params.log'}")
    print((folder / "params.log").read_text(), flush=True)
    return {speed: folder / f"params_{speed}.txt" for speed in speeds}


def thermal_snr_db(params_file):
    """SNR of a -6 dBFS sine against the estimated thermal noise at INT1's input, white over the clock."""
    noise = model.read_params(params_file)["noise1_fs"]
    if noise <= 0:
        raise BenchError(f"{params_file} gives no thermal noise")
    return 10 * math.log10(0.5 ** 2 / 2 * model.sndr.OSR / noise ** 2)


def command_model(arguments):
    folder = Path(setting("dir"))
    coef_scale = float(setting("coef_scale"))
    files = derive_params(folder, ["fast", "slow"])
    loop = model.Model(workdir=folder)

    # each speed with the corner's parameters, against the ideal loop on the same stimulus
    for speed, params in files.items():
        print(f"running the model, {speed} mode, coef_scale {coef_scale:g}", flush=True)
        figures = loop.loss(str(params), coef_scale=coef_scale, seed=arguments.seed)
        print(model.noise_note(model.read_params(params), arguments.seed))
        print(f"ideal_{speed}_db = {figures['ideal_db']:.3f}")
        print(f"sndr_{speed}_db = {figures['model_db']:.3f}")
        print(f"loss_{speed}_db = {figures['loss_db']:.3f}")
        print(f"thermal_snr_{speed}_db = {thermal_snr_db(params):.2f}")


def command_wake(arguments):
    folder = Path(setting("dir"))
    slow = int(float(setting("slow")))
    supply = float(setting("vdd"))
    for case, params in WAKE_CASES.items():
        simulate("wake", folder, {"slow": slow, **params}, tag=f"_case{case}")

    # each case's time, judged as printed
    cases = [str(folder / f"wake_case{case}") for case in WAKE_CASES]
    if measure.main(["wake", *cases, "--supply", str(supply)]) != 0:
        raise BenchError("the wake-up measurement failed")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    dc = commands.add_parser("dc", help="+0.3 FS DC through the logic: error of the registered bits' mean")
    dc.add_argument("--expect", type=float, default=0.3)
    dc.add_argument("--seed", type=int, default=1)
    dc.set_defaults(run=command_dc)
    loop = commands.add_parser("model", help="model parameters of the corner, then SNDR in both speeds")
    loop.add_argument("--seed", type=int, default=1)
    loop.set_defaults(run=command_model)
    wake = commands.add_parser("wake", help="EN to bias and common modes settled, three starting states")
    wake.set_defaults(run=command_wake)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (BenchError, deck.DeckError, measure.MeasureError, model.ModelError, model.sndr.SndrError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
