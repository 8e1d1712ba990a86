import pytest

from tools import merge_fingers as mf

HEAD = '.subckt cell A B VDD VSS\n'
TAIL = '.ends cell\n'


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith('X')]


def params(words):
    return {k: mf.value(v, 'test') for k, v in (w.split('=') for w in words[6:]) if k != 'pre_layout'}


def test_two_fingers_become_one_device():
    text = HEAD + (
        'X1 A G B VSS sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=2u pre_layout=0\n'
        'X2 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0\n') + TAIL
    merged, counts = mf.merge(text)
    rows = devices(merged)
    assert len(rows) == 1
    p = params(rows[0])
    assert p['w'] == pytest.approx(8e-6)
    assert p['ng'] == 2
    assert p['l'] == pytest.approx(2e-6)
    assert p['ad'] == pytest.approx(2.12e-12)
    assert p['pd'] == pytest.approx(13.06e-6)
    assert rows[0][-1] == 'pre_layout=0'
    assert counts == dict(devices=2, merged=1, dropped=0)


@pytest.mark.parametrize('order', [(0, 1), (1, 0)])
def test_finger_drawn_the_other_way_keeps_its_areas_on_its_nets(order):
    lines = ['X1 A G B VSS sg13_lv_nmos ad=3p pd=3u as=1p ps=1u w=4u l=1u',
             'X2 B G A VSS sg13_lv_nmos ad=5p pd=5u as=2p ps=2u w=4u l=1u']
    text = HEAD + '\n'.join(lines[i] for i in order) + '\n' + TAIL
    rows = devices(mf.merge(text)[0])
    assert len(rows) == 1
    drain = rows[0][1]
    p = params(rows[0])
    # net A carries 3p from X1 and 2p from X2, net B 1p and 5p
    on_drain = 5e-12 if drain == "A" else 6e-12
    assert p['ad'] == pytest.approx(on_drain)
    assert p['as'] == pytest.approx(11e-12 - on_drain)
    assert p['pd'] + p['ps'] == pytest.approx(11e-6)


def test_different_gate_length_width_or_bulk_stay_apart():
    text = HEAD + (
        'X1 A G B VSS sg13_lv_nmos w=4u l=2u\n'
        'X2 A G B VSS sg13_lv_nmos w=4u l=1u\n'
        'X3 A G B VSS sg13_lv_nmos w=8u l=2u\n'
        'X4 A A B VSS sg13_lv_nmos w=4u l=2u\n'
        'X5 A G B VDD sg13_lv_pmos w=4u l=2u\n'
        'X6 A G B VSS sg13_lv_nmos w=4u l=2u\n') + TAIL
    rows = devices(mf.merge(text)[0])
    assert len(rows) == 5
    assert params(rows[0])['w'] == pytest.approx(8e-6)
    assert params(rows[0])['ng'] == 2


def test_shorted_dummy_is_dropped_and_gate_tied_one_is_kept():
    text = HEAD + (
        'X1 VSS VSS VSS VSS sg13_lv_nmos w=8u l=2u as=0.25n ps=2.4m\n'
        'X2 A VSS VSS VSS sg13_lv_nmos w=8u l=2u\n') + TAIL
    merged, counts = mf.merge(text)
    rows = devices(merged)
    assert [row[0] for row in rows] == ['X2']
    assert counts['dropped'] == 1


def test_shorted_capacitor_is_dropped():
    text = HEAD + ('X1 VSS VSS cap_cmim l=25.77u w=25.77u\n'
                   'X2 A VSS cap_cmim l=25.77u w=25.77u\n'
                   'X3 A G B VSS sg13_lv_nmos w=4u l=2u\n') + TAIL
    merged, counts = mf.merge(text)
    assert 'X1 ' not in merged
    assert 'X2 A VSS cap_cmim' in merged
    assert counts['dropped'] == 1


