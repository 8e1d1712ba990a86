from schematic import Schematic

s = Schematic('cmfb')
s.pins('OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B VDD VSS', outputs='CMC')

SWITCH = '0.5u'

s.text('sense capacitors')
s.capacitor('C1', 'OUTP', 'CMC', '18.2u')
s.capacitor('C2', 'OUTN', 'CMC', '18.2u')
s.row()

s.text('refresh capacitors')
s.capacitor('C3', 'TP', 'BP', '12.86u')
s.capacitor('C4', 'TN', 'BN', '12.86u')
s.row()

s.text('p1 puts refresh across sense')
s.nmos('M1', 'OUTP', 'P1', 'TP', SWITCH)
s.pmos('M2', 'OUTP', 'P1B', 'TP', SWITCH)
s.nmos('M3', 'OUTN', 'P1', 'TN', SWITCH)
s.pmos('M4', 'OUTN', 'P1B', 'TN', SWITCH)
s.nmos('M5', 'CMC', 'P1', 'BP', SWITCH)
s.nmos('M6', 'CMC', 'P1', 'BN', SWITCH)
s.row()

s.text('p2 charges refresh to vcm and vbcm')
s.nmos('M7', 'VCM', 'P2', 'TP', SWITCH)
s.pmos('M8', 'VCM', 'P2B', 'TP', SWITCH)
s.nmos('M9', 'VCM', 'P2', 'TN', SWITCH)
s.pmos('M10', 'VCM', 'P2B', 'TN', SWITCH)
s.nmos('M11', 'VBCM', 'P2', 'BP', SWITCH)
s.nmos('M12', 'VBCM', 'P2', 'BN', SWITCH)
s.row()

s.wire_load('CW1', 'CMC', '10f')
s.write()
