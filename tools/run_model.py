#!/usr/bin/env python3
"""Run the modulator's real-number model in Icarus and write its bit stream."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import spectrum


ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "papsd2_model.sv", ROOT / "model" / "papsd2_model_tb.sv"]
CLOCKS = 2 ** 18
AMPLITUDE = 0.125


class ModelError(RuntimeError):
    pass


def quoted(text):
    if '"' in text or "\\" in text:
        raise ModelError(f"path {text!r} can't be passed to Icarus")
    return f'"{text}"'


def simulate(sources, defines, program, workdir, timeout):
    """Compile a testbench with its macros in Icarus and run it in workdir."""
    command = ["iverilog", "-g2012", "-o", str(program)]
    command += [f"-D{name}={value}" for name, value in defines.items()]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0 or not Path(program).exists():
        raise ModelError("iverilog failed:\n" + compiled.stderr.strip())

    simulated = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                               cwd=workdir, timeout=timeout)
    output = simulated.stdout + simulated.stderr
    if simulated.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"vvp failed (exit {simulated.returncode}):\n{output.strip()}")
    return simulated


def run(workdir, params="", clocks=CLOCKS, dc=0.0, amplitude=AMPLITUDE, frequency=spectrum.TONE,
        seed=1, timeout=600):
    """Compile and run the model; return the bits (0/1 array) and the full scale in V."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    bits_path = workdir / "bits.txt"
    program = workdir / "papsd2_model.vvp"
    for stale in (bits_path, program):
        if stale.exists():
            stale.unlink()
    if params:
        params = str(Path(params).resolve())
        if not Path(params).is_file():
            raise ModelError(f"no parameter file {params}")

    # the tb takes its settings as macros (see model/papsd2_model_tb.sv)
    defines = {
        "MODEL_PARAMS": quoted(params),
        "MODEL_BITS": quoted(str(bits_path)),
        "MODEL_CLOCKS": str(int(clocks)),
        "MODEL_VIN_DC": repr(float(dc)),
        "MODEL_VIN_AMP": repr(float(amplitude)),
        "MODEL_VIN_FREQ": repr(float(frequency)),
        "MODEL_SEED": str(int(seed)),
    }
    simulated = simulate(SOURCES, defines, program, workdir, timeout)
    output = simulated.stdout + simulated.stderr

    full_scale = None
    for line in simulated.stdout.splitlines():
        if line.startswith("full_scale = "):
            full_scale = float(line.split("=", 1)[1])
    if full_scale is None or not full_scale > 0.0:
        raise ModelError("the model did not report its full scale:\n" + output.strip())
    try:
        bits = spectrum.read_bits(bits_path, clocks)
    except spectrum.SpectrumError as error:
        raise ModelError(str(error))
    return bits, full_scale


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="", help="parameter file (default: the ideal loop)")
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="default 2^18")
    parser.add_argument("--dc", type=float, default=0.0, help="differential input, V")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="differential sine amplitude, V (default 0.125)")
    parser.add_argument("--frequency", type=float, default=spectrum.TONE, help="Hz (default 50)")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "model"))
    parser.add_argument("--spectrum", action="store_true",
                        help="print sndr_db, sqnr_db, hd3_db and inband_noise_uvrms")
    arguments = parser.parse_args(argv)

    started = time.process_time()
    try:
        bits, full_scale = run(arguments.workdir, arguments.params, arguments.clocks,
                               arguments.dc, arguments.amplitude, arguments.frequency,
                               arguments.seed)
        result = None
        if arguments.spectrum:
            result = spectrum.measure(spectrum.bits_to_volts(bits, full_scale),
                                      tone=arguments.frequency)
    except (ModelError, spectrum.SpectrumError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"bits = {Path(arguments.workdir).resolve() / 'bits.txt'}")
    print(f"clocks = {len(bits)}")
    print(f"density = {bits.mean():.6f}")
    if result is not None:
        print(spectrum.report(result))
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
