import math

import numpy as np
import pytest

from tools import spectrum


LENGTH = 2 ** 18
AMPLITUDE = 0.125


def tone(frequency, amplitude, phase=0.0):
    time = np.arange(LENGTH) / spectrum.FS
    return amplitude * np.sin(2.0 * np.pi * frequency * time + phase)


def ideal_loop(amplitude, clocks=LENGTH):
    w1, w2, y = 0.0, 0.0, -1.0
    bits = np.empty(clocks, dtype=np.int8)
    for n in range(clocks):
        x = amplitude * math.sin(2.0 * math.pi * 50.0 * n / spectrum.FS)
        w1, w2 = w1 + x - 0.2 * y, w2 + 0.5 * w1 - 0.25 * y
        y = 1.0 if w2 > 0.0 else -1.0
        bits[n] = y > 0.0
    return bits


def write_lines(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))


def test_sine_in_white_noise():
    # 10 uV rms in the band is 113 uV rms over fs/2
    inband = 10e-6
    sigma = inband * math.sqrt(LENGTH / 2 / 1024)
    rng = np.random.default_rng(7)
    result = spectrum.measure(tone(50.0, AMPLITUDE, 0.3) + rng.normal(0.0, sigma, LENGTH))
    expected = 20.0 * math.log10(AMPLITUDE / math.sqrt(2.0) / inband)
    assert result["signal_bin"] == 25
    assert result["signal_vrms"] == pytest.approx(AMPLITUDE / math.sqrt(2.0), rel=1e-4)
    assert result["sqnr_db"] == pytest.approx(expected, abs=0.3)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert result["inband_noise_vrms"] == pytest.approx(inband, rel=0.04)


def test_third_harmonic_and_distortion():
    # hd2 at -54 dBc and hd3 at -60 dBc, over a floor near -150 dB
    samples = (tone(50.0, AMPLITUDE) + tone(100.0, 2e-3 * AMPLITUDE, 1.0)
               + tone(150.0, 1e-3 * AMPLITUDE, 2.0))
    samples += np.random.default_rng(3).normal(0.0, 1e-9, LENGTH)
    result = spectrum.measure(samples)
    assert result["hd3_db"] == pytest.approx(-60.0, abs=0.02)
    assert result["sndr_db"] == pytest.approx(-10.0 * math.log10(4e-6 + 1e-6), abs=0.02)
    assert result["sqnr_db"] > 120.0


def test_tone_off_its_bin_is_not_the_signal():
    # a tone at 80 Hz read as the 50 Hz signal leaves almost no signal
    result = spectrum.measure(tone(80.0, AMPLITUDE)
                              + np.random.default_rng(5).normal(0.0, 1e-6, LENGTH))
    assert result["signal_vrms"] < 1e-3 * AMPLITUDE
    assert result["sndr_db"] < -40.0


def test_ideal_loop_at_minus_4_dbfs():
    volts = spectrum.bits_to_volts(ideal_loop(AMPLITUDE))
    result = spectrum.measure(volts)
    assert 85.0 < result["sqnr_db"] < 87.0
    assert result["sndr_db"] == pytest.approx(result["sqnr_db"], abs=0.5)
    assert result["signal_vrms"] == pytest.approx(AMPLITUDE / math.sqrt(2.0), rel=1e-3)


def test_cli_reads_a_bit_stream(tmp_path, capsys):
    write_lines(tmp_path / "bits.txt", ideal_loop(AMPLITUDE, LENGTH))
    code = spectrum.main([str(tmp_path / "bits.txt"), "--count", str(LENGTH)])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert set(lines) == {"sndr_db", "sqnr_db", "hd3_db", "inband_noise_uvrms"}
    assert 85.0 < float(lines["sqnr_db"]) < 87.0
    assert 3.5 < float(lines["inband_noise_uvrms"]) < 5.5


def test_missing_file_fails(tmp_path):
    assert spectrum.main([str(tmp_path / "none.txt")]) == 1


def test_short_record_fails(tmp_path):
    write_lines(tmp_path / "bits.txt", [1, 0] * 1000)
    assert spectrum.main([str(tmp_path / "bits.txt")]) == 1
    write_lines(tmp_path / "bits.txt", [1, 0] * (LENGTH // 2 - 1))
    assert spectrum.main([str(tmp_path / "bits.txt"), "--count", str(LENGTH)]) == 1


def test_garbled_record_fails(tmp_path):
    lines = ["1", "0"] * (LENGTH // 2)
    lines[1000] = "x"
    write_lines(tmp_path / "bits.txt", lines)
    assert spectrum.main([str(tmp_path / "bits.txt")]) == 1
    lines[1000] = "0.5"
    write_lines(tmp_path / "bits.txt", lines)
    assert spectrum.main([str(tmp_path / "bits.txt")]) == 1
    (tmp_path / "empty.txt").write_text("")
    assert spectrum.main([str(tmp_path / "empty.txt")]) == 1
