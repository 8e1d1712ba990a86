import subprocess
import sys
from pathlib import Path

import pytest

from tools.saturation import ShowError, parse, worst

SCRIPT = Path(__file__).resolve().parent.parent / 'tools' / 'saturation.py'


def table(devices):
    """One show block: devices as (name, vsat, vgs, ids)."""
    header = ' PSP103VA: A simulator independent device loaded with OSDI\n'
    lines = ['     device ' + ' '.join(d[0] for d in devices),
             '      model ' + ' '.join('m:sg13g2' for _ in devices)]
    for index, parameter in enumerate(('vsat', 'vgs', 'ids'), 1):
        lines.append('%11s ' % parameter + ' '.join('%21g' % d[index] for d in devices))
    return header + '\n'.join(lines) + '\n\n'


OTA = [('n.xamp.xota.x1.nsg13_', 0.120, 0.55, 2e-6),
       ('n.xamp.xota.x2.nsg13_', 0.0553, -0.62, -4e-6),
       ('n.xamp.xota.x3.nsg13_', -0.300, 0.0, 0.0),
       ('n.xbias.xm1.nsg13_lv', -0.500, 0.4, 1e-6)]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_smallest_margin_in_mv(tmp_path):
    path = tmp_path / 'sat.txt'
    path.write_text(table(OTA))
    result = run(path, '--scope', 'n.xamp.xota.')
    assert result.returncode == 0
    assert 'vdsat_margin_mv = 55.30' in result.stdout
    assert '2 devices' in result.stdout


@pytest.mark.parametrize('order', [1, -1])
def test_worst_in_either_order(order):
    devices = parse(table(OTA[:2][::order]), 'case')
    margin, name, count = worst(devices, ['n.xamp.xota.'])
    assert (margin, name, count) == (0.0553, 'n.xamp.xota.x2.nsg13_', 2)


def test_dummy_and_other_blocks_left_out():
    devices = parse(table(OTA), 'case')
    assert worst(devices, ['n.xbias.']) == (-0.5, 'n.xbias.xm1.nsg13_lv', 1)
    assert worst(devices, ['n.xamp.xota.'])[0] == pytest.approx(0.0553)


def test_worst_over_several_points(tmp_path):
    first = tmp_path / 'p1.txt'
    second = tmp_path / 'p2.txt'
    first.write_text(table(OTA[:1]))
    second.write_text(table([('n.xamp.xota.x1.nsg13_', 0.080, 0.5, 1e-6)]))
    for files in ([first, second], [second, first]):
        result = run(*files, '--scope', 'n.xamp.xota.')
        assert 'vdsat_margin_mv = 80.00' in result.stdout


def test_blocks_split_over_tables():
    text = table(OTA[:1]) + table(OTA[1:2])
    assert worst(parse(text, 'case'), ['n.xamp.xota.'])[2] == 2


@pytest.mark.parametrize('text', [
    table(OTA).replace('0.12 ', 'x.12 '),
    table(OTA).replace('    vgs', '   vgss'),
    table(OTA).replace('  2e-06', ''),
    '     device n.xamp.xota.x1\n       vsat   0.1\n',
    table(OTA[:1]) + table(OTA[:1]),
])
def test_garbled_or_short_tables_fail(text):
    with pytest.raises(ShowError):
        worst(parse(text, 'case'), ['n.xamp.xota.'])


def test_missing_file_and_empty_scope_fail(tmp_path):
    assert run(tmp_path / 'none.txt', '--scope', 'n.xamp.').returncode == 2
    path = tmp_path / 'sat.txt'
    path.write_text(table(OTA))
    result = run(path, '--scope', 'n.xnone.')
    assert result.returncode == 2
    assert 'vdsat_margin_mv' not in result.stdout


def test_other_device_kinds_pass_unread():
    resistor = (' r3_cmc: A simulator independent device loaded with OSDI\n'
                '     device       n.xbias.xr1.nr1\n'
                '      model    xbias.xr1:res_rppd\n'
                '       vsat             ?????????\n'
                '        vgs             ?????????\n'
                '        ids             ?????????\n\n')
    devices = parse(table(OTA) + resistor, 'case')
    assert worst(devices, ['n.xamp.xota.'])[0] == pytest.approx(0.0553)
    with pytest.raises(ShowError):
        worst(devices, ['n.xbias.xr'])


