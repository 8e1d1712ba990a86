#!/usr/bin/env python3
"""Ones-density of the modulator's bit stream, read from an ngspice wrdata file."""

import argparse
import math
import os
import sys


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Return (times, values) from a two-column wrdata file (header lines allowed)."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                time, value = float(fields[0]), float(fields[1])
            except (ValueError, IndexError):
                if number == 1 and not _is_number(fields[0]):
                    continue
                raise WaveformError(f"{path}:{number}: unreadable line {line.strip()!r}")
            if not (math.isfinite(time) and math.isfinite(value)):
                raise WaveformError(f"{path}:{number}: non-finite sample")
            if times and time < times[-1]:
                raise WaveformError(f"{path}:{number}: time runs backwards")
            times.append(time)
            values.append(value)
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    return times, values


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def read_window(path):
    with open(path) as handle:
        fields = handle.read().split()
    try:
        first, period, count = float(fields[0]), float(fields[1]), int(float(fields[2]))
    except (ValueError, IndexError):
        raise WaveformError(f"{path}: expected first time, period and count, got {fields!r}")
    if len(fields) != 3 or period <= 0 or count <= 0 or first < 0:
        raise WaveformError(f"{path}: bad window {fields!r}")
    return first, period, count


def value_at(times, values, time):
    """Linear interpolation; a time outside the record is an error."""
    if time < times[0] or time > times[-1]:
        raise WaveformError(f"sample time {time:.6g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[high]
    share = (time - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def bits(times, values, first, period, count, threshold):
    """Decide one bit a clock, at first + k * period; a level within 10% of the
    supply of the threshold is an undecided bit, which is an error."""
    margin = 0.2 * threshold
    decided = []
    for index in range(count):
        level = value_at(times, values, first + index * period)
        if abs(level - threshold) < margin:
            raise WaveformError(f"bit {index}: level {level:.3f} V is undecided")
        decided.append(1 if level > threshold else 0)
    return decided


def density(stream):
    if not stream:
        raise WaveformError("no bits")
    return sum(stream) / len(stream)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata")
    parser.add_argument("--window", required=True,
                        help="file holding the first sample time (s), the clock period (s) and the bit count")
    parser.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    parser.add_argument("--expected", type=float, required=True)
    arguments = parser.parse_args(argv)

    vdd = arguments.vdd
    if vdd is None:
        vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        first, period, count = read_window(arguments.window)
        times, values = read_wrdata(arguments.wrdata)
        stream = bits(times, values, first, period, count, vdd / 2)
    except (OSError, WaveformError) as error:
        print(f"density: {error}", file=sys.stderr)
        return 1
    ones = density(stream)
    print(f"ones = {sum(stream)}")
    print(f"density = {ones:.6f}")
    print(f"density_err = {abs(ones - arguments.expected):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
