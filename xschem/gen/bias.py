from schematic import Schematic

s = Schematic('bias')
s.pins('VDD VSS VBP VBPC VBN VBNC VCMI', outputs='VBP VBPC VBN VBNC VCMI')

s.text('beta multiplier core, k = 4')
s.nmos('M1', 'NG', 'NG', 'VSS', '4u', '1u')
s.nmos('M2', 'PG', 'NG', 'NR', '16u', '1u', ng=4)
s.resistor('R1', 'NR', 'VSS', '0.5u', '10.2u', model='rhigh')
s.pmos('M3', 'NG', 'PG', 'VDD', '8u', '1u')
s.pmos('M4', 'PG', 'PG', 'VDD', '8u', '1u')
s.row()

s.text('start-up, su high while ng is dead')
s.pmos('M5', 'SU', 'VSS', 'VDD', '0.2u', '40u')
s.nmos('M6', 'SU', 'NG', 'VSS', '8u', '1u')
s.nmos('M7', 'PG', 'SU', 'NG', '1u', '1u')
s.row()

s.text('vbn diode')
s.pmos('M8', 'VBN', 'PG', 'VDD', '8u', '1u')
s.nmos('M9', 'VBN', 'VBN', 'VSS', '8u', '2u')
s.row()

s.text('vbnc cascode diode over resistor drop')
s.pmos('M10', 'VBNC', 'PG', 'VDD', '4u', '1u')
s.nmos('M11', 'VBNC', 'VBNC', 'N4', '1u', '1u')
s.resistor('R2', 'N4', 'VSS', '0.5u', '58u', model='rhigh')
s.row()

s.text('vbp diode fed by a cascoded vbn unit')
s.nmos('M14', 'N5', 'VBN', 'VSS', '8u', '2u')
s.nmos('M18', 'VBP', 'VBNC', 'N5', '2u', '1u')
s.pmos('M15', 'VBP', 'VBP', 'VDD', '4u', '2u')
s.row()

s.text('vbpc cascode diode under resistor drop')
s.nmos('M12', 'N6', 'VBN', 'VSS', '4u', '2u')
s.nmos('M19', 'VBPC', 'VBNC', 'N6', '1u', '1u')
s.pmos('M13', 'VBPC', 'VBPC', 'P6', '2u', '1u')
s.resistor('R3', 'VDD', 'P6', '0.5u', '130u', model='rhigh')
s.row()

s.text('vcmi diode at twice vbn density')
s.pmos('M16', 'VCMI', 'PG', 'VDD', '8u', '1u')
s.nmos('M17', 'VCMI', 'VCMI', 'VSS', '2u', '1u')
s.capacitor('C1', 'VCMI', 'VSS', '100u')
s.write()
