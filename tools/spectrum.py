#!/usr/bin/env python3
"""SNDR, SNR, HD3 and in-band noise of a bit stream or a sampled signal."""

import argparse
import math
import sys

import numpy as np


FS = 524288.0
BAND = 2048.0
TONE = 50.0
FULL_SCALE = 0.2
MIN_SAMPLES = 4096

# Half width of the Blackman window's main lobe, in bins. A coherent tone spreads
# over exactly 2 bins each side; the third is margin for a tone that is not.
LOBE = 3
HARMONICS = range(2, 6)


class SpectrumError(ValueError):
    pass


def read_bits(path, count=None):
    """One 0 or 1 a line; anything else, or a record of the wrong length, is an error."""
    try:
        with open(path) as handle:
            lines = handle.read().split()
    except OSError as error:
        raise SpectrumError(f"{path}: {error.strerror}")
    bad = [index for index, text in enumerate(lines) if text not in ("0", "1")]
    if bad:
        raise SpectrumError(f"{path}:{bad[0] + 1}: not a bit: {lines[bad[0]][:20]!r}")
    if count is not None and len(lines) != count:
        raise SpectrumError(f"{path}: {len(lines)} bits, expected {count}")
    return np.array([int(text) for text in lines], dtype=np.int8)


def blackman(length):
    """Periodic Blackman window, so that a tone on a bin leaks into no other.

    Its side lobes fall from -58 dB at 18 dB an octave, which keeps the shaped
    noise above the band out of it: on the ideal loop's stream it reads the same
    SQNR as a 4-term Blackman-Harris window to 0.1 dB.
    """
    phase = 2.0 * np.pi * np.arange(length) / length
    return 0.42 - 0.5 * np.cos(phase) + 0.08 * np.cos(2.0 * phase)


def lobe(center, top):
    return set(range(max(center - LOBE, 0), min(center + LOBE, top) + 1))


def measure(samples, fs=FS, band=BAND, tone=TONE):
    """Powers in V^2 (sine amplitude^2 / 2 for a tone) and the ratios in dB."""
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < MIN_SAMPLES:
        raise SpectrumError(f"{length} samples, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("non-finite sample")

    # one-sided power per bin, scaled so that white noise of variance s^2
    # gives s^2 over all bins and a tone gives its power summed over its lobe
    window = blackman(length)
    spectrum = np.fft.rfft(samples * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (length * np.sum(window ** 2))

    bin_width = fs / length
    top = int(math.floor(band / bin_width))
    signal_bin = int(round(tone / bin_width))
    if signal_bin <= 2 * LOBE or 3 * signal_bin + LOBE > top:
        raise SpectrumError(f"tone at bin {signal_bin}: it and its third harmonic must "
                            f"lie clear of DC and inside the band's {top} bins")

    band_bins = set(range(1, top + 1))
    dc_bins = lobe(0, top) & band_bins
    signal_bins = lobe(signal_bin, top)
    harmonic_lobes = [lobe(order * signal_bin, top) for order in HARMONICS
                      if order * signal_bin + LOBE <= top]
    noise_bins = band_bins - dc_bins - signal_bins - set().union(*harmonic_lobes)

    # the noise under a lobe that is left out is read from the noise bins beside it
    def hidden_noise(bins):
        near = range(min(bins) - 2 * LOBE - 2, max(bins) + 2 * LOBE + 3)
        beside = [index for index in near if index in noise_bins]
        return float(np.mean(power[beside])) * len(bins)

    signal = float(np.sum(power[sorted(signal_bins)]))
    noise = float(np.sum(power[sorted(noise_bins)]))
    noise += sum(hidden_noise(bins) for bins in [dc_bins, signal_bins] + harmonic_lobes)
    noise_and_distortion = (float(np.sum(power[sorted(band_bins - dc_bins - signal_bins)]))
                            + hidden_noise(dc_bins) + hidden_noise(signal_bins))
    third = float(np.sum(power[sorted(lobe(3 * signal_bin, top))]))
    if signal <= 0.0 or noise <= 0.0:
        raise SpectrumError("no signal or no noise in the band")

    return {
        "signal_bin": signal_bin,
        "signal_vrms": math.sqrt(signal),
        "sndr_db": 10.0 * math.log10(signal / noise_and_distortion),
        "sqnr_db": 10.0 * math.log10(signal / noise),
        "hd3_db": 10.0 * math.log10(max(third, 1e-300) / signal),
        "inband_noise_vrms": math.sqrt(noise),
    }


def bits_to_volts(bits, full_scale=FULL_SCALE):
    return full_scale * (2.0 * np.asarray(bits, dtype=float) - 1.0)


# sqnr_db leaves harmonics 2 to 5 out, so it is the SQNR of a loop without noise
def report(result):
    return "\n".join([
        f"sndr_db = {result['sndr_db']:.2f}",
        f"sqnr_db = {result['sqnr_db']:.2f}",
        f"hd3_db = {result['hd3_db']:.2f}",
        f"inband_noise_uvrms = {1e6 * result['inband_noise_vrms']:.3f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="bit stream, one 0 or 1 a line")
    parser.add_argument("--count", type=int, default=None, help="bits the file must hold")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE,
                        help="input that a stream of all ones stands for, V (default 0.2)")
    parser.add_argument("--tone", type=float, default=TONE, help="Hz (default 50)")
    parser.add_argument("--fs", type=float, default=FS)
    parser.add_argument("--band", type=float, default=BAND)
    arguments = parser.parse_args(argv)

    try:
        bits = read_bits(arguments.bits, arguments.count)
        result = measure(bits_to_volts(bits, arguments.full_scale), arguments.fs,
                         arguments.band, arguments.tone)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
