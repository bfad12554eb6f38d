#!/usr/bin/env python3
"""Model parameters from block simulations at the corner"""

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402

DECKS = deck.ROOT / "benches" / "model"
FULL_SCALE = 0.6
OSR = 32
BOLTZMANN = 1.380649e-23
CLOCK_HZ = {"fast": 8e6, "slow": 1e6}
FAST_PERIOD_NS = 125.0
SIDE_TOLERANCE = 0.005

# Capacitor roles: the two nets of each side, P then N
ROLES = {
    "int1": {"cs1": (("topp", "botp"), ("topn", "botn")),
             "ci1": (("vgn", "x1p"), ("vgp", "x1n")),
             "cr": (("rtopp", "rbotp"), ("rtopn", "rbotn"))},
    "int2": {"cs2": (("topp", "botp"), ("topn", "botn")),
             "ci2": (("vgn", "x2p"), ("vgp", "x2n"))},
    "quantizer": {"cu": (("topp", "bup"), ("topn", "bun")),
                  "cx1": (("topp", "bx1p"), ("topn", "bx1n")),
                  "cx2": (("topp", "bx2p"), ("topn", "bx2n"))},
}

ORDER = ["fs_hz", "c1", "g", "c2", "a1", "a2", "gain1", "gain2", "tau1_ns", "tau2_ns", "slew1_fs_per_ns",
         "slew2_fs_per_ns", "window1_ns", "window2_ns", "swing1_fs", "swing2_fs", "offset_fs", "noise1_fs",
         "noise2_fs", "temp_c"]


class ParamsError(Exception):
    pass


