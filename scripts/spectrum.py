#!/usr/bin/env python3
"""Transistor spectrum against the model"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import sndr  # noqa: E402
from measure import MeasureError, read_wrdata, rising_edges, sample_bits  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/characterisation/spectrum.sp"
RUN_FOLDER = ROOT / "build" / "spectrum" / "spec" / "spectrum" / "tt"
RECORD = ROOT / "runs" / "spectrum_tt.txt"
PICTURE = ROOT / "runs" / "spectrum_tt.png"

TONE_BIN = 7
COUNT = 2048
SKIP = 32
SPREAD_PHASES = 16
EDGE = 100e-12
PERIOD = 1 / model.SPEEDS["fast"]

# The deck's differential amplitude is 0.5*(VREFP - VREFN), exactly half of full scale, so the model is
# given -6.02 dBFS rather than the nominal -6.
AMPLITUDE_DBFS = 20 * math.log10(0.5)

NUMERIC_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.IGNORECASE)


class SpectrumError(Exception):
    pass


def deck_params(path):
    """The parameters that a run deck sets to plain numbers."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read {path}: {error}") from None
    params = {}
    for line in lines:
        match = NUMERIC_PARAM.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if params.get(name, value) != value:
            raise SpectrumError(f"{path} sets {name} to both {params[name]:g} and {value:g}")
        params[name] = value
    return params


def check_deck(params, path):
    """Fail unless the deck holds the record that this script reads."""
    for name, expected in (("nfft", COUNT), ("nskip", SKIP), ("slow", 0)):
        if params.get(name) != expected:
            raise SpectrumError(f"{path} sets {name} to {params.get(name)}, expected {expected}")
    if "vdd" not in params:
        raise SpectrumError(f"{path} sets no vdd")


def describe_run(folder):
    """What the run simulated, read from its deck and its cell netlists."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text().lower()
        cells = (folder / "cells.spice").read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"cannot read the run's deck and cells: {error}") from None
    views = [line[2:].strip() for line in cells if line.lower().startswith("* int1")]
    if len(views) != 1:
        raise SpectrumError(f"{folder / 'cells.spice'} does not say once how INT1 is simulated")
    return {
        "int1": "INT1 " + views[0].split(",", 1)[-1].strip() if "," in views[0] else "INT1 schematic",
        "run": "the logic through d_cosim" if "d_cosim" in deck else "a source in the deck",
        "noise": any(word in deck for word in ("trnoise", "trrandom")),
    }


def transistor_bits(folder):
    """The decisions of a transistor run from RUN on, the time of the first of them and RUN's rise."""
    folder = Path(folder)
    params = deck_params(folder / "run.sp")
    check_deck(params, folder / "run.sp")
    supply = params["vdd"]
    time, waves = read_wrdata(folder / "bits.txt", ["clk", "run", "bs"])
    bits = sample_bits(time, waves["clk"], waves["run"], waves["bs"], supply, EDGE, count=SKIP + COUNT)

    # decision k is made at the k-th falling clock edge after RUN, where INT1 and the adder sample the input
    threshold = supply / 2
    run_rise = rising_edges(time, waves["run"], threshold)[0]
    falls = rising_edges(time, -waves["clk"], -threshold)
    falls = falls[falls > run_rise]
    period = float(np.median(np.diff(falls)))
    if not math.isclose(period, PERIOD, rel_tol=1e-4):
        raise SpectrumError(f"the clock period is {period * 1e9:.3f} ns, not the fast clock's {PERIOD * 1e9:.3f} ns")
    return bits, falls[0], run_rise


def input_phase(instant):
    """Phase of the deck's sine, which starts at 0 at t = 0, at the given instant."""
    frequency = TONE_BIN / (COUNT * PERIOD)
    return (2 * math.pi * frequency * instant) % (2 * math.pi)


def model_bits(loop, params, phase, seed=1):
    """Decisions of the model for the same stimulus from RUN on, as many as the transistor run gives.

    The model's tone is set in bins of its own record, so it runs twice the length with twice the bin, which
    is the same frequency. phase is the deck's sine at its first decision after RUN, the model's first.
    """
    bits, _ = loop.run(2 * COUNT, params, "fast", seed=seed, amplitude_dbfs=AMPLITUDE_DBFS,
                       tone_bin=2 * TONE_BIN, phase=phase)
    return bits[:SKIP + COUNT]


def first_difference(bits, reference):
    """Decisions from RUN on that equal the reference's before the first that differs."""
    differ = np.nonzero(np.asarray(bits) != np.asarray(reference))[0]
    return int(differ[0]) if differ.size else int(len(bits))


