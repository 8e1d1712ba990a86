from schematic import Schematic

s = Schematic('clkgen')
s.pins('CLK RST P1 P1B P1E P1EB P2 P2B P2E P2EB LAT VDD VSS', outputs='P1 P1B P1E P1EB P2 P2B P2E P2EB LAT')

SMALL_N, SMALL_P = '0.3u', '0.8u'
MIDDLE_N, MIDDLE_P = '1u', '2.5u'
LONG = '0.5u'


def driver(tag, source, true, complement):
    # the true line has two stages from source and the complement three
    stage = tag.lower()
    s.inverter(tag + 'T1', source, stage + 't1', MIDDLE_N, MIDDLE_P)
    s.inverter(tag + 'T2', stage + 't1', true, '4u', '10u', ng_n=2, ng_p=4)
    s.inverter(tag + 'C0', source, stage + 'c0', SMALL_N, SMALL_P)
    s.inverter(tag + 'C1', stage + 'c0', stage + 'c1', MIDDLE_N, MIDDLE_P)
    s.inverter(tag + 'C2', stage + 'c1', complement, '4u', '10u', ng_n=2, ng_p=4)
    s.wire_load('CW' + true, true, '10f')
    s.wire_load('CW' + complement, complement, '10f')


s.text('clock input')
s.inverter('CI1', 'CLK', 'clkb', '0.5u', '1.2u')
s.inverter('CI2', 'clkb', 'clki', '0.5u', '1.2u')
s.row()

for phase, other, clock in (('1', '2', 'clkb'), ('2', '1', 'clki')):
    s.text('phase %s set, nor against phase %s' % (phase, other))
    s.nor2('NS' + phase, clock, 'f' + other, 'a' + phase, '0.5u', '2u')
    s.inverter('IA' + phase, 'a' + phase, 'ab' + phase, '0.5u', '1.2u')
    s.row()

    s.text('early delay, rc on ppd poly')
    s.inverter('IR' + phase, 'ab' + phase, 'rd' + phase, SMALL_N, SMALL_P)
    s.resistor('RE' + phase, 'rd' + phase, 'r' + phase, '0.5u', '135u')
    s.capacitor('CE' + phase, 'r' + phase, 'VSS', '8u')
    s.text('long l against crowbar on the slow ramp', dy=-110)
    s.inverter('IS' + phase, 'r' + phase, 'adb' + phase, '0.3u', '0.6u', l=LONG)
    s.row()

    s.text('p%se source and p%s source' % (phase, phase))
    s.inverter('IE' + phase, 'ab' + phase, 'e' + phase, '0.5u', '1.2u')
    s.nand2('NP' + phase, 'ab' + phase, 'adb' + phase, 'ps' + phase, '0.5u', '0.8u')
    s.row()

    s.text('p%se and p%seb drivers, 2 pf lines' % (phase, phase))
    driver('E' + phase, 'e' + phase, 'P%sE' % phase, 'P%sEB' % phase)
    s.row()

    s.text('p%s and p%sb drivers, 2 pf lines' % (phase, phase))
    driver('P' + phase, 'ps' + phase, 'P' + phase, 'P%sB' % phase)
    s.row()

    s.text('non-overlap delay from the loaded p%sb' % phase)
    s.inverter('IF' + phase, 'P%sB' % phase, 'fd' + phase, SMALL_N, SMALL_P)
    s.resistor('RG' + phase, 'fd' + phase, 'g' + phase, '0.5u', '110u')
    s.capacitor('CG' + phase, 'g' + phase, 'VSS', '13u')
    s.inverter('IG' + phase, 'g' + phase, 'gb' + phase, '0.3u', '0.6u', l=LONG)
    s.inverter('IH' + phase, 'gb' + phase, 'f' + phase, SMALL_N, SMALL_P)
    s.row()

s.text('latch strobe, from p1 fully open to clk rising, held low in reset')
s.inverter('IRS', 'RST', 'rstb', SMALL_N, SMALL_P)
s.inverter('ID1', 'P1B', 'p1d1', '0.3u', '0.6u', l='2u')
s.inverter('ID2', 'p1d1', 'p1d2', '0.3u', '0.6u', l='2u')
s.inverter('ID3', 'p1d2', 'p1d3', '0.3u', '0.6u', l='2u')
s.inverter('ID4', 'p1d3', 'p1d4', '0.3u', '0.6u', l='2u')
s.nand3('NL', 'p1d4', 'clkb', 'rstb', 'latb', '0.6u', '0.8u')
s.inverter('IL', 'latb', 'LAT', '1u', '2.5u')
s.wire_load('CWLAT', 'LAT', '10f')
s.write()
