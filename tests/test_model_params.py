"""Model parameter extraction"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_params as mp  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
AREA, PERIMETER = 1.5e-15, 40e-18


def texts(name):
    text = (CASES / name).read_text()
    return {"int1": text, "int2": text, "quantizer": text}


# ---- Capacitors

def test_coefficients_of_a_known_netlist():
    print("reading the coefficients of tests/cases/model_caps.spice")
    caps = mp.capacitances(texts("model_caps.spice"), AREA, PERIMETER)
    coefficient = mp.coefficients(caps)
    assert coefficient["c1"] == pytest.approx(0.4, rel=1e-9)
    assert coefficient["g"] == pytest.approx(0.04, rel=1e-9)
    assert coefficient["c2"] == pytest.approx(0.5, rel=1e-9)
    assert coefficient["a1"] == pytest.approx(4.01185, rel=1e-5)
    assert coefficient["a2"] == pytest.approx(16.0474, rel=1e-5)
    assert caps["ci1"] == pytest.approx(25 * (AREA * 4.03 ** 2 + PERIMETER * 4 * 4.03), rel=1e-9)


def test_adder_ratio_needs_the_perimeter_term():
    print("checking that the unequal adder units are weighed by area and perimeter")
    area_only = mp.coefficients(mp.capacitances(texts("model_caps.spice"), AREA, 0.0))
    assert area_only["a1"] == pytest.approx(2 * 4.03 ** 2 / 2.83 ** 2, rel=1e-9)
    assert area_only["a1"] > 4.05


def test_unequal_sides_fail():
    print("checking that one missing Ci1 unit on one side is refused")
    with pytest.raises(mp.ParamsError, match="sides differ"):
        mp.capacitances(texts("model_caps_unequal.spice"), AREA, PERIMETER)


def test_missing_or_garbled_capacitors_fail():
    print("checking a missing role, a garbled size and a missing subcircuit")
    good = (CASES / "model_caps.spice").read_text()
    for broken, message in ((good.replace("rtopn rbotn", "rtopn other"), "no cap_cmim"),
                            (good.replace("m=25", "m=2x5"), "cannot read"),
                            (good.replace(".subckt int2", ".subckt int9"), "no subcircuit int2")):
        with pytest.raises(mp.ParamsError, match=message):
            mp.capacitances({"int1": broken, "int2": broken, "quantizer": broken}, AREA, PERIMETER)


def test_spice_numbers():
    assert mp.spice_number("4.03u") == pytest.approx(4.03e-6)
    assert mp.spice_number("5.86517e-14") == pytest.approx(5.86517e-14)
    assert mp.spice_number("2meg") == pytest.approx(2e6)
    assert mp.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(mp.ParamsError):
        mp.spice_number("u4")


def test_cap_model_of_a_corner(tmp_path):
    print("reading the area and perimeter terms of the wcs corner")
    header = tmp_path / "header.spice"
    header.write_text(f"* slow\n.lib {CASES / 'model_corner_cap.lib'} cap_wcs\n.temp -40\n")
    area, perimeter = mp.cap_model(header)
    assert area == pytest.approx(1.65e-15)
    assert perimeter == pytest.approx(40e-18)
    header.write_text(f".lib {CASES / 'model_corner_cap.lib'} cap_bcs\n")
    with pytest.raises(mp.ParamsError, match="no section cap_bcs"):
        mp.cap_model(header)
    header.write_text(".temp 27\n")
    with pytest.raises(mp.ParamsError, match="capacitor corner"):
        mp.cap_model(header)


# ---- Raw files

def write_raw(path, names, rows, binary):
    head = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        path.write_bytes(("\n".join(head + ["Binary:"]) + "\n").encode() + np.asarray(rows, "<f8").tobytes())
    else:
        lines = head + ["Values:"]
        for index, row in enumerate(rows):
            lines.append(f" {index}\t{row[0]:.15e}")
            lines += [f"\t{value:.15e}" for value in row[1:]]
            lines.append("")
        path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw(tmp_path, binary):
    print(f"reading a {'binary' if binary else 'ASCII'} raw file")
    rows = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 2.0, -3.0]]
    write_raw(tmp_path / "t.raw", ["time", "v(a)", "v(b)"], rows, binary)
    raw = mp.read_raw(tmp_path / "t.raw")
    assert np.allclose(raw["time"], [0, 1e-9, 2e-9])
    assert np.allclose(raw["V(B)"], [-2.0, -2.5, -3.0])
    with pytest.raises(mp.ParamsError, match="no vector"):
        raw["v(c)"]


def test_truncated_or_missing_raw_fails(tmp_path):
    write_raw(tmp_path / "t.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 2.0]], True)
    blob = (tmp_path / "t.raw").read_bytes()
    (tmp_path / "t.raw").write_bytes(blob[:-8])
    with pytest.raises(mp.ParamsError, match="holds"):
        mp.read_raw(tmp_path / "t.raw")
    with pytest.raises(mp.ParamsError, match="was not written"):
        mp.read_raw(tmp_path / "none.raw")


# ---- Noise

def noise_spectrum(thermal_corner=1e7, resistor_corner=1e8):
    frequency = np.logspace(3, 11, 81)
    channel = np.sqrt(1e-16 / (1 + (frequency / thermal_corner) ** 2))
    flicker = np.sqrt(1e-10 / frequency)
    resistor = np.sqrt(1e-18 / (1 + (frequency / resistor_corner) ** 2))
    device = np.sqrt(channel ** 2 + flicker ** 2)
    total = np.sqrt(device ** 2 + resistor ** 2)
    names = ["frequency", "onoise_n.x1.nsg13_lv_nmos", "onoise_n.x1.nsg13_lv_nmos_flicker",
             "onoise_n.x1.nsg13_lv_nmos_idid", "onoise_r.x2.r1_thermal", "onoise_spectrum"]
    return mp.Raw(names, np.column_stack([frequency, device, flicker, channel, resistor, total]))


def lorentzian(level, corner):
    return level * corner * (math.atan(1e11 / corner) - math.atan(1e3 / corner))


def test_thermal_variance_leaves_out_flicker():
    print("integrating a channel and a resistor spectrum beside flicker noise")
    expected = lorentzian(1e-16, 1e7) + lorentzian(1e-18, 1e8)
    assert mp.thermal_variance(noise_spectrum(), "test") == pytest.approx(expected, rel=0.01)


def test_thermal_variance_leaves_out_named_instances():
    expected = lorentzian(1e-16, 1e7)
    assert mp.thermal_variance(noise_spectrum(), "test", ("x2",)) == pytest.approx(expected, rel=0.01)


def test_noise_that_does_not_roll_off_fails():
    with pytest.raises(mp.ParamsError, match="rolled off"):
        mp.thermal_variance(noise_spectrum(thermal_corner=1e12), "test")


def test_noise_sources_that_do_not_add_up_fail():
    raw = noise_spectrum()
    raw.data[:, -1] *= 1.5
    with pytest.raises(mp.ParamsError, match="add up"):
        mp.thermal_variance(raw, "test")


# ---- Steps and swing

def step_wave(start, initial, final, slew, tau, kick, time):
    """A step that first moves kick times the step the wrong way in 1 ns, slews, then settles with tau."""
    step = final - initial
    direction = math.copysign(1, step)
    low = initial - kick * step
    linear = slew * tau
    ramp_end = start + 1e-9 + (abs(final - low) - linear) / slew
    wave = np.full_like(time, initial)
    kicking = (time > start) & (time <= start + 1e-9)
    wave[kicking] = initial - kick * step * (time[kicking] - start) / 1e-9
    slewing = (time > start + 1e-9) & (time <= ramp_end)
    wave[slewing] = low + direction * slew * (time[slewing] - start - 1e-9)
    tail = time > ramp_end
    wave[tail] = final - direction * linear * np.exp(-(time[tail] - ramp_end) / tau)
    return wave


def two_steps(first, second):
    time = np.arange(0, 122e-9, 0.02e-9)
    wave = step_wave(2e-9, 0.0, 0.3, *first, time)
    later = time > 62e-9
    wave[later] = step_wave(62e-9, 0.3, 0.0, *second, time)[later]
    return time, wave


@pytest.mark.parametrize("order", [1, -1])
def test_settling_takes_the_worse_step(order):
    print("two steps with unequal tau, slew and kick, in both orders")
    steps = [(40e6, 3e-9, 0.5), (60e6, 2e-9, 0.2)][::order]
    time, wave = two_steps(*steps)
    found = mp.settling(time, wave, (2e-9, 62e-9), 60e-9, 0.5e-9)
    assert found["tau"] == pytest.approx(3e-9, rel=0.03)
    assert found["slew"] == pytest.approx(40e6, rel=0.02)
    assert found["kick"] == pytest.approx(0.5, rel=0.02)


def test_step_that_does_not_settle_fails():
    time, wave = two_steps((40e6, 9e-9, 0.5), (60e6, 2e-9, 0.2))
    with pytest.raises(mp.ParamsError, match="did not settle"):
        mp.settling(time, wave, (2e-9, 62e-9), 60e-9, 0.5e-9)


def clipping_sweep(level, sign):
    output = sign * np.arange(0, 0.8, 0.01)
    drive = output / 1000 + sign * np.maximum(np.abs(output) - level, 0)
    return drive, output


@pytest.mark.parametrize("order", [1, -1])
def test_swing_takes_the_lower_knee(order):
    print("sweeps that clip at 0.45 V and 0.38 V, in both orders")
    sweeps = [clipping_sweep(0.45, 1), clipping_sweep(0.38, -1)][::order]
    assert mp.swing(sweeps, 1000, "test") == pytest.approx(0.38, abs=0.011)


def test_swing_that_never_clips_fails():
    with pytest.raises(mp.ParamsError, match="never stopped"):
        mp.swing([clipping_sweep(2.0, 1)], 1000, "test")


# ---- Phases and comparator

def pulses(time, rises, falls, supply):
    wave = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        wave[(time >= rise) & (time < fall)] = supply
    return wave


def test_phase_windows():
    print("windows from phases with known edges")
    supply, time = 1.2, np.arange(0, 400e-9, 0.05e-9)
    clock_rises = 20e-9 + 125e-9 * np.arange(4)
    names = ["time", "v(clk)", "v(p1)", "v(p1d)", "v(p2)", "v(seln)", "v(clkc)"]
    columns = [time,
               pulses(time, clock_rises, clock_rises + 62.5e-9, supply),
               pulses(time, clock_rises + 1.5e-9, clock_rises + 62.8e-9, supply),
               pulses(time, clock_rises + 1.8e-9, clock_rises + 63.0e-9, supply),
               pulses(time, clock_rises - 61.1e-9, clock_rises + 0.3e-9, supply),
               pulses(time, clock_rises - 60.3e-9, clock_rises + 0.9e-9, supply),
               pulses(time, clock_rises - 63.0e-9, clock_rises + 0.4e-9, supply)]
    window1, window2 = mp.phase_windows(mp.Raw(names, np.column_stack(columns)), supply)
    assert window1 == pytest.approx(60.6, abs=0.06)
    assert window2 == pytest.approx(60.2, abs=0.06)


def quantizer_ramp(trip_up, trip_down, flips=1):
    supply, time = 1.2, np.arange(0, 1900e-9, 0.1e-9)
    falls = 82.5e-9 + 125e-9 * np.arange(15)
    levels = np.concatenate([[-0.025, -0.025], np.linspace(-0.025, 0.025, 6), np.linspace(0.025, -0.025, 6),
                             [-0.025]])
    level = np.interp(time, falls, levels)
    bits = np.zeros_like(time)
    for index, fall in enumerate(falls):
        rising = index <= 7
        high = levels[index] > (trip_up if rising else trip_down)
        if flips > 1 and index == 3:
            high = not high
        bits[(time > fall + 1e-9) & (time <= fall + 125e-9)] = supply * high
    clock = pulses(time, falls - 62.5e-9, falls, supply)
    names = ["time", "v(clk)", "v(bs)", "v(inp)", "v(inn)"]
    return mp.Raw(names, np.column_stack([time, clock, bits, 0.6 + level * 0.3, 0.6 - level * 0.3])), supply


def test_trip_points_on_both_ramps():
    print("a quantizer tripping at +0.004 FS going up and -0.006 FS coming down")
    raw, supply = quantizer_ramp(0.004, -0.006)
    rising, falling, resolution = mp.trip_points(raw, supply)
    assert resolution == pytest.approx(0.005, rel=1e-3)
    assert abs(rising - 0.004) <= resolution + 1e-9
    assert abs(falling + 0.006) <= resolution + 1e-9
    assert rising > falling


def test_trip_point_outside_the_ramp_is_none():
    raw, supply = quantizer_ramp(0.04, 0.04)
    rising, falling, _ = mp.trip_points(raw, supply)
    assert rising is None and falling is None


def test_decisions_that_do_not_follow_the_ramp_fail():
    raw, supply = quantizer_ramp(0.004, -0.006, flips=2)
    with pytest.raises(mp.ParamsError, match="do not follow"):
        mp.trip_points(raw, supply)


# ---- Parameter file and command line

def test_parameter_file_lists_every_name_once(tmp_path):
    values = {name: index + 0.5 for index, name in enumerate(mp.ORDER)}
    notes = {"settle1_ns": 44.1, "settle2_ns": 58.9, "kick1": 0.53, "kick2": 0.66, "resolution_fs": 0.005}
    mp.write_params(tmp_path / "params_fast.txt", "fast", values, notes, "slow")
    pairs = [line.split() for line in (tmp_path / "params_fast.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert [pair[0] for pair in pairs] == mp.ORDER
    assert all(len(pair) == 2 and float(pair[1]) == values[pair[0]] for pair in pairs)


def test_missing_environment_fails(tmp_path, monkeypatch):
    print("running the command without the signoff environment")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr(sys, "argv", ["model_params.py", "--out", str(tmp_path)])
    assert mp.main() == 1
    assert not list(tmp_path.iterdir())
