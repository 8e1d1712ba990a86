#!/usr/bin/env python3
"""Bench model: block simulations at the corner, then the real-number model's SNDR."""

import os
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import blocks, run_model, spectrum


AMPLITUDE = 0.125


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    try:
        corner = blocks.Corner.from_environment()
        params = blocks.model_parameters(corner)
        path = corner.dir / "model.params"
        blocks.write_parameters(path, params, f"block runs at {corner.name}")
        model_started = cpu_seconds()
        bits, full_scale = run_model.run(corner.dir / "model", str(path), clocks=run_model.CLOCKS,
                                         amplitude=AMPLITUDE, frequency=spectrum.TONE)
        result = spectrum.measure(spectrum.bits_to_volts(bits, full_scale), tone=spectrum.TONE)
        model_cpu = cpu_seconds() - model_started
    except (blocks.BlockError, run_model.ModelError, spectrum.SpectrumError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(spectrum.report(result))
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    blocks.report_cpu(corner)
    print(f"cpu model and spectrum: {model_cpu:.1f} s")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
