from pathlib import Path

LIBRARY = 'sg13g2_pr/'
XSCHEM = Path(__file__).resolve().parent.parent
STEP = 160
ROW = 200
WIDTH = 4000


class Schematic:
    def __init__(self, cell):
        self.cell = cell
        self.x = 0
        self.y = 0
        self.labels = 0
        self.elements = ['T {typed out by xschem/gen/%s.py; edit the script, not this file} -400 -480 0 0 0.4 0.4 {}'
                         % cell]

    def pins(self, ports, outputs='', inouts='VDD VSS'):
        outputs, inouts = outputs.split(), inouts.split()
        for number, net in enumerate(ports.split(), 1):
            kind = 'iopin' if net in inouts else 'opin' if net in outputs else 'ipin'
            self.elements.append('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}'
                                 % (kind, -420 + 20 * number, number, net))

    def text(self, words, dx=0, dy=-80):
        self.elements.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (words, self.x + dx, self.y + dy))

    def row(self):
        self.x = 0
        self.y += ROW

    def _label(self, dx, dy, net):
        self.labels += 1
        self.elements.append('C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}'
                             % (self.x + dx, self.y + dy, self.labels, net))

    def _place(self, symbol, attributes, terminals):
        self.elements.append('C {%s} %d %d 0 0 {%s}' % (symbol, self.x, self.y, attributes))
        for dx, dy, net in terminals:
            self._label(dx, dy, net)
        self.x += STEP
        if self.x > WIDTH:
            self.row()

    def _mos(self, model, name, top, gate, bottom, body, w, l, ng):
        self._place('%s%s.sym' % (LIBRARY, model),
                    'name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X' % (name, l, w, ng, model),
                    [(20, -30, top), (-20, 0, gate), (20, 30, bottom), (20, 0, body)])

    def nmos(self, name, drain, gate, source, w, l='0.13u', ng=1, body='VSS'):
        self._mos('sg13_lv_nmos', name, drain, gate, source, body, w, l, ng)

    def pmos(self, name, drain, gate, source, w, l='0.13u', ng=1, body='VDD'):
        self._mos('sg13_lv_pmos', name, source, gate, drain, body, w, l, ng)

    def capacitor(self, name, plus, minus, w, l=None):
        self._place(LIBRARY + 'cap_cmim.sym',
                    'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, w, l or w),
                    [(0, -30, plus), (0, 30, minus)])

    def resistor(self, name, plus, minus, w, l, model='rppd', body='VSS'):
        self._place('%s%s.sym' % (LIBRARY, model),
                    'name=%s w=%s l=%s model=%s body=%s spiceprefix=X b=0 m=1' % (name, w, l, model, body),
                    [(0, -30, plus), (0, 30, minus)])

    def wire_load(self, name, net, value, ground='VSS'):
        self.elements.append('T {wire load estimate} %d %d 0 0 0.2 0.2 {}' % (self.x + 15, self.y + 40))
        self._place('capa.sym', 'name=%s m=1 value=%s device="wire load estimate"' % (name, value),
                    [(0, -30, net), (0, 30, ground)])

    def inverter(self, name, source, output, wn, wp, l='0.13u', ng_n=1, ng_p=1):
        self.nmos('MN' + name, output, source, 'VSS', wn, l, ng_n)
        self.pmos('MP' + name, output, source, 'VDD', wp, l, ng_p)

    def nor2(self, name, a, b, output, wn, wp):
        stack = 'n' + name.lower()
        self.nmos('MNA' + name, output, a, 'VSS', wn)
        self.nmos('MNB' + name, output, b, 'VSS', wn)
        self.pmos('MPA' + name, stack, a, 'VDD', wp)
        self.pmos('MPB' + name, output, b, stack, wp)

    def nand2(self, name, a, b, output, wn, wp):
        stack = 'n' + name.lower()
        self.nmos('MNA' + name, output, a, stack, wn)
        self.nmos('MNB' + name, stack, b, 'VSS', wn)
        self.pmos('MPA' + name, output, a, 'VDD', wp)
        self.pmos('MPB' + name, output, b, 'VDD', wp)

    def nand3(self, name, a, b, c, output, wn, wp):
        upper, lower = 'n' + name.lower(), 'm' + name.lower()
        self.nmos('MNA' + name, output, a, upper, wn)
        self.nmos('MNB' + name, upper, b, lower, wn)
        self.nmos('MNC' + name, lower, c, 'VSS', wn)
        self.pmos('MPA' + name, output, a, 'VDD', wp)
        self.pmos('MPB' + name, output, b, 'VDD', wp)
        self.pmos('MPC' + name, output, c, 'VDD', wp)

    def write(self):
        header = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        (XSCHEM / (self.cell + '.sch')).write_text('\n'.join(header + self.elements) + '\n')
