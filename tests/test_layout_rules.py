import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tools.layout_rules import LAYERS, LayoutError, measure

SCRIPT = Path(__file__).resolve().parent.parent / 'tools' / 'layout_rules.py'


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell('top')
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def figures(path):
    return dict(measure(path))


def nmos(x1, x2):
    return ('Activ', x1, 0, x2, 1)


def tie(x1, x2):
    return [('Activ', x1, 0, x2, 1), ('pSD', x1 - 0.2, -0.2, x2 + 0.2, 1.2)]


# every layout needs one tie and some N+ for LU.b to measure
BASE = tie(-100, -99) + [nmos(-98, -97)]


def wires(layer, width, run, space, narrow=0.2):
    # a wide line and a narrow one beside it, overlapping over the run
    length = max(40, run + 10)
    return [(layer, 0, 0, width, length), (layer, width + space, 0, width + space + narrow, run)]


def test_tie_distance_known_answer(tmp_path):
    path = write(tmp_path / 'a.gds', tie(0, 1) + [nmos(12, 19.5)])
    result = figures(path)
    assert result['lu_b_worst_um'] == pytest.approx(18.5, abs=0.05)
    assert result['lu_b_violations'] == 0


def test_tie_distance_both_sides_of_the_limit(tmp_path):
    inside = figures(write(tmp_path / 'in.gds', tie(0, 1) + [nmos(10, 20.9)]))
    outside = figures(write(tmp_path / 'out.gds', tie(0, 1) + [nmos(10, 21.1)]))
    assert inside['lu_b_violations'] == 0
    assert outside['lu_b_violations'] == 1
    assert outside['lu_b_worst_um'] == pytest.approx(20.1, abs=0.05)


@pytest.mark.parametrize('order', [(5, 30), (30, 5)])
def test_tie_distance_takes_the_far_device(tmp_path, order):
    shapes = tie(0, 1) + [nmos(at, at + 1) for at in order]
    result = figures(write(tmp_path / 'two.gds', shapes))
    assert result['lu_b_worst_um'] == pytest.approx(30, abs=0.05)
    assert result['lu_b_violations'] == 1


def test_nmos_in_nwell_and_ties_are_not_n_plus(tmp_path):
    shapes = tie(0, 1) + [nmos(5, 6), nmos(50, 51), ('NWell', 45, -5, 60, 6)]
    result = figures(write(tmp_path / 'well.gds', shapes))
    assert result['lu_b_worst_um'] == pytest.approx(5, abs=0.05)
    assert result['lu_b_violations'] == 0


def test_no_tie_is_a_violation_without_a_distance(tmp_path):
    result = figures(write(tmp_path / 'none.gds', [nmos(0, 1)]))
    assert 'lu_b_worst_um' not in result
    assert result['lu_b_violations'] == 1


@pytest.mark.parametrize('rule, layer, width, run, limit', [
    ('m1_e', 'Metal1', 0.5, 2, 0.22),
    ('mn_e', 'Metal3', 0.5, 2, 0.24),
    ('mn_e', 'Metal5', 0.5, 2, 0.24),
    ('m1_f', 'Metal1', 11, 11, 0.6),
    ('mn_f', 'Metal2', 11, 11, 0.6),
    ('tm2_br', 'TopMetal2', 6, 60, 5.0),
])
def test_wide_space_both_sides_of_the_limit(tmp_path, rule, layer, width, run, limit):
    narrow = 0.2 if layer != 'TopMetal2' else 2
    close = figures(write(tmp_path / 'close.gds', BASE + wires(layer, width, run, limit - 0.01, narrow)))
    clear = figures(write(tmp_path / 'clear.gds', BASE + wires(layer, width, run, limit + 0.01, narrow)))
    assert close['%s_violations' % rule] == 1
    assert close['%s_space_um' % rule] == pytest.approx(limit - 0.01, abs=0.002)
    assert clear['%s_violations' % rule] == 0
    assert clear['%s_space_um' % rule] == pytest.approx(limit + 0.01, abs=0.002)
    assert close['wide_space_violations'] >= 1


def test_short_run_or_narrow_line_is_not_judged(tmp_path):
    short = figures(write(tmp_path / 'short.gds', BASE + wires('Metal1', 0.5, 0.9, 0.2)))
    narrow = figures(write(tmp_path / 'narrow.gds', BASE + [('Metal1', 0, 0, 0.28, 40),
                                                            ('Metal1', 0.48, 0, 0.68, 40)]))
    assert short['m1_e_violations'] == 0
    assert narrow['m1_e_violations'] == 0
    assert 'm1_e_space_um' not in narrow


def test_wide_rule_takes_the_closest_neighbour(tmp_path):
    for first, second in ((0.23, 0.3), (0.3, 0.23)):
        shapes = BASE + [('Metal2', 0, 0, 1, 40),
                         ('Metal2', 1 + first, 0, 1.2 + first, 5),
                         ('Metal2', -second - 0.2, 0, -second, 5)]
        result = figures(write(tmp_path / 'pair.gds', shapes))
        assert result['mn_e_space_um'] == pytest.approx(0.23, abs=0.002)
        assert result['mn_e_violations'] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError):
        measure(str(tmp_path / 'absent.gds'))
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / 'absent.gds')],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ''


def test_garbled_file_fails(tmp_path):
    path = tmp_path / 'garbled.gds'
    path.write_bytes(b'\x00\x06\x00\x02\x02\x58' + b'not a stream' * 10)
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert ' = ' not in run.stdout


def test_layout_without_n_plus_fails(tmp_path):
    with pytest.raises(LayoutError):
        measure(write(tmp_path / 'empty.gds', [('Metal1', 0, 0, 1, 1)]))


def test_check_fails_only_on_a_violation(tmp_path):
    clean = write(tmp_path / 'clean.gds', tie(0, 1) + [nmos(10, 20.9)])
    broken = write(tmp_path / 'broken.gds', tie(0, 1) + [nmos(10, 21.1)])
    for path, code in ((clean, 0), (broken, 1)):
        run = subprocess.run([sys.executable, str(SCRIPT), path, '--check'], capture_output=True, text=True)
        assert run.returncode == code
        assert 'lu_b_violations = %d' % code in run.stdout
