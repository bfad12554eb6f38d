"""Ideal loop against its noise transfer function"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model  # noqa: E402
import sndr  # noqa: E402

CLOCKS = 2 ** 16
C1, G, C2, A1, A2 = 0.25, 0.0125, 0.25, 4.0, 16.0


def loop_input(bits, samples):
    """Quantizer input of the ideal loop, rebuilt from its input and its decisions."""
    x1 = x2 = 0.0
    y = np.empty(samples.size)
    for index, (sample, bit) in enumerate(zip(samples, bits)):
        y[index] = sample + A1 * x1 + A2 * x2
        x1 += C1 * (sample - (2 * bit - 1)) - G * x2
        x2 += C2 * x1
    return y


def ntf(frequencies, gain):
    """NTF of the loop with the quantizer's gain, 1 / (1 + gain * L(z))."""
    z = np.exp(2j * np.pi * frequencies)
    poles = (z - 1) ** 2 + G * C2 * z
    return poles / (poles + gain * C1 * (A1 * (z - 1) + A2 * C2 * z))


def test_ideal_loop_against_ntf():
    print("ideal loop: in-band noise from the spectrum against |NTF|^2 with the quantizer's gain")
    tone_bin = model.default_tone_bin(CLOCKS)
    amplitude = 10 ** (model.AMPLITUDE_DBFS / 20)
    bits, _ = model.Model().run(CLOCKS, amplitude_dbfs=model.AMPLITUDE_DBFS, tone_bin=tone_bin)
    samples = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(CLOCKS) / CLOCKS)

    # the rebuilt quantizer input must give every decision
    y = loop_input(bits, samples)
    assert np.array_equal(y > 0, bits == 1)

    # gain and error power of the single-bit quantizer
    gain = np.mean(np.abs(y)) / np.mean(y ** 2)
    error_power = 1 - np.mean(np.abs(y)) ** 2 / np.mean(y ** 2)
    print(f"quantizer gain {gain:.3f}, error power {error_power:.3f} FS^2")

    # the same noise bins as the SNDR measurement, each holding 2 sigma^2 / N of white noise
    figures = sndr.analyse(sndr.levels(bits), tone_bin)
    band = np.arange(sndr.DC_BINS, CLOCKS // (2 * sndr.OSR) + 1)
    signal_bins = np.arange(tone_bin - sndr.SIGNAL_HALF_WIDTH, tone_bin + sndr.SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(band, signal_bins)
    predicted = np.sum(2 * error_power * np.abs(ntf(noise_bins / CLOCKS, gain)) ** 2 / CLOCKS)
    difference_db = 10 * np.log10(figures["noise_fs2"] / predicted)
    print(f"measured {figures['noise_fs2']:.3e}, predicted {predicted:.3e} FS^2: {difference_db:+.2f} dB")
    assert abs(difference_db) < 1.5


def test_unity_gain_ntf_has_its_zeros_at_the_notch():
    print("NTF with unit quantizer gain: zeros at fBW/sqrt(3), as 1 - delta z^-1 + z^-2")
    notch = 1 / (2 * sndr.OSR) / np.sqrt(3)
    assert abs(ntf(np.array([notch]), 1.0)[0]) < 2e-3
    assert abs(ntf(np.array([notch * 2]), 1.0)[0]) > 20 * abs(ntf(np.array([notch]), 1.0)[0])
