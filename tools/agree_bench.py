#!/usr/bin/env python3
"""Bench agree: the whole modulator on transistors against the model at 60 mV DC."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import blocks, run_model


ROOT = Path(__file__).resolve().parent.parent
TRACE_SOURCES = [ROOT / "model" / "papsd2_model.sv", ROOT / "model" / "papsd2_trace_tb.sv"]
TCLK = 1907.3486e-9
RESET = 4
CLOCKS = 256
W2_CLOCKS = 32
VIN = 0.06
COLUMNS = ["time", "v(dout)", "w2", "v(xdut.p1)", "v(xdut.lat)"]


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames: one header line
    naming the columns, then one row a time point."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != names:
                raise blocks.BlockError(f"{path}: columns {header}, expected {names}")
            columns = [[] for _ in names]
            for number, line in enumerate(handle, 2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(names):
                    raise blocks.BlockError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise blocks.BlockError(f"{path}:{number}: unreadable line {line.strip()!r}")
                if not all(math.isfinite(value) for value in values):
                    raise blocks.BlockError(f"{path}:{number}: non-finite sample")
                if columns[0] and values[0] < columns[0][-1]:
                    raise blocks.BlockError(f"{path}:{number}: time runs backwards")
                for column, value in zip(columns, values):
                    column.append(value)
    except OSError as error:
        raise blocks.BlockError(f"{path}: {error.strerror}")
    if len(columns[0]) < 2:
        raise blocks.BlockError(f"{path}: fewer than two samples")
    return dict(zip(names, columns))


def index_at(times, time):
    low, high = 0, len(times) - 1
    if time < times[0] or time > times[-1]:
        raise blocks.BlockError(f"time {time:.6g} s lies outside the record")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    return low


def value_at(times, values, time):
    low = index_at(times, time)
    high = min(low + 1, len(times) - 1)
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    return values[low] + (time - times[low]) / span * (values[high] - values[low])


def crossing(times, values, level, rising, start, stop):
    """The first time in [start, stop) at which values cross level in the given direction."""
    index = index_at(times, start)
    while index + 1 < len(times) and times[index] < stop:
        before, after = values[index], values[index + 1]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            time = times[index] + (level - before) / (after - before) * (times[index + 1] - times[index])
            if start <= time < stop:
                return time
        index += 1
    edge = "rising" if rising else "falling"
    raise blocks.BlockError(f"no {edge} crossing of {level:.3g} V between {start:.6g} and {stop:.6g} s")


def transistor_trace(data, vdd, clocks, w2_clocks=W2_CLOCKS, tclk=TCLK, reset=RESET):
    """w2 as P1 falls in each of the first w2_clocks clocks after RST, and the
    decision of each of the clocks, read in the middle of its P2.

    The model's w2 is int2's output after its transfer in P1 and before the
    strobe that reads it, so LAT must not rise while P1 is high, and must rise
    once between P1 falling and the next P1."""
    times = data["time"]
    p1 = data["v(xdut.p1)"]
    lat = data["v(xdut.lat)"]
    half = vdd / 2
    w2 = []
    for clock in range(w2_clocks):
        start = (reset + clock) * tclk
        p1_rise = crossing(times, p1, half, True, start, start + tclk)
        p1_fall = crossing(times, p1, half, False, p1_rise, start + tclk)
        next_rise = crossing(times, p1, half, True, p1_fall, start + 2 * tclk)
        try:
            early = crossing(times, lat, half, True, p1_rise, p1_fall)
        except blocks.BlockError:
            early = None
        if early is not None:
            raise blocks.BlockError(f"clock {clock + 1}: LAT rises at {early:.6g} s, while P1 is high")
        crossing(times, lat, half, True, p1_fall, next_rise)
        w2.append(value_at(times, data["w2"], p1_fall))
    bits = []
    for clock in range(clocks):
        level = value_at(times, data["v(dout)"], (reset + clock + 0.75) * tclk)
        if abs(level - half) < 0.2 * half:
            raise blocks.BlockError(f"clock {clock + 1}: DOUT at {level:.3f} V is undecided")
        bits.append(1 if level > half else 0)
    return bits, w2


def read_trace(path, clocks):
    """The model's trace: one line a clock, the decision, w2 and w1."""
    bits, w2 = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise blocks.BlockError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("0", "1"):
            raise blocks.BlockError(f"{path}:{number}: unreadable line {line.strip()!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise blocks.BlockError(f"{path}:{number}: unreadable line {line.strip()!r}")
        if not math.isfinite(value):
            raise blocks.BlockError(f"{path}:{number}: non-finite w2")
        bits.append(int(fields[0]))
        w2.append(value)
    if len(bits) != clocks:
        raise blocks.BlockError(f"{path}: {len(bits)} clocks, expected {clocks}")
    return bits, w2


def model_trace(workdir, params, clocks, dc=VIN, timeout=600):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    trace = workdir / "trace.txt"
    program = workdir / "papsd2_trace.vvp"
    for stale in (trace, program):
        if stale.exists():
            stale.unlink()
    defines = {
        "MODEL_PARAMS": run_model.quoted(str(Path(params).resolve())),
        "MODEL_TRACE": run_model.quoted(str(trace.resolve())),
        "MODEL_CLOCKS": str(int(clocks)),
        "MODEL_VIN_DC": repr(float(dc)),
    }
    try:
        run_model.simulate(TRACE_SOURCES, defines, program, workdir, timeout)
    except run_model.ModelError as error:
        raise blocks.BlockError(str(error))
    return read_trace(trace, clocks)


def compare(bits_tr, w2_tr, bits_model, w2_model):
    if len(bits_tr) != len(bits_model) or not bits_tr:
        raise blocks.BlockError(f"{len(bits_tr)} transistor bits against {len(bits_model)} of the model")
    if len(w2_tr) > len(w2_model) or not w2_tr:
        raise blocks.BlockError(f"{len(w2_tr)} transistor w2 samples against {len(w2_model)} of the model")
    density_tr = sum(bits_tr) / len(bits_tr)
    density_model = sum(bits_model) / len(bits_model)
    w2_err = max(abs(model - tr) for tr, model in zip(w2_tr, w2_model))
    return {"density_tr": density_tr, "density_model": density_model,
            "density_diff": abs(density_model - density_tr), "w2_err": w2_err}


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=CLOCKS,
                        help="counted clocks after RST (default 256; fewer only while developing)")
    arguments = parser.parse_args(argv)
    if arguments.clocks < W2_CLOCKS:
        parser.error(f"--clocks must be at least {W2_CLOCKS}")

    try:
        corner = blocks.Corner.from_environment()
        params = blocks.model_parameters(corner)
        path = corner.dir / "model.params"
        blocks.write_parameters(path, params, f"block runs at {corner.name}")
        bits_model, w2_model = model_trace(corner.dir / "model", path, arguments.clocks)

        deck = blocks.project_deck("agree.sp", {"ncount": str(arguments.clocks)})
        record = corner.dir / "agree.txt"
        if record.exists():
            record.unlink()
        corner.simulate("agree", "whole modulator at 60 mV DC", deck, timeout=5100)
        data = read_columns(record, COLUMNS)
        bits_tr, w2_tr = transistor_trace(data, corner.vdd, arguments.clocks)
        figures = compare(bits_tr, w2_tr, bits_model, w2_model)
    except (blocks.BlockError, run_model.ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    print("clock  w2 transistors  w2 model  (V, differential, end of P1)")
    for clock, (tr, model) in enumerate(zip(w2_tr, w2_model), 1):
        print(f"{clock:5d}  {tr:+.6f}  {model:+.6f}")
    print("bits transistors " + "".join(str(bit) for bit in bits_tr))
    print("bits model       " + "".join(str(bit) for bit in bits_model))
    for name in ("density_tr", "density_model", "density_diff", "w2_err"):
        print(f"{name} = {figures[name]:.6g}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    blocks.report_cpu(corner)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