def noiseless_copy(params, folder):
    """A copy of a parameter file with its noise set to zero, as in a transient without noise sources."""
    text = Path(params).read_text()
    quiet = re.sub(r"^(\s*noise[12]_fs\s+)\S+", r"\g<1>0", text, flags=re.MULTILINE)
    path = Path(folder) / "params_noiseless.txt"
    path.write_text(quiet)
    return path


def tone_phase(bits, tone_bin=TONE_BIN):
    """Phase of the tone in a bitstream, in the sine convention of the deck and the model."""
    samples = sndr.levels(bits)
    spectrum = np.fft.rfft(samples * sndr.blackman_harris(samples.size))
    return (float(np.angle(spectrum[tone_bin])) + math.pi / 2) % (2 * math.pi)


def spectrum_dbfs(bits):
    """Windowed spectrum of a bitstream in dBFS, a full-scale sine on a bin reading 0 dBFS."""
    samples = sndr.levels(bits)
    window = sndr.blackman_harris(samples.size)
    magnitude = np.abs(np.fft.rfft(samples * window)) / (np.sum(window) / 2)
    return 20 * np.log10(np.maximum(magnitude, 1e-12))


def to_hex(bits):
    """Bits as hex digits, the first bit the most significant of the first digit."""
    bits = np.asarray(bits)
    if bits.size % 4 or not np.all((bits == 0) | (bits == 1)):
        raise SpectrumError("hex needs a whole number of 4-bit digits of 0 and 1")
    nibbles = bits.reshape(-1, 4) @ np.array([8, 4, 2, 1])
    return "".join(f"{value:x}" for value in nibbles)


def from_hex(text):
    try:
        values = [int(digit, 16) for digit in text.strip()]
    except ValueError:
        raise SpectrumError("the bits are not all hex digits") from None
    return np.array([(value >> shift) & 1 for value in values for shift in (3, 2, 1, 0)])