def full_table(devices):
    """One show block with vds, w and l: devices as (name, vsat, vgs, ids, vds, w, l)."""
    header = ' PSP103VA: A simulator independent device loaded with OSDI\n'
    lines = ['     device ' + ' '.join(d[0] for d in devices),
             '      model ' + ' '.join('m:sg13g2' for _ in devices)]
    for index, parameter in enumerate(('vsat', 'vgs', 'ids', 'vds', 'w', 'l'), 1):
        lines.append('%11s ' % parameter + ' '.join('%21g' % d[index] for d in devices))
    return header + '\n'.join(lines) + '\n\n'


TWO_STAGE = [('n.xamp.xota.x1.nsg13_', 0.180, -0.40, -2.4e-5, -0.30, 192e-6, 0.5e-6),
             ('n.xamp.xota.x2.nsg13_', 0.140, 0.21, 2.4e-5, 0.34, 150e-6, 2e-6),
             ('n.xamp.xota.x3.nsg13_', 0.060, 0.30, 1e-5, 0.55, 80e-6, 2e-6),
             ('n.xamp.xota.x4.nsg13_', 0.007, 0.14, 3e-6, 0.14, 27e-6, 2e-6)]

RESISTOR = (' r3_cmc: A simulator independent device loaded with OSDI\n'
            '     device      n.xamp.xota.xr1.nr1\n'
            '      model     xamp.xota.xr1:res_rppd\n'
            '       vsat             ?????????\n'
            '        vgs             ?????????\n'
            '        ids             ?????????\n'
            '        vds             ?????????\n'
            '          w              5.06e-07\n'
            '          l               0.00015\n\n')


def test_diode_and_resistor_in_the_block_left_out():
    devices = parse(full_table(TWO_STAGE) + RESISTOR, 'case')
    assert worst(devices, ['n.xamp.xota.']) == (0.060, 'n.xamp.xota.x3.nsg13_', 3)


@pytest.mark.parametrize('order', [1, -1])
def test_sizes_pick_the_output_stage(order):
    devices = parse(full_table(TWO_STAGE[::order]), 'case')
    sizes = [(192e-6, 0.5e-6), (150e-6, 2e-6)][::order]
    assert worst(devices, ['n.xamp.xota.'], sizes) == (0.140, 'n.xamp.xota.x2.nsg13_', 2)


def test_size_without_w_and_l_in_the_table_fails():
    with pytest.raises(ShowError):
        worst(parse(table(OTA), 'case'), ['n.xamp.xota.'], [(192e-6, 0.5e-6)])


def test_size_option(tmp_path):
    path = tmp_path / 'sat.txt'
    path.write_text(full_table(TWO_STAGE))
    result = run(path, '--scope', 'n.xamp.xota.', '--size', '192e-6,0.5e-6',
                 '--figure', 'output_margin_mv')
    assert result.returncode == 0
    assert 'output_margin_mv = 180.00' in result.stdout
    assert run(path, '--scope', 'n.xamp.xota.', '--size', '192e-6').returncode == 2
    assert run(path, '--scope', 'n.xamp.xota.', '--size', '1e-6,1e-6').returncode == 2


def test_count_option(tmp_path):
    path = tmp_path / 'sat.txt'
    path.write_text(full_table(TWO_STAGE))
    sizes = ['--size', '192e-6,0.5e-6', '--size', '150e-6,2e-6']
    result = run(path, '--scope', 'n.xamp.xota.', *sizes, '--count', '2')
    assert result.returncode == 0
    assert 'vdsat_margin_mv = 140.00' in result.stdout
    for count in ('1', '3', 'two'):
        result = run(path, '--scope', 'n.xamp.xota.', *sizes, '--count', count)
        assert result.returncode == 2
        assert 'vdsat_margin_mv' not in result.stdout


def test_count_checked_in_every_file(tmp_path):
    full = tmp_path / 'full.txt'
    short = tmp_path / 'short.txt'
    full.write_text(full_table(TWO_STAGE))
    short.write_text(full_table(TWO_STAGE[:1]))
    for files in ([full, short], [short, full]):
        result = run(*files, '--scope', 'n.xamp.xota.', '--size', '192e-6,0.5e-6',
                     '--size', '150e-6,2e-6', '--count', '2')
        assert result.returncode == 2
        assert 'vdsat_margin_mv' not in result.stdout
