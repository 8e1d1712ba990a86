from schematic import Schematic

s = Schematic('ota2')
s.pins('INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS', outputs='OUTP OUTN')

s.text('tail, 10 vbp units')
s.pmos('M1', 'TAIL', 'VBP', 'VDD', '40u', '2u', ng=10)
s.row()

s.text('pmos pair for inputs near vcmi')
s.pmos('M2', 'FN', 'INP', 'TAIL', '40u', '1u', ng=4, body='TAIL')
s.pmos('M3', 'FP', 'INN', 'TAIL', '40u', '1u', ng=4, body='TAIL')
s.row()

s.text('sinks take cmc, 9 vbn units')
s.nmos('M4', 'FP', 'CMC', 'VSS', '72u', '2u', ng=9)
s.nmos('M5', 'FN', 'CMC', 'VSS', '72u', '2u', ng=9)
s.row()

s.text('folded cascodes')
s.nmos('M6', 'OUTP', 'VBNC', 'FP', '8u', '1u', ng=8)
s.nmos('M7', 'OUTN', 'VBNC', 'FN', '8u', '1u', ng=8)
s.pmos('M8', 'OUTP', 'VBPC', 'PP', '16u', '1u', ng=8)
s.pmos('M9', 'OUTN', 'VBPC', 'PN', '16u', '1u', ng=8)
s.row()

s.text('top sources, 4 vbp units')
s.pmos('M10', 'PP', 'VBP', 'VDD', '16u', '2u', ng=4)
s.pmos('M11', 'PN', 'VBP', 'VDD', '16u', '2u', ng=4)
s.row()

s.wire_load('CW1', 'OUTP', '20f')
s.wire_load('CW2', 'OUTN', '20f')
s.write()