def test_multi_finger_input_adds_its_fingers():
    text = HEAD + ('X1 A G B VSS sg13_lv_nmos w=20u l=1u ng=2\n'
                   'X2 B G A VSS sg13_lv_nmos w=10u l=1u\n') + TAIL
    p = params(devices(mf.merge(text)[0])[0])
    assert p['ng'] == 3
    assert p['w'] == pytest.approx(30e-6)


def test_other_lines_are_copied():
    text = HEAD + ('X1 A B cap_cmim l=25.77u w=25.77u\n'
                   'Cw1 A VSS 2.7e-14\n'
                   'X2 A G B VSS sg13_lv_nmos w=4u l=2u\n') + TAIL
    merged = mf.merge(text)[0]
    assert 'X1 A B cap_cmim l=25.77u w=25.77u' in merged
    assert 'Cw1 A VSS 2.7e-14' in merged
    assert merged.splitlines()[0] == '.subckt cell A B VDD VSS'
    assert merged.splitlines()[-1] == '.ends cell'


def test_continuation_lines_are_joined():
    text = HEAD + 'X1 A G B VSS sg13_lv_nmos w=4u\n+ l=2u\nX2 A G B VSS sg13_lv_nmos w=4u l=2u\n' + TAIL
    assert len(devices(mf.merge(text)[0])) == 1


@pytest.mark.parametrize('body', [
    'X1 A G B VSS sg13_lv_nmos w=4u\n',
    'X1 A G B VSS sg13_lv_nmos w=4q l=2u\n',
    'X1 A G B VSS sg13_lv_nmos w=4u l=2u m=2\n',
    'X1 A G B VSS sg13_lv_nmos w=4u l=2u junk\n',
    'X1 A G B sg13_lv_nmos w=4u l=2u\n',
    'X1 A G B VSS sg13_xx_nmos w=4u l=2u\n',
    'Cw1 A VSS 1f\n',
])
def test_garbled_netlist_fails(body):
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + body + TAIL)


def test_unclosed_subcircuit_fails():
    with pytest.raises(mf.NetlistError):
        mf.merge(HEAD + 'X1 A G B VSS sg13_lv_nmos w=4u l=2u\n')


def test_missing_file_fails(tmp_path, capsys):
    assert mf.main([str(tmp_path / 'none.spice'), str(tmp_path / 'out.spice')]) == 2
    assert 'merge_fingers' in capsys.readouterr().err
    assert not (tmp_path / 'out.spice').exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / 'cell.spice'
    source.write_text(HEAD + 'X1 A G B VSS sg13_lv_nmos w=4u l=2u\nX2 B G A VSS sg13_lv_nmos w=4u l=2u\n' + TAIL)
    output = tmp_path / 'merged.spice'
    assert mf.main([str(source), str(output)]) == 0
    assert len(devices(output.read_text())) == 1


def test_resistor_segments_and_capacitors_pass_through():
    text = HEAD + ('X1 A n1 VSS rppd l=50u w=0.5u\n'
                   'X2 n1 B VSS rppd l=50u w=0.5u\n'
                   'X3 A B VSS rhigh l=18.5u w=0.5u\n'
                   'X4 A B cap_cmim l=55u w=55u\n'
                   'X5 A G B VSS sg13_lv_nmos w=4u l=2u\n'
                   'X6 B G A VSS sg13_lv_nmos w=4u l=2u\n'
                   'Rfloat0 n2 0 1e15\n') + TAIL
    merged, counts = mf.merge(text)
    for line in ('X1 A n1 VSS rppd l=50u w=0.5u', 'X2 n1 B VSS rppd l=50u w=0.5u',
                 'X3 A B VSS rhigh l=18.5u w=0.5u', 'X4 A B cap_cmim l=55u w=55u', 'Rfloat0 n2 0 1e15'):
        assert line in merged.splitlines()
    assert counts == dict(devices=2, merged=1, dropped=0)
