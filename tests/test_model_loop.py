import math
import shutil

import numpy as np
import pytest

from tools import run_model, spectrum


CLOCKS = 4096
DB_TO_LN = math.log(10.0) / 20.0


def loop(x, clocks, gain_db=None):
    """Section 1 of the architecture in double precision, with the held decision
    low after reset; a gain in dB makes both integrators leak as the model does."""
    ai1, af1, ai2, af2, vref = 1.0, 0.2, 0.5, 0.25, 1.0
    w1, w2, y = 0.0, 0.0, -1.0
    cint1, cint2 = 0.0, 0.0
    bits = []
    for _ in range(clocks):
        if gain_db is None:
            w1, w2 = w1 + ai1 * x - af1 * vref * y, w2 + ai2 * w1 - af2 * vref * y
        else:
            inverse = math.exp(-DB_TO_LN * gain_db)
            w2, cint2 = transfer(cint2 + ai2 * w1 - af2 * vref * y, 1.0 + ai2 + af2, inverse)
            w1, cint1 = transfer(cint1 + ai1 * x - af1 * vref * y, 1.0 + ai1 + af1, inverse)
        y = 1.0 if w2 > 0.0 else -1.0
        bits.append(1 if y > 0.0 else 0)
    return np.array(bits, dtype=np.int8)


def transfer(target, load, inverse):
    # the summing node holds -w/A, and cint the rest of the charge
    w = target / (1.0 + load * inverse)
    summing = (w - target) / load
    return w, w - summing


@pytest.fixture(scope="module")
def have_icarus():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is needed"


@pytest.mark.parametrize("dc", [-0.1, 0.06, 0.15])
def test_ideal_model_is_the_loop_equations(tmp_path, have_icarus, dc):
    bits, full_scale = run_model.run(tmp_path, "", CLOCKS, dc=dc, amplitude=0.0)
    expected = loop(dc, CLOCKS)
    assert full_scale == pytest.approx(0.2, rel=1e-12)
    mismatch = np.flatnonzero(bits != expected)
    assert mismatch.size == 0, f"first difference at clock {mismatch[0]}"
    assert bits.mean() == pytest.approx(0.5 + dc / 0.4, abs=2e-3)


def test_finite_gain_leaks(tmp_path, have_icarus):
    params = tmp_path / "gain.params"
    params.write_text("".join(f"ota{ota}_gain_db_{swing} 40\n"
                              for ota in (1, 2) for swing in (0, 300, 600)))
    bits, _ = run_model.run(tmp_path, str(params), CLOCKS, dc=0.06, amplitude=0.0)
    assert np.any(bits != loop(0.06, CLOCKS))
    assert np.array_equal(bits, loop(0.06, CLOCKS, gain_db=40.0))


def test_unknown_parameter_fails(tmp_path, have_icarus):
    params = tmp_path / "bad.params"
    params.write_text("ota1_gain_db_0 66.9\nota3_gain_db_0 60\n")
    with pytest.raises(run_model.ModelError, match="unknown parameter ota3_gain_db_0"):
        run_model.run(tmp_path, str(params), 64, amplitude=0.0)


def test_unreadable_value_fails(tmp_path, have_icarus):
    params = tmp_path / "bad.params"
    params.write_text("cs1 10p\n")
    with pytest.raises(run_model.ModelError, match="can't read 10p"):
        run_model.run(tmp_path, str(params), 64, amplitude=0.0)


def test_cli_fails_on_a_missing_parameter_file(tmp_path, have_icarus):
    code = run_model.main(["--params", str(tmp_path / "none.params"), "--clocks", "64",
                           "--workdir", str(tmp_path)])
    assert code == 1


@pytest.mark.parametrize("text, inband", [
    # white at the input, given as its in-band rms
    ("ota_noise_vrms 50e-6\n", 50e-6),
    # 4kT (CS + CREF) / CS^2 over OSR at 100 times 358.15 K
    ("kt_noise 1\ntemp_k 35815\n", math.sqrt(4 * 1.380649e-23 * 35815 * 12e-12 / 128) / 10e-12),
])
def test_noise_reaches_the_band_at_its_level(tmp_path, have_icarus, text, inband):
    # 2^17 clocks hold 12 periods of 48 Hz exactly
    params = tmp_path / "noise.params"
    params.write_text(text)
    bits, full_scale = run_model.run(tmp_path, str(params), 2 ** 17, amplitude=0.125,
                                     frequency=48.0)
    result = spectrum.measure(spectrum.bits_to_volts(bits, full_scale), tone=48.0)
    quantisation = 4.4e-6
    assert result["inband_noise_vrms"] == pytest.approx(math.hypot(inband, quantisation), rel=0.08)