# ---- Netlist text

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ParamsError(f"cannot read '{text}' as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def arithmetic(text):
    """Value of a plain arithmetic expression of numbers, as the kit writes its corner parameters."""
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", text):
        raise ParamsError(f"cannot evaluate '{text}'")
    try:
        return float(eval(text, {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError) as error:
        raise ParamsError(f"cannot evaluate '{text}': {error}") from None


def logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ParamsError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_body(text, name):
    body, inside, found = [], False, False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise ParamsError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ParamsError(f"subcircuit {name} has no .ends")
    return body


def mim_units(lines):
    """The cap_cmim devices of a subcircuit body, as (nets, width, length, count) with sizes still text."""
    units = []
    for line in lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if not words[0].lower().startswith("x") or not plain or plain[-1].lower() != "cap_cmim":
            continue
        nets = [net.lower() for net in plain[:-1]]
        if len(nets) != 2:
            raise ParamsError(f"cap_cmim with {len(nets)} nets: {line}")
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise ParamsError(f"cap_cmim without w and l: {line}")
        units.append((frozenset(nets), sizes["w"], sizes["l"], sizes.get("m", "1")))
    return units


def mim_capacitance(width, length, area, perimeter):
    """One cap_cmim as the kit models it, sizes in metres, coefficients per um2 and per um."""
    width_um, length_um = width * 1e6, length * 1e6
    return area * width_um * length_um + perimeter * 2 * (width_um + length_um)


def role_capacitance(units, sides, area, perimeter, what):
    """Mean over both sides of the cap_cmim capacitance between a role's nets; the sides must agree."""
    values = []
    for side in sides:
        total = 0.0
        for nets, width, length, count in units:
            if nets == frozenset(side):
                total += spice_number(count) * mim_capacitance(spice_number(width), spice_number(length),
                                                                area, perimeter)
        if total <= 0:
            raise ParamsError(f"{what}: no cap_cmim between {side[0]} and {side[1]}")
        values.append(total)
    if abs(values[0] - values[1]) > SIDE_TOLERANCE * max(values):
        raise ParamsError(f"{what}: the sides differ, {values[0] * 1e15:.2f} fF against {values[1] * 1e15:.2f} fF")
    return sum(values) / 2


def capacitances(texts, area, perimeter):
    """Every role's capacitance, from the netlist text of each subcircuit."""
    values = {}
    for cell, roles in ROLES.items():
        units = mim_units(subckt_body(texts[cell], cell))
        for role, sides in roles.items():
            values[role] = role_capacitance(units, sides, area, perimeter, f"{cell} {role}")
    return values


def coefficients(caps):
    return {"c1": caps["cs1"] / caps["ci1"], "g": caps["cr"] / caps["ci1"], "c2": caps["cs2"] / caps["ci2"],
            "a1": caps["cx1"] / caps["cu"], "a2": caps["cx2"] / caps["cu"]}


def cap_model(header):
    """Area (F/um2) and perimeter (F/um) coefficients of cap_cmim at the corner that the header loads."""
    found = re.search(r"^\s*\.lib\s+(\S+)\s+(cap_\w+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ParamsError(f"{header} loads no capacitor corner (a cap_ section of the kit's cornerCAP.lib)")
    library, section = Path(found.group(1)), found.group(2)
    if not library.is_file():
        raise ParamsError(f"{library} does not exist")
    text = library.read_text()
    body = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ParamsError(f"{library} has no section {section}")
    area = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(.+?)\s*$", body.group(1), re.IGNORECASE | re.MULTILINE)
    model_file = re.search(r"^\s*\.include\s+(\S+)", body.group(1), re.IGNORECASE | re.MULTILINE)
    if not area or not model_file:
        raise ParamsError(f"section {section} of {library} sets no cap_carea or includes no model")
    model = (library.parent / model_file.group(1)).read_text()
    core = re.search(r"^\s*\.model\s+cmim_core\s+C\s*\((.*?)\)", model, re.IGNORECASE | re.MULTILINE)
    if not core:
        raise ParamsError(f"no cmim_core model in {model_file.group(1)}")
    terms = dict(word.upper().split("=", 1) for word in core.group(1).split() if "=" in word)
    if terms.get("CJ") != "CAP_CAREA" or "CJSW" not in terms:
        raise ParamsError(f"cmim_core is not CJ = cap_carea with a CJSW: {core.group(1)}")
    return arithmetic(area.group(1)), spice_number(terms["CJSW"])


# ---- ngspice output

class Raw:
    """One plot of an ngspice raw file. Names can repeat (the noise sources of one device do)."""

    def __init__(self, names, data):
        self.names, self.data = names, data

    def __getitem__(self, name):
        name = name.lower()
        for index, known in enumerate(self.names):
            if known == name:
                return self.data[:, index]
        raise ParamsError(f"no vector {name} in the simulation output")


def read_raw(path):
    """The first plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} was not written")
    blob = path.read_bytes()
    header, names, index = {}, [], 0
    while True:
        end = blob.find(b"\n", index)
        if end < 0:
            raise ParamsError(f"{path} ends inside its header")
        line = blob[index:end].decode("latin-1")
        index = end + 1
        if line.startswith("Variables:"):
            count = int(header["no. variables"])
            for _ in range(count):
                end = blob.find(b"\n", index)
                names.append(blob[index:end].decode("latin-1").split("\t")[2].strip().lower())
                index = end + 1
        elif line.startswith(("Binary:", "Values:")):
            kind = line.rstrip(":").lower()
            break
        else:
            key, _, value = line.partition(":")
            header[key.strip().lower()] = value.strip()
    points = int(header["no. points"])
    width = 2 if "complex" in header.get("flags", "") else 1
    if kind == "binary":
        count = min(points * len(names) * width, (len(blob) - index) // 8)
        values = np.frombuffer(blob, dtype="<f8", count=count, offset=index)
    else:
        tokens = blob[index:].decode("latin-1").replace(",", " ").split()
        numbers = [float(token) for position, token in enumerate(tokens) if position % (len(names) * width + 1)]
        values = np.array(numbers)
    if values.size != points * len(names) * width or points < 1:
        raise ParamsError(f"{path} holds {values.size} values, expected {points * len(names) * width}")
    data = values.reshape(points, len(names), width)
    data = data[..., 0] + 1j * data[..., 1] if width == 2 else data[..., 0]
    if not np.all(np.isfinite(data)):
        raise ParamsError(f"{path} holds values that are not finite")
    return Raw(names, data)


# ---- Figures from the waveforms

def last_above(time, error, level):
    """Time at which the error last falls to the level, interpolated between samples."""
    size = np.abs(error)
    above = np.nonzero(size > level)[0]
    if not above.size:
        return time[0]
    last = above[-1]
    if last + 1 == size.size:
        return time[last]
    fraction = (size[last] - level) / (size[last] - size[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def step_response(time, wave, start, stop, window):
    """Settling of one step between start and stop: tau of the tail (1% to 0.1%), 0.1% settling time,
    the largest slope in the step's direction over window seconds, and the first move the wrong way."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise ParamsError(f"the step at {start * 1e9:.1f} ns has too few points")
    segment_time, segment = time[inside], wave[inside]
    initial, final = float(np.interp(start, time, wave)), float(segment[-1])
    step = final - initial
    if abs(step) < 0.05:
        raise ParamsError(f"the step at {start * 1e9:.1f} ns moved the output by only {step * 1e3:.1f} mV")
    error = (segment - final) / step
    settled = last_above(segment_time, error, 1e-3)
    if settled > start + 0.9 * (stop - start):
        raise ParamsError(f"the step at {start * 1e9:.1f} ns did not settle to 0.1% in its segment")
    tau = (settled - last_above(segment_time, error, 1e-2)) / math.log(10)
    grid = np.arange(start, stop, window / 20)
    sampled = np.interp(grid, time, wave)
    slope = (sampled[20:] - sampled[:-20]) / window * np.sign(step)
    return {"tau": tau, "settle": settled - start, "slew": float(slope.max()),
            "kick": max(0.0, float(np.max(-(segment - initial) / step)))}


def settling(time, wave, starts, segment, window):
    """The worst of several steps: the longest tau, settling and wrong-way move, the lowest slew."""
    steps = [step_response(time, wave, start, start + segment, window) for start in starts]
    return {"tau": max(step["tau"] for step in steps), "slew": min(step["slew"] for step in steps),
            "settle": max(step["settle"] for step in steps), "kick": max(step["kick"] for step in steps)}


def swing(sweeps, gain, what):
    """The lower knee of the sweeps, each given as (amplifier input, output)."""
    return min(knee(drive, output, gain, f"{what} sweep {index}") for index, (drive, output) in enumerate(sweeps))


def knee(drive, output, gain, what):
    """Output level at which the amplifier's incremental gain falls below a tenth of its small-signal gain."""
    incremental = np.abs(np.diff(output) / np.diff(drive))
    low = np.nonzero(incremental < gain / 10)[0]
    if not low.size:
        raise ParamsError(f"{what}: the output never stopped following in the sweep")
    if low[0] == 0:
        raise ParamsError(f"{what}: the amplifier has no gain at the start of the sweep")
    return abs(float(output[low[0]]))


def edges(time, wave, threshold, rising):
    sign = 1 if rising else -1
    above = sign * (wave - threshold) > 0
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[starts]) / (wave[starts + 1] - wave[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def next_edge(times, after, what):
    later = times[times > after]
    if not later.size:
        raise ParamsError(f"no {what} after {after * 1e9:.1f} ns")
    return float(later[0])


# The second integrator's sampling network in the first one's deck, whose own noise its deck counts
LOAD_NETWORK = ("xl2p", "xl2n", "xl2mp", "xl2mn", "xc2p", "xc2n", "xl2tp", "xl2tn", "xl2sp", "xl2sn", "xwl2bp",
                "xwl2bn", "xwl2tp", "xwl2tn")
NOT_THERMAL = ("flicker", "1/f", "1overf", "_igs", "_igd", "_igb", "_ibs", "_ibd", "shot")


def noise_sources(raw):
    """Leaf noise sources of a .noise spectrum: every onoise_ vector that no other one breaks down."""
    names = [name for name in raw.names if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = {name[:position] for name in names for position, letter in enumerate(name) if letter == "_"}
    return [(index, name) for index, name in enumerate(raw.names) if name in names and name not in prefixes]


def log_integral(frequency, density):
    """Integral over frequency of a squared density, by the trapezoid rule in log frequency."""
    power = density ** 2 * frequency
    return float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(np.log(frequency))))


def thermal_variance(raw, what, leave_out=()):
    """Integrated thermal noise of a .noise spectrum in V2, leaving out flicker and shot noise and the sources
    inside the instances named in leave_out."""
    frequency = np.real(raw["frequency"])
    total = np.real(raw["onoise_spectrum"])
    leaves = noise_sources(raw)
    if not leaves:
        raise ParamsError(f"{what}: no noise sources in the output")
    squares = np.array([np.real(raw.data[:, index]) ** 2 for index, _ in leaves])
    if np.any(squares < 0) or not np.allclose(squares.sum(axis=0), total ** 2, rtol=0.02, atol=0):
        raise ParamsError(f"{what}: the noise sources do not add up to the total")
    thermal = np.zeros_like(frequency)
    for (_, name), square in zip(leaves, squares):
        inside = any(f".{instance}." in name for instance in leave_out)
        if not inside and not any(mark in name for mark in NOT_THERMAL):
            thermal += square
    variance = log_integral(frequency, np.sqrt(thermal))
    tail = log_integral(frequency[-11:], np.sqrt(thermal[-11:]))
    if variance <= 0 or tail > 0.05 * variance:
        raise ParamsError(f"{what}: the thermal noise has not rolled off by {frequency[-1]:.3g} Hz")
    return variance


def resistor_noise(raw, instance):
    """Integrated thermal noise that a kit resistor instance contributes, in V2."""
    frequency = np.real(raw["frequency"])
    total = 0.0
    for index, name in noise_sources(raw):
        if f".{instance}." in name and "thermal" in name:
            total += log_integral(frequency, np.real(raw.data[:, index]))
    return total


# ---- Simulations

class Bench:
    """The corner's header and netlist, and a folder for each run of a deck of benches/model."""

    def __init__(self, out, header, netlist):
        self.out, self.header, self.netlist = Path(out), header, netlist
        self.seconds = {}

    def run(self, name, deck_name, params=None):
        folder = self.out / "model_runs" / name
        folder.mkdir(parents=True, exist_ok=True)
        path = deck.assemble(DECKS / f"{deck_name}.sp", folder / "run.sp", params, self.header, self.netlist)
        print(f"running {name}", flush=True)
        start = time.monotonic()
        deck.run_ngspice(path, folder / "run.log")
        self.seconds[name] = time.monotonic() - start
        print(f"  {name} took {self.seconds[name]:.1f} s", flush=True)
        return folder


def bias_levels(bench, speed):
    folder = bench.run(f"bias_{speed}", "bias", {"slow": int(speed == "slow")})
    levels = read_raw(folder / "bias_op.raw")
    result = {"ibias1": -float(levels["i(vib1)"][0]), "ibias2": -float(levels["i(vib2)"][0]),
              "vbias1": float(levels["v(ib1)"][0]), "vbias2": float(levels["v(ib2)"][0]),
              "vcmi": float(levels["v(vcmi)"][0]), "vcmc": float(levels["v(vcmc)"][0])}
    if min(result["ibias1"], result["ibias2"]) < 1e-7:
        raise ParamsError(f"bias, {speed} mode: the bias cell did not start ({result['ibias1'] * 1e6:.3f} uA)")
    result["core_noise"] = resistor_noise(read_raw(folder / "bias_noise.raw"), "xrcore")
    if result["core_noise"] <= 0:
        raise ParamsError("bias: the poly resistor of the bias core makes no noise in .noise")
    return result


def integrator(bench, which, speed, params):
    """Gain, settling, slew, swing and noise of one integrator in one speed."""
    name = f"int{which}_{speed}"
    folder = bench.run(name, f"int{which}", params)
    out_p, out_n = f"v(x{which}p)", f"v(x{which}n)"
    summing_p, summing_n = f"v(xint{which}.vgp)", f"v(xint{which}.vgn)"
    input_p, input_n = ("v(vrefp)", "v(vrefn)") if which == 1 else ("v(x1p)", "v(x1n)")

    # read the gain at the lowest frequency, taken back to DC through the amplifier's first pole
    ac = read_raw(folder / "ac.raw")
    frequency = np.real(ac["frequency"])
    output = ac[out_p] - ac[out_n]
    amplifier = output / (ac[summing_p] - ac[summing_n])
    phase = np.angle(amplifier[0])
    if abs(phase) > math.radians(10):
        raise ParamsError(f"{name}: the gain at {frequency[0]:.0f} Hz is {math.degrees(phase):.1f} deg off DC")
    gain = float(np.abs(amplifier[0]) / math.cos(phase))

    # read the charge ratio where the loop gain is large
    ratio = float(np.interp(1e4, frequency, np.abs(output / (ac[input_p] - ac[input_n]))))

    # time the largest step each way
    scale = 8 if speed == "slow" else 1
    segment = params["tsegment"] * scale
    tran = read_raw(folder / "tran.raw")
    steps = settling(tran["time"], tran[out_p] - tran[out_n], (2e-9 * scale, 2e-9 * scale + segment), segment,
                     0.5e-9 * scale)

    # find the knee of each DC sweep
    sweeps = []
    for sweep in ("up", "down"):
        dc = read_raw(folder / f"swing_{sweep}.raw")
        sweeps.append((dc[summing_p] - dc[summing_n], dc[out_p] - dc[out_n]))

    noise = {"integrating": thermal_variance(read_raw(folder / "noise_charge.raw"), f"{name} integrating"),
             "sampling": thermal_variance(read_raw(folder / "noise_sampling.raw"), f"{name} sampling")}
    if which == 1:
        noise["load"] = thermal_variance(read_raw(folder / "noise_load.raw"), f"{name} on Cs2", LOAD_NETWORK)

    return {"gain": gain, "ratio": ratio, **steps, "swing": swing(sweeps, gain, name), "noise": noise}


def windows(bench, supply):
    return phase_windows(read_raw(bench.run("phases", "phases") / "phases.raw"), supply)


def phase_windows(raw, supply):
    """Settling windows in fast mode, in ns: the DAC connection to the end of p2 for INT1, and p1d to the
    comparator's firing edge for INT2, in the third clock."""
    time_axis, half = raw["time"], supply / 2
    clock_rise = next_edge(edges(time_axis, raw["v(clk)"], half, True), 260e-9, "CLK rise")
    clock_fall = next_edge(edges(time_axis, raw["v(clk)"], half, False), clock_rise, "CLK fall")
    dac = next_edge(edges(time_axis, raw["v(seln)"], half, True), clock_fall, "SELN rise")
    p2_end = next_edge(edges(time_axis, raw["v(p2)"], half, False), dac, "p2 fall")
    p1d_start = next_edge(edges(time_axis, raw["v(p1d)"], half, True), clock_rise, "p1d rise")
    decision = next_edge(edges(time_axis, raw["v(clkc)"], half, True), p1d_start, "comparator clock rise")
    window1, window2 = (p2_end - dac) * 1e9, (decision - p1d_start) * 1e9
    if not (0 < window1 < FAST_PERIOD_NS / 2 and 0 < window2 < FAST_PERIOD_NS / 2):
        raise ParamsError(f"phases: windows of {window1:.2f} and {window2:.2f} ns do not fit half a clock")
    return window1, window2


def trip_points(raw, supply):
    """Inputs (FS) at which BS turns high on the rising ramp and low on the falling one, each taken midway
    between the two decisions around it (None where the ramp never got there), and that half step."""
    time_axis, half = raw["time"], supply / 2
    falls = edges(time_axis, raw["v(clk)"], half, False)[1:]
    falls = falls[falls + 60e-9 < time_axis[-1]]
    inputs = np.interp(falls, time_axis, raw["v(inp)"] - raw["v(inn)"]) / FULL_SCALE
    bits = np.interp(falls + 60e-9, time_axis, raw["v(bs)"]) > half
    top = int(np.argmax(inputs))
    trips = []
    for ramp, rising in ((slice(0, top + 1), True), (slice(top, None), False)):
        levels, decided = inputs[ramp], bits[ramp]
        flips = np.nonzero(decided[1:] != decided[:-1])[0]
        if flips.size > 1 or (flips.size == 1 and decided[flips[0] + 1] != rising):
            raise ParamsError("offset: the quantizer's decisions do not follow the ramp")
        trips.append((levels[flips[0]] + levels[flips[0] + 1]) / 2 if flips.size else None)
    return trips[0], trips[1], float(np.max(np.abs(np.diff(inputs)))) / 2


def offset(bench, supply, vcmc):
    """Comparator trip point referred to the adder's input branch, from a narrow ramp or a wider one."""
    for span in (0.025, 0.25):
        params = {"ulow": -span, "uhigh": span, "steps": 6, "vcmc_level": vcmc}
        raw = read_raw(bench.run(f"offset_{span}", "offset", params) / "offset.raw")
        rising, falling, resolution = trip_points(raw, supply)
        if rising is not None and falling is not None:
            return (rising + falling) / 2, rising - falling, resolution
    raise ParamsError("offset: the quantizer did not trip within +/-0.25 FS")


# ---- Parameters

def derive(speeds, out, header, netlist, temperature, supply):
    bench = Bench(out, header, netlist)

    # read the coefficients from the capacitors
    area, perimeter = cap_model(header)
    texts = {"int1": Path(netlist).read_text(), "int2": (deck.ROOT / "spice" / "int2.spice").read_text(),
             "quantizer": (deck.ROOT / "spice" / "quantizer.spice").read_text()}
    caps = capacitances(texts, area, perimeter)
    coefficient = coefficients(caps)

    # simulate the bias of each speed, the phases and the quantizer
    biases = {speed: bias_levels(bench, speed) for speed in speeds}
    window1, window2 = windows(bench, supply)
    trip, hysteresis, resolution = offset(bench, supply, biases[speeds[0]]["vcmc"])

    params, notes = {}, {}
    kelvin = temperature + 273.15
    for speed in speeds:
        bias, slow = biases[speed], int(speed == "slow")

        # simulate both integrators; INT2's 2 FS step takes about 58 ns at the slow corner, so it gets longer
        first = integrator(bench, 1, speed, {"slow": slow, "tsegment": 60e-9, "vbias1": bias["vbias1"],
                                             "vcmi_level": bias["vcmi"], "cr_over_cs": caps["cr"] / caps["cs1"]})
        second = integrator(bench, 2, speed, {"slow": slow, "tsegment": 150e-9, "vbias2": bias["vbias2"],
                                              "vcmi_level": bias["vcmi"], "vcmc_level": bias["vcmc"]})

        # Stretch the fast-mode windows by the longer half clock, since the phase delays do not depend on it.
        stretch = (1e9 / CLOCK_HZ[speed] - FAST_PERIOD_NS) / 2

        # add the noise of both phases; INT2's input also takes INT1's output noise as Cs2 samples it
        noise1 = first["noise"]["sampling"] + first["noise"]["integrating"]
        noise2 = second["noise"]["sampling"] + second["noise"]["integrating"] + first["noise"]["load"]

        params[speed] = {
            "fs_hz": CLOCK_HZ[speed], **coefficient,
            "gain1": first["gain"], "gain2": second["gain"],
            "tau1_ns": first["tau"] * 1e9, "tau2_ns": second["tau"] * 1e9,
            "slew1_fs_per_ns": first["slew"] * 1e-9 / FULL_SCALE,
            "slew2_fs_per_ns": second["slew"] * 1e-9 / FULL_SCALE,
            "window1_ns": window1 + stretch, "window2_ns": window2 + stretch,
            "swing1_fs": first["swing"] / FULL_SCALE, "swing2_fs": second["swing"] / FULL_SCALE,
            "offset_fs": round(trip, 6) + 0.0,
            "noise1_fs": math.sqrt(noise1) / FULL_SCALE, "noise2_fs": math.sqrt(noise2) / FULL_SCALE,
            "temp_c": temperature}

        # compare the sampling noise with kT/C, both sides, Cr's share referred to Cs1
        ktc1 = 2 * BOLTZMANN * kelvin * (1 / caps["cs1"] + caps["cr"] / caps["cs1"] ** 2)
        ktc2 = 2 * BOLTZMANN * kelvin / caps["cs2"]
        notes[speed] = {
            "c1_ac": first["ratio"], "c2_ac": second["ratio"],
            "settle1_ns": first["settle"] * 1e9, "settle2_ns": second["settle"] * 1e9,
            "kick1": first["kick"], "kick2": second["kick"],
            "ktc1_ratio": first["noise"]["sampling"] / ktc1, "ktc2_ratio": second["noise"]["sampling"] / ktc2,
            "snr_db": 10 * math.log10(0.125 / (noise1 / FULL_SCALE ** 2 / OSR)),
            "ibias1_ua": bias["ibias1"] * 1e6, "ibias2_ua": bias["ibias2"] * 1e6, "vcmi": bias["vcmi"],
            "hysteresis_fs": hysteresis, "resolution_fs": resolution, "core_noise": bias["core_noise"]}
    return params, notes, caps, bench.seconds


SOURCES = {
    "fs_hz": "mode", "c1": "cap_cmim of int1 in $SIGNOFF_NETLIST", "g": "cap_cmim of int1 in $SIGNOFF_NETLIST",
    "c2": "cap_cmim of spice/int2.spice", "a1": "cap_cmim of spice/quantizer.spice",
    "a2": "cap_cmim of spice/quantizer.spice",
    "gain1": "int1 .ac", "gain2": "int2 .ac",
    "tau1_ns": "int1 .tran, 2 FS DAC step", "tau2_ns": "int2 .tran, 2 FS step",
    "slew1_fs_per_ns": "int1 .tran, 2 FS DAC step", "slew2_fs_per_ns": "int2 .tran, 2 FS step",
    "window1_ns": "phases .tran", "window2_ns": "phases .tran", "swing1_fs": "int1 .dc", "swing2_fs": "int2 .dc",
    "offset_fs": "offset .tran, ramp", "noise1_fs": "int1 .noise, both phases",
    "noise2_fs": "int2 .noise, both phases, and int1 output", "temp_c": "corner",
}


def write_params(path, speed, values, notes, corner):
    lines = [f"# pecan-notch model parameters, {speed} mode, corner {corner}",
             "# written by scripts/model_params.py from block simulations at this corner",
             "# noise1_fs and noise2_fs are estimates from .noise (thermal sources, both phases, both sides)",
             f"# offset_fs is the adder input at which BS switches, within +/-{notes['resolution_fs']:.4f} FS",
             "# slew is the steepest slope of a 2 FS step",
             f"# checks: settling to 0.1% of that step {notes['settle1_ns']:.1f} ns (INT1) and "
             f"{notes['settle2_ns']:.1f} ns (INT2), after a first move the wrong way of "
             f"{notes['kick1']:.2f} and {notes['kick2']:.2f} of the step"]
    lines += [f"{name} {values[name]:.6g}" for name in ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


def print_table(params, notes, caps, seconds):
    speeds = list(params)
    print()
    print(f"{'parameter':<17}" + "".join(f"{speed:>12}" for speed in speeds) + "  source")
    for name in ORDER:
        print(f"{name:<17}" + "".join(f"{params[speed][name]:>12.5g}" for speed in speeds) + f"  {SOURCES[name]}")
    print()
    print(f"{'check':<17}" + "".join(f"{speed:>12}" for speed in speeds))
    for name in ("c1_ac", "c2_ac", "settle1_ns", "settle2_ns", "kick1", "kick2", "ktc1_ratio", "ktc2_ratio",
                 "snr_db", "ibias1_ua", "ibias2_ua", "vcmi"):
        print(f"{name:<17}" + "".join(f"{notes[speed][name]:>12.5g}" for speed in speeds))
    first = notes[speeds[0]]
    print(f"offset trip points {first['hysteresis_fs']:+.4f} FS apart, each within +/-{first['resolution_fs']:.4f} FS; "
          f"bias core resistor noise {first['core_noise']:.3g} V2 at the bias output")
    print("capacitors (fF): " + ", ".join(f"{role} {value * 1e15:.2f}" for role, value in caps.items()))
    print("run seconds: " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items())
          + f"; total {sum(seconds.values()):.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--speed", choices=["fast", "slow", "both"], default="both")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    speeds = ["fast", "slow"] if args.speed == "both" else [args.speed]
    try:
        if not args.out:
            raise ParamsError("no output folder: give --out or run under signoff ($SIGNOFF_DIR)")
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise ParamsError(f"not set: {', '.join(missing)}")
        params, notes, caps, seconds = derive(speeds, args.out, os.environ["SIGNOFF_HEADER"],
                                              os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]),
                                              float(os.environ["SIGNOFF_VDD"]))
        for speed in speeds:
            path = Path(args.out) / f"params_{speed}.txt"
            write_params(path, speed, params[speed], notes[speed], os.environ["SIGNOFF_CORNER"])
            print(f"wrote {path}")
    except (ParamsError, deck.DeckError, OSError, KeyError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    print_table(params, notes, caps, seconds)

    # Print each parameter as a figure for signoff's table.
    print()
    for speed in speeds:
        for name in ORDER:
            print(f"{name}_{speed} = {params[speed][name]:.6g}")
    print(f"simulation_s = {sum(seconds.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
