#!/usr/bin/env python3
"""Whole-modulator benches run as commands: dc, wake, power and the model"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import deck
import measure
import model

ROOT = deck.ROOT
EDGE = 100e-12
WAKE_CASES = {0: {"pre": 1, "force": -1}, 1: {"pre": 0, "force": 0}, 2: {"pre": 0, "force": 1}}
POWER_CLOCKS = 2048
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
STDCELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
# Liberty nearest each corner in process and supply; the kit has none at -40 C slow or 85 C fast
POWER_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
                 "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.IGNORECASE)
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Total")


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


def measured(log, names):
    """Values of the named measures in an ngspice log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    missing = sorted(set(names) - set(values))
    if missing:
        raise BenchError(f"{log} lacks the measures {', '.join(missing)}")
    return values


def run_logged(command, log, **options):
    """Run one step with its output in a log; fail with the log's tail."""
    print("running " + " ".join(str(word) for word in command), flush=True)
    with open(log, "w") as handle:
        result = subprocess.run([str(word) for word in command], stdout=handle, stderr=subprocess.STDOUT,
                                **options)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-15:])
        raise BenchError(f"{command[0]} exited {result.returncode}; see {log}\n{tail}")
    return Path(log).read_text()


def report_power_groups(text):
    """Total power of each group of OpenSTA's report_power, in watts."""
    groups = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0] in POWER_GROUPS:
            groups[words[0]] = float(words[4])
    missing = [group for group in POWER_GROUPS if group not in groups]
    if missing:
        raise BenchError(f"report_power has no {', '.join(missing)} row")
    return groups


def logic_power(folder, slow, corner):
    """Power of the routed logic converting a -6 dBFS sine in the mode, with routed parasitics."""
    work = folder / "logic_power"
    work.mkdir(exist_ok=True)
    speed = "slow" if slow else "fast"

    # route the logic with the stock flow
    run_logged([ROOT / "scripts" / "flow.sh", work / "flow"], work / "flow_run.log")
    results = work / "flow" / "results" / "ihp-sg13g2" / "pecan_notch_logic" / "base"
    for name in ("6_final.v", "6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")

    # bitstream of the ideal loop in the mode
    loop = model.Model(workdir=work)
    bits, _ = loop.run(POWER_CLOCKS, speed=speed, amplitude_dbfs=-6.0,
                       tone_bin=model.default_tone_bin(POWER_CLOCKS))
    (work / "bits.txt").write_text("\n".join(str(bit) for bit in bits) + "\n")

    # gate-level simulation of the routed netlist
    run_logged(["iverilog", "-g2012", "-s", "power_bench", "-o", work / "power.vvp",
                ROOT / "benches" / "logic" / "power_bench.sv", results / "6_final.v",
                STDCELL_VERILOG / "sg13g2_udp.v", STDCELL_VERILOG / "sg13g2_stdcell.v"], work / "iverilog.log")
    text = run_logged(["vvp", "-n", work / "power.vvp", f"+bits={work / 'bits.txt'}",
                       f"+vcd={work / 'activity.vcd'}", f"+slow={slow}"], work / "simulation.log")
    if f"converted_clocks = {POWER_CLOCKS}" not in text:
        raise BenchError(f"the gate-level run did not convert {POWER_CLOCKS} clocks; see {work / 'simulation.log'}")

    # power at the corner's Liberty with the routed parasitics
    environment = dict(os.environ, FLOW_RESULTS=str(results), POWER_LIB=str(PLATFORM / "lib" / POWER_LIBERTY[corner]),
                       POWER_PERIOD_NS=f"{1e9 / model.SPEEDS[speed]:g}",
                       POWER_VCD=str(work / "activity.vcd"), POWER_INSTANCES=str(work / "instances.txt"))
    report = run_logged(["openroad", "-exit", "-no_init", "-threads", "1", ROOT / "flow" / "power.tcl"],
                        work / "power.log", env=environment)
    (work / "activity.vcd").unlink()
    return report_power_groups(report)


def command_power(arguments):
    folder = Path(setting("dir"))
    slow = int(float(setting("slow")))
    corner = setting("corner")
    if corner not in POWER_LIBERTY:
        raise BenchError(f"no Liberty is set for the corner {corner}")

    # analog blocks converting, the logic in Icarus drawing nothing
    runnable = simulate("power", folder, {"slow": slow})
    names = ("avdd_ua", "dvdd_ua", "analog_mw", "vrefp_ua", "vrefn_ua")
    analog = measured(folder / f"{runnable.stem}.log", names)

    # the routed logic in the same mode
    groups = logic_power(folder, slow, corner)
    logic_mw = groups["Total"] * 1e3
    for name in names:
        print(f"{name} = {analog[name]:.6g}")
    print(f"logic_clock_mw = {groups['Clock'] * 1e3:.6g}")
    print(f"logic_sequential_mw = {groups['Sequential'] * 1e3:.6g}")
    print(f"logic_mw = {logic_mw:.6g}")
    print(f"supply_mw = {analog['analog_mw'] + logic_mw:.6g}")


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
    power = commands.add_parser("power", help="supply power converting: the analog blocks and the routed logic")
    power.set_defaults(run=command_power)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (BenchError, deck.DeckError, measure.MeasureError, model.ModelError, model.sndr.SndrError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