def plot(transistor, model_stream, path, run, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.arange(COUNT // 2 + 1) / (COUNT * PERIOD)
    band_edge = 1 / (2 * sndr.OSR * PERIOD)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, spectrum_dbfs(transistor)[1:], color="tab:blue", linewidth=1,
                  label=f"transistors, {run['int1'].replace(' by Magic', '')} ({figures['transistor']:.1f} dB)")
    axes.semilogx(frequency[1:] / 1e3, spectrum_dbfs(model_stream)[1:], color="tab:orange", linewidth=1,
                  alpha=0.8, label=f"model, tt parameters with noise ({figures['model']:.1f} dB)")
    axes.axvline(band_edge / 1e3, color="black", linestyle="--", linewidth=1)
    axes.text(band_edge / 1e3 * 1.05, -20, "band edge\n125 kHz", fontsize=10)
    axes.set_xlabel("frequency (kHz)", fontsize=11)
    axes.set_ylabel("dBFS (Blackman-Harris, 2048 points)", fontsize=11)
    axes.set_ylim(-140, 5)
    axes.set_xlim(frequency[1] / 1e3, frequency[-1] / 1e3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right", fontsize=10)
    axes.set_title("pecan-notch at tt, fast mode, -6 dBFS at 27.3 kHz: transistors and model", fontsize=11)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_record(path, folder, run, figures, phases, transistor):
    relative = Path(folder).resolve()
    try:
        relative = relative.relative_to(ROOT)
    except ValueError:
        pass
    lines = [
        "# Written by scripts/spectrum.py from a transistor run and the real-number model.",
        "",
        f"bench: spectrum ({DECK}) at tt, fast mode, run folder {relative}",
        f"circuit: whole modulator, {run['int1']}, the other blocks schematic",
        f"  RUN rises {run['run_clocks']:.2f} clocks after t = 0, driven by {run['run']}, "
        + ("with noise sources in the transient" if run["noise"] else "no noise sources in the transient"),
        f"stimulus: sine of 0.5 FS ({AMPLITUDE_DBFS:.2f} dBFS) at bin {TONE_BIN} of {COUNT} clocks "
        f"({TONE_BIN / (COUNT * PERIOD) / 1e3:.2f} kHz), starting at 0 at t = 0",
        f"record: {COUNT} decisions read at the rising clock edges after the first {SKIP} after RUN, "
        f"Blackman-Harris window, band to {1 / (2 * sndr.OSR * PERIOD) / 1e3:.0f} kHz",
        f"model: {COUNT} decisions after the same {SKIP}, released with the input at "
        f"{math.degrees(phases['input']):.2f} deg as at the deck's first decision after RUN, seed {figures['seed']},",
        f"  coef_scale 1, parameters {figures['params']}:",
        "  " + " ".join(f"{name} {value:g}" for name, value in model.read_params(figures["params"]).items()),
        "",
        f"transistor_sndr_db = {figures['transistor']:.2f}    # transistors, {run['int1']}",
        f"model_sndr_db = {figures['model']:.2f}    # model, tt parameters with their noise estimate",
        f"model_noiseless_sndr_db = {figures['noiseless']:.2f}    # model, tt parameters, noise set to zero",
        f"ideal_sndr_db = {figures['ideal']:.2f}    # ideal loop",
        f"model_sndr_spread_db = {figures['spread'][0]:.2f} {figures['spread'][1]:.2f} {figures['spread'][2]:.2f}"
        f"    # model, tt parameters, least, mean and most over {SPREAD_PHASES} input phases",
        f"transistor_signal_dbfs = {figures['signal']:.2f}",
        f"tone_phase_transistor_deg = {math.degrees(phases['transistor']):.2f}",
        f"tone_phase_model_deg = {math.degrees(phases['model']):.2f}",
        "",
        "# Decisions from RUN on that equal the transistors' before the first that differs",
        f"same_decisions_model = {figures['model_same']}",
        f"same_decisions_model_noiseless = {figures['noiseless_same']}",
        f"same_decisions_ideal = {figures['ideal_same']}",
        "",
        "# The transistor decisions, first bit the most significant of the first hex digit, 1 for +1 FS",
        f"transistor_bits_hex = {to_hex(transistor)}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="fast-mode model parameters of the tt corner")
    parser.add_argument("--run-folder", default=str(RUN_FOLDER), help="folder of the spectrum bench's tt run")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--png", default=str(PICTURE))
    parser.add_argument("--binary", default=str(model.BINARY))
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        # read the transistor decisions
        print(f"reading {arguments.run_folder}", flush=True)
        run = describe_run(arguments.run_folder)
        decisions, first, run_rise = transistor_bits(arguments.run_folder)
        transistor = decisions[SKIP:]
        run["run_clocks"] = run_rise / PERIOD
        figures = {"params": str(arguments.params), "seed": arguments.seed}
        measured = sndr.analyse(sndr.levels(transistor), TONE_BIN)
        figures["transistor"], figures["signal"] = measured["sndr_db"], measured["signal_dbfs"]
        print(f"transistors: {figures['transistor']:.2f} dB, signal {figures['signal']:.2f} dBFS", flush=True)

        # run the model on the same stimulus
        if model.speed_of(model.read_params(arguments.params)) != "fast":
            raise SpectrumError(f"{arguments.params} is not a fast-mode parameter file")
        loop = model.Model(arguments.binary)
        phase = input_phase(first)
        streams = {
            "model": model_bits(loop, arguments.params, phase, arguments.seed),
            "noiseless": model_bits(loop, noiseless_copy(arguments.params, loop.workdir), phase, arguments.seed),
            "ideal": model_bits(loop, None, phase, arguments.seed),
        }
        for name, bits in streams.items():
            figures[name] = sndr.analyse(sndr.levels(bits[SKIP:]), TONE_BIN)["sndr_db"]
            figures[f"{name}_same"] = first_difference(bits, decisions)
            print(f"{name}: {figures[name]:.2f} dB, the first {figures[f'{name}_same']} decisions equal to the "
                  "transistors'", flush=True)

        # scatter of one short record: the model at other input phases
        spread = []
        for index in range(SPREAD_PHASES):
            bits = model_bits(loop, arguments.params, phase + 2 * math.pi * index / SPREAD_PHASES, arguments.seed)
            spread.append(sndr.analyse(sndr.levels(bits[SKIP:]), TONE_BIN)["sndr_db"])
        figures["spread"] = (min(spread), float(np.mean(spread)), max(spread))
        print("model over {} phases: {:.2f} to {:.2f} dB, mean {:.2f} dB".format(
            SPREAD_PHASES, figures["spread"][0], figures["spread"][2], figures["spread"][1]), flush=True)

        # write the record and the picture
        phases = {"input": phase, "transistor": tone_phase(transistor), "model": tone_phase(streams["model"][SKIP:])}
        write_record(arguments.record, arguments.run_folder, run, figures, phases, transistor)
        plot(transistor, streams["model"][SKIP:], arguments.png, run, figures)
        print(f"wrote {arguments.record} and {arguments.png}")
    except (SpectrumError, MeasureError, model.ModelError, sndr.SndrError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
