from schematic import Schematic

s = Schematic('int2_sw')
s.pins('VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST VDD VSS',
       inouts='SP SN OUTP OUTN VDD VSS')

UNIT = '25.765u'


def transmission_gate(name, a, b, gate, gate_bar, wn='6u', wp='6u', ln='0.5u', ng=2):
    s.nmos('MN' + name, a, gate, b, wn, ln, ng)
    s.pmos('MP' + name, a, gate_bar, b, wp, '0.13u', ng)


for side, source, output, summing in (('P', 'VINP', 'OUTP', 'SP'), ('N', 'VINN', 'OUTN', 'SN')):
    plate, bottom, reference = 'a' + side.lower(), 'b' + side.lower(), 'r' + side.lower()
    s.text('%s side capacitors, 1 pf units' % side.lower())
    s.capacitor('CS%s[1:0]' % side, bottom, plate, UNIT)
    s.capacitor('CREF' + side, bottom, reference, UNIT)
    s.capacitor('CINT%s[3:0]' % side, summing, output, UNIT)
    s.row()

    s.text('input plate, tg with long-l nmos for mid-rail')
    transmission_gate('VI' + side, plate, source, 'P2', 'P2B')
    transmission_gate('VC' + side, plate, 'VCM', 'P1', 'P1B')
    transmission_gate('RC' + side, reference, 'VCM', 'P2', 'P2B')
    s.row()

    s.text('summing-node plate, nmos at vcmi, early')
    s.nmos('MSC' + side, bottom, 'P2E', 'VCMI', '2u')
    s.nmos('MSS' + side, bottom, 'P1E', summing, '2u')
    s.row()

    if side == 'P':
        s.text('dac: vrefp when d, vrefn when not d')
        s.pmos('MDAP', reference, 'P1B', 'dap', '2u')
        s.pmos('MDBP', 'dap', 'DB', 'VREFP', '2u')
        s.nmos('MDCP', reference, 'P1', 'dbp', '1u')
        s.nmos('MDDP', 'dbp', 'DB', 'VREFN', '1u')
    else:
        s.text('dac: vrefn when d, vrefp when not d')
        s.nmos('MDAN', reference, 'P1', 'dan', '1u')
        s.nmos('MDBN', 'dan', 'D', 'VREFN', '1u')
        s.pmos('MDCN', reference, 'P1B', 'dbn', '2u')
        s.pmos('MDDN', 'dbn', 'D', 'VREFP', '2u')
    s.row()

    s.text('reset across cint')
    transmission_gate('RS' + side, summing, output, 'RST', 'rstb', wn='2u', wp='2u', ng=1)
    s.wire_load('CW' + summing, summing, '20f')
    s.wire_load('CW' + bottom.upper(), bottom, '10f')
    s.wire_load('CW' + output, output, '20f')
    s.row()

s.text('reset complement')
s.inverter('RB', 'RST', 'rstb', '0.3u', '0.8u')
s.write()
