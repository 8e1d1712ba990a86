from schematic import Schematic

s = Schematic('ota1')
s.pins('INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS', outputs='OUTP OUTN')

s.text('input pair, long for flicker')
s.nmos('M1', 'FN', 'INP', 'TAIL', '80u', '2u', ng=8)
s.nmos('M2', 'FP', 'INN', 'TAIL', '80u', '2u', ng=8)
s.row()

s.text('tail, 22 units of the vbn diode')
s.nmos('M3', 'TAIL', 'VBN', 'VSS', '176u', '2u', ng=22)
s.row()

s.text('top sources, 18 units of the vbp diode')
s.pmos('M4', 'FP', 'VBP', 'VDD', '72u', '2u', ng=18)
s.pmos('M5', 'FN', 'VBP', 'VDD', '72u', '2u', ng=18)
s.row()

s.text('folded cascodes')
s.pmos('M6', 'OUTP', 'VBPC', 'FP', '24u', '1u', ng=12)
s.pmos('M7', 'OUTN', 'VBPC', 'FN', '24u', '1u', ng=12)
s.nmos('M8', 'OUTP', 'VBNC', 'BP', '12u', '1u', ng=12)
s.nmos('M9', 'OUTN', 'VBNC', 'BN', '12u', '1u', ng=12)
s.row()

s.text('sinks take cmc, 6 vbn units')
s.nmos('M10', 'BP', 'CMC', 'VSS', '48u', '2u', ng=6)
s.nmos('M11', 'BN', 'CMC', 'VSS', '48u', '2u', ng=6)
s.row()

s.wire_load('CW1', 'OUTP', '20f')
s.wire_load('CW2', 'OUTN', '20f')
s.write()
