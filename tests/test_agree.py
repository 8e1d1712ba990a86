import shutil

import pytest

from tools import agree_bench, blocks


TCLK = agree_bench.TCLK
VDD = 1.2


def write_record(path, clocks, w2_levels, bits, lat_in_p1=False, strobe=True, header=None):
    """A wrdata record of RST and clocks: P1 high in the first half of each clock
    less 24 ns, LAT high from 20 ns after P1 falls (or from inside P1) until the
    clock ends, DOUT taking each clock's decision 25 ns after P1 falls, and w2
    ramping to its level in each P1 and held after it."""
    header = header or agree_bench.COLUMNS
    rows = []
    dout = 0.0
    w2 = 0.0
    for clock in range(agree_bench.RESET + clocks):
        start = clock * TCLK
        counted = clock - agree_bench.RESET
        p1_fall = start + TCLK / 2 - 12e-9
        level = w2_levels[counted] if 0 <= counted < len(w2_levels) else w2
        bit = bits[counted] if 0 <= counted < len(bits) else dout / VDD
        early = VDD if lat_in_p1 else 0.0
        for time, p1, lat, out, value in [
                (start, 0.0, 0.0, dout, w2),
                (start + 12e-9, VDD, 0.0, dout, w2),
                (start + 200e-9, VDD, early, dout, level),
                (p1_fall, VDD, early, dout, level),
                (p1_fall + 2e-9, 0.0, early, dout, level),
                (p1_fall + 20e-9, 0.0, VDD, dout, level),
                (p1_fall + 25e-9, 0.0, VDD, bit * VDD, level),
                (start + TCLK - 1e-9, 0.0, VDD, bit * VDD, level)]:
            rows.append((time, out, value, p1, lat))
        dout = bit * VDD
        w2 = level
    if not strobe:
        rows = [(time, out, value, p1, 0.0) for time, out, value, p1, lat in rows]
    lines = [" ".join(header)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_record(tmp_path):
    w2 = [0.25, 0.4, -0.1, 0.05] * 8
    bits = [1, 1, 0, 1] * 10
    write_record(tmp_path / "agree.txt", 40, w2, bits)
    data = agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)
    bits_read, w2_read = agree_bench.transistor_trace(data, VDD, 40)
    assert bits_read == bits
    assert w2_read == pytest.approx(w2)


def test_latch_inside_p1_fails(tmp_path):
    # a strobe during int2's transfer reads a w2 that the model does not have
    write_record(tmp_path / "agree.txt", 40, [0.1] * 32, [1] * 40, lat_in_p1=True)
    data = agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)
    with pytest.raises(blocks.BlockError, match="while P1 is high"):
        agree_bench.transistor_trace(data, VDD, 40)


def test_missing_strobe_fails(tmp_path):
    write_record(tmp_path / "agree.txt", 40, [0.1] * 32, [1] * 40, strobe=False)
    data = agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)
    with pytest.raises(blocks.BlockError, match="no rising crossing"):
        agree_bench.transistor_trace(data, VDD, 40)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "agree.txt", 40, [0.1] * 32, [1] * 40)
    data = agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)
    with pytest.raises(blocks.BlockError, match="outside the record"):
        agree_bench.transistor_trace(data, VDD, 41)


def test_undecided_dout_fails(tmp_path):
    write_record(tmp_path / "agree.txt", 40, [0.1] * 32, [1] * 10 + [0.5] + [1] * 29)
    data = agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)
    with pytest.raises(blocks.BlockError, match="clock 11"):
        agree_bench.transistor_trace(data, VDD, 40)


def test_wrong_columns_fail(tmp_path):
    header = ["time", "v(dout)", "v(xdut.p1)", "w2", "v(xdut.lat)"]
    write_record(tmp_path / "agree.txt", 40, [0.1] * 32, [1] * 40, header=header)
    with pytest.raises(blocks.BlockError, match="columns"):
        agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)


@pytest.mark.parametrize("garbage", ["1.0e-9 0.0 nan 0.0 0.0", "1.0e-9 0.0 0.1 0.0",
                                     "1.0e-9 0.0 0.1x 0.0 0.0"])
def test_garbled_row_fails(tmp_path, garbage):
    write_record(tmp_path / "agree.txt", 40, [0.1] * 32, [1] * 40)
    lines = (tmp_path / "agree.txt").read_text().splitlines()
    lines.insert(5, garbage)
    (tmp_path / "agree.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        agree_bench.read_columns(tmp_path / "agree.txt", agree_bench.COLUMNS)


def test_model_trace_file(tmp_path):
    (tmp_path / "trace.txt").write_text("1 2.5e-01 3.0e-01\n0 -1.0e-01 2.0e-01\n")
    assert agree_bench.read_trace(tmp_path / "trace.txt", 2) == ([1, 0], [0.25, -0.1])
    with pytest.raises(blocks.BlockError, match="expected 3"):
        agree_bench.read_trace(tmp_path / "trace.txt", 3)
    (tmp_path / "trace.txt").write_text("1 2.5e-01 3.0e-01\nx -1.0e-01 2.0e-01\n")
    with pytest.raises(blocks.BlockError, match=":2:"):
        agree_bench.read_trace(tmp_path / "trace.txt", 2)


def test_compare():
    figures = agree_bench.compare([1, 1, 0, 1], [0.1, 0.2], [1, 0, 0, 1], [0.12, 0.15, 0.3])
    assert figures["density_tr"] == pytest.approx(0.75)
    assert figures["density_model"] == pytest.approx(0.5)
    assert figures["density_diff"] == pytest.approx(0.25)
    assert figures["w2_err"] == pytest.approx(0.05)
    with pytest.raises(blocks.BlockError):
        agree_bench.compare([1, 1], [0.1], [1], [0.1])


def loop(clocks, x):
    """The loop equations in the model's phase order, from w1 = w2 = 0 and y = -1."""
    w1 = w2 = 0.0
    y = -1.0
    trace = []
    for _ in range(clocks):
        w2 = w2 + 0.5 * w1 - 0.25 * y
        w1 = w1 + x - 0.2 * y
        y = 1.0 if w2 > 0 else -1.0
        trace.append((1 if y > 0 else 0, w2))
    return trace


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_trace_is_the_loop(tmp_path):
    # an empty parameter file gives the ideal loop, so the trace's w2 is the
    # equations' w2 after int2's transfer and before the decision
    params = tmp_path / "ideal.params"
    params.write_text("# ideal\n")
    bits, w2 = agree_bench.model_trace(tmp_path, params, 64, dc=0.06)
    expected = loop(64, 0.06)
    assert bits == [bit for bit, _ in expected]
    assert w2 == pytest.approx([value for _, value in expected], abs=1e-9)
