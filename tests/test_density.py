import pytest

from tools import density


PERIOD = 1e-6


def square_stream(path, pattern, vdd=1.2, edge=2e-9):
    """Write a wrdata file whose level in clock k is pattern[k], with finite edges."""
    rows = []
    level = pattern[0] * vdd
    rows.append((0.0, level))
    for index, bit in enumerate(pattern):
        start = index * PERIOD
        new = bit * vdd
        rows.append((start + edge, new))
        rows.append((start + PERIOD - edge, new))
    path.write_text("".join(f"{t:.12e} {v:.6f}\n" for t, v in rows))


def test_known_density(tmp_path):
    pattern = [1, 1, 0, 1, 0, 1, 1, 0] * 8
    square_stream(tmp_path / "dout.txt", pattern)
    times, values = density.read_wrdata(tmp_path / "dout.txt")
    stream = density.bits(times, values, 0.5 * PERIOD, PERIOD, len(pattern), 0.6)
    assert stream == pattern
    assert density.density(stream) == pytest.approx(40 / 64)


def test_inverted_stream_gives_complement(tmp_path):
    pattern = [1, 1, 1, 0] * 16
    square_stream(tmp_path / "dout.txt", [1 - b for b in pattern])
    times, values = density.read_wrdata(tmp_path / "dout.txt")
    stream = density.bits(times, values, 0.5 * PERIOD, PERIOD, len(pattern), 0.6)
    assert density.density(stream) == pytest.approx(0.25)


def test_sampling_phase_matters(tmp_path):
    # one clock late reads the pattern shifted by one bit
    pattern = [1, 0, 0, 0, 1, 1, 0, 1]
    square_stream(tmp_path / "dout.txt", pattern + [0])
    times, values = density.read_wrdata(tmp_path / "dout.txt")
    late = density.bits(times, values, 1.5 * PERIOD, PERIOD, len(pattern), 0.6)
    assert late == pattern[1:] + [0]


def test_cli_prints_density_and_error(tmp_path, capsys):
    pattern = [1, 0, 1, 1] * 64
    square_stream(tmp_path / "dout.txt", pattern)
    (tmp_path / "window.txt").write_text(f"{0.5 * PERIOD} {PERIOD} 256\n")
    code = density.main([str(tmp_path / "dout.txt"), "--window", str(tmp_path / "window.txt"),
                         "--vdd", "1.2", "--expected", "0.65"])
    out = capsys.readouterr().out
    assert code == 0
    assert "density = 0.750000" in out
    assert "density_err = 0.100000" in out


def test_undecided_level_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("0 0.0\n1e-6 0.6\n2e-6 0.6\n")
    times, values = density.read_wrdata(tmp_path / "dout.txt")
    with pytest.raises(density.WaveformError):
        density.bits(times, values, 1.5e-6, 1e-6, 1, 0.6)


def test_record_too_short_fails(tmp_path):
    square_stream(tmp_path / "dout.txt", [1, 0, 1])
    (tmp_path / "window.txt").write_text("5e-7 1e-6 10\n")
    code = density.main([str(tmp_path / "dout.txt"), "--window", str(tmp_path / "window.txt"),
                         "--vdd", "1.2", "--expected", "0.65"])
    assert code == 1


def test_missing_file_fails(tmp_path):
    (tmp_path / "window.txt").write_text("0 1e-6 1\n")
    code = density.main(["/nonexistent/dout.txt", "--window", str(tmp_path / "window.txt"),
                         "--vdd", "1.2", "--expected", "0.5"])
    assert code == 1


def test_garbled_window_fails(tmp_path):
    square_stream(tmp_path / "dout.txt", [1, 0, 1])
    (tmp_path / "window.txt").write_text("5e-7 1e-6\n")
    code = density.main([str(tmp_path / "dout.txt"), "--window", str(tmp_path / "window.txt"),
                         "--vdd", "1.2", "--expected", "0.65"])
    assert code == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("0 0.0\n1e-6 zz\n2e-6 1.2\n")
    with pytest.raises(density.WaveformError):
        density.read_wrdata(tmp_path / "dout.txt")


def test_backwards_time_fails(tmp_path):
    (tmp_path / "dout.txt").write_text("0 0.0\n2e-6 1.2\n1e-6 1.2\n")
    with pytest.raises(density.WaveformError):
        density.read_wrdata(tmp_path / "dout.txt")
