from schematic import Schematic

s = Schematic('comp')
s.pins('INP INN CLK Q QB VDD VSS', outputs='Q QB')

s.text('strongarm latch, resets while clk is low')
s.nmos('MT', 'tail', 'CLK', 'VSS', '2u')
s.text('input pair, area for offset', dy=-110)
s.nmos('M1', 'dp', 'INP', 'tail', '4u', '0.26u', ng=2)
s.nmos('M2', 'dn', 'INN', 'tail', '4u', '0.26u', ng=2)
s.row()

s.text('cross-coupled pairs')
s.nmos('M3', 'xa', 'xb', 'dp', '1u')
s.nmos('M4', 'xb', 'xa', 'dn', '1u')
s.pmos('M5', 'xa', 'xb', 'VDD', '1u')
s.pmos('M6', 'xb', 'xa', 'VDD', '1u')
s.row()

s.text('reset to vdd')
s.pmos('MR1', 'xa', 'CLK', 'VDD', '0.5u')
s.pmos('MR2', 'xb', 'CLK', 'VDD', '0.5u')
s.pmos('MR3', 'dp', 'CLK', 'VDD', '0.5u')
s.pmos('MR4', 'dn', 'CLK', 'VDD', '0.5u')
s.row()

s.text('equal loads on xa and xb whatever the latch holds')
s.inverter('SA', 'xa', 'sa', '0.3u', '0.6u')
s.inverter('SB', 'xb', 'sb', '0.3u', '0.6u')
s.row()

s.text('nor sr latch, holds between decisions')
s.nor2('NQ', 'sb', 'qbl', 'ql', '0.5u', '1u')
s.nor2('NQB', 'sa', 'ql', 'qbl', '0.5u', '1u')
s.row()

s.text('drivers for both dacs and dout')
s.inverter('OQ', 'qbl', 'Q', '1u', '2.5u')
s.inverter('OQB', 'ql', 'QB', '1u', '2.5u')
s.wire_load('CWQ', 'Q', '20f')
s.wire_load('CWQB', 'QB', '20f')
s.write()
