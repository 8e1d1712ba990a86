#!/usr/bin/env python3
"""The datasheet's curves from a sign-off run's files: OTA1's loop, int1's step, the model's spectrum."""
import argparse
import sys

import numpy as np

import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

sys.path.insert(0, __file__.rsplit('/tools/', 1)[0])
from tools import spectrum


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit('plot_curves: %s: %s' % (path, error))
    if data.shape[0] < 10 or data.shape[1] < columns:
        raise SystemExit('plot_curves: %s: %d rows of %d columns' % (path, data.shape[0], data.shape[1]))
    return data


def loop(transfer, unity, output, title):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    for path, label in ((transfer, 'P2 transfer'), (unity, 'P1 unity gain')):
        data = table(path, 4)
        # wrdata gives frequency and value for each vector
        magnitude.semilogx(data[:, 0], 20 * np.log10(data[:, 1]), label=label)
        phase.semilogx(data[:, 2], data[:, 3], label=label)
    magnitude.axhline(0, color='grey', linewidth=0.5)
    magnitude.set_ylabel('loop gain (dB)')
    magnitude.legend()
    magnitude.grid(True, which='both', linewidth=0.3)
    phase.set_ylabel('phase (deg)')
    phase.set_xlabel('frequency (Hz)')
    phase.grid(True, which='both', linewidth=0.3)
    magnitude.set_title(title)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def settle(waveform, marks, output, title):
    data = table(waveform, 2)
    try:
        start, final, settled = (float(word) for word in open(marks).read().split())
    except (OSError, ValueError) as error:
        raise SystemExit('plot_curves: %s: %s' % (marks, error))
    if start <= 0 or settled <= start:
        raise SystemExit('plot_curves: %s: no settled step' % marks)
    time = (data[:, 0] - start) * 1e9
    keep = (time >= -50) & (time <= 1500)
    figure, (wave, error) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0))
    wave.plot(time[keep], data[keep, 1])
    wave.set_ylabel('w1 (V, differential)')
    wave.grid(True, linewidth=0.3)
    relative = np.abs(data[keep, 1] - final) / abs(final)
    error.semilogy(time[keep], np.maximum(relative, 1e-6))
    error.axhline(1e-3, color='red', linewidth=0.8, label='0.1% band')
    error.axvline((settled - start) * 1e9, color='grey', linewidth=0.8,
                  label='settled, %.1f ns' % ((settled - start) * 1e9))
    error.set_ylabel('|error| / final')
    error.set_xlabel('time from P2 rising (ns)')
    error.legend()
    error.grid(True, which='both', linewidth=0.3)
    wave.set_title(title)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def psd(bits, output, title):
    try:
        stream = spectrum.read_bits(bits)
    except spectrum.SpectrumError as error:
        raise SystemExit('plot_curves: %s' % error)
    samples = (2.0 * stream - 1.0) * spectrum.FULL_SCALE
    window = spectrum.blackman(len(samples))
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    power *= 2.0 / (np.sum(window) ** 2) / 0.5 / spectrum.FULL_SCALE ** 2
    frequency = np.fft.rfftfreq(len(samples), 1.0 / spectrum.FS)
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axis.axvline(spectrum.BAND, color='grey', linewidth=0.8, label='band edge')
    axis.set_xlabel('frequency (Hz)')
    axis.set_ylabel('dBFS (Blackman window)')
    axis.set_ylim(-180, 10)
    axis.legend()
    axis.grid(True, which='both', linewidth=0.3)
    axis.set_title(title)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('kind', choices=('loop', 'settle', 'spectrum'))
    parser.add_argument('inputs', nargs='+')
    parser.add_argument('--output', required=True)
    parser.add_argument('--title', default='')
    options = parser.parse_args()
    expected = dict(loop=2, settle=2, spectrum=1)[options.kind]
    if len(options.inputs) != expected:
        parser.error('%s takes %d input files' % (options.kind, expected))
    if options.kind == 'loop':
        loop(*options.inputs, options.output, options.title)
    elif options.kind == 'settle':
        settle(*options.inputs, options.output, options.title)
    else:
        psd(*options.inputs, options.output, options.title)
    return 0


if __name__ == '__main__':
    sys.exit(main())
