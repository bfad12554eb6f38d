#!/usr/bin/env python3
"""SNDR of a modulator bitstream"""

import argparse
import sys
from pathlib import Path

import numpy as np

OSR = 32
DC_BINS = 4

# A 4-term Blackman-Harris window is a sum of four cosines, so a tone on a bin lands on exactly that bin and
# three on either side. Signal and DC therefore take seven and four bins, with no leakage beyond.
# The Delta-Sigma Toolbox's calculateSNR uses a Hann window and three signal bins instead. Hann's sidelobes
# are only 31 dB down, and the shaped noise out of band lies tens of dB above the in-band floor, so its
# leakage would be counted as in-band noise. Blackman-Harris keeps every sidelobe 92 dB down.
SIGNAL_HALF_WIDTH = 3
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SndrError(Exception):
    pass


def blackman_harris(count):
    """Periodic 4-term Blackman-Harris window, so that a tone on a bin stays within its seven bins."""
    angle = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** order * weight * np.cos(order * angle) for order, weight in enumerate(BLACKMAN_HARRIS))


def read_bits(path):
    """A bitstream file, one character 0 or 1 a bit, as an array of 0 and 1."""
    try:
        text = Path(path).read_text().strip()
    except (OSError, UnicodeDecodeError) as error:
        raise SndrError(f"cannot read {path}: {error}") from None
    if not text:
        raise SndrError(f"{path} holds no bits")
    bits = np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")
    if np.any(bits > 1):
        raise SndrError(f"{path} holds characters other than 0 and 1")
    return bits.astype(int)


def levels(bits):
    """Bits 0 and 1 as -1 and +1 FS."""
    return 2.0 * np.asarray(bits, dtype=float) - 1.0


def analyse(samples, tone_bin=None, osr=OSR):
    """Signal, noise and distortion of a record in FS, up to fs/(2*osr).

    The tone is taken at tone_bin, or at the largest bin of the band when none is given. Its seven bins are
    the signal, and the bins of the band less DC's four and the signal's are the noise and distortion.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 256 or count % (2 * osr):
        raise SndrError(f"a record needs at least 256 samples and a multiple of {2 * osr}, got {count}")
    if not np.all(np.isfinite(samples)):
        raise SndrError("the record holds values that are not finite")

    # window and one-sided power spectrum
    window = blackman_harris(count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    edge = count // (2 * osr)

    # find the tone
    first = DC_BINS + SIGNAL_HALF_WIDTH
    last = edge - SIGNAL_HALF_WIDTH
    if tone_bin is None:
        tone_bin = first + int(np.argmax(power[first:last + 1]))
    if not first <= tone_bin <= last:
        raise SndrError(f"the tone at bin {tone_bin} is not inside the band's bins {first} to {last}")

    # split the band
    band = np.arange(DC_BINS, edge + 1)
    signal_bins = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(band, signal_bins)
    signal = float(np.sum(power[signal_bins]))
    noise = float(np.sum(power[noise_bins]))
    if noise <= 0 or signal <= 0:
        raise SndrError("the signal or the noise is exactly zero")

    # a full-scale sine has a mean power of 1/2
    scale = 2.0 / (count * np.sum(window ** 2))
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "signal_dbfs": 10 * np.log10(signal * scale / 0.5),
        "noise_fs2": noise * scale,
        "dc_fs": float(np.sum(samples * window) / np.sum(window)),
        "tone_bin": tone_bin,
        "noise_bins": noise_bins.size,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="bitstream, one character 0 or 1 a bit")
    parser.add_argument("--tone-bin", type=int, help="the tone's bin (default: the largest in the band)")
    parser.add_argument("--osr", type=int, default=OSR)
    arguments = parser.parse_args(argv)
    try:
        figures = analyse(levels(read_bits(arguments.file)), arguments.tone_bin, arguments.osr)
    except SndrError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"tone_bin = {figures['tone_bin']}")
    print(f"signal_dbfs = {figures['signal_dbfs']:.3f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
