import os

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'xschem')
NOTICE = 'T {Written by scripts/draw_cells.py. Edit the script and run it again, not this file.} -300 -400 0 0 0.3 0.3 {}'
HEAD = 'v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n'


class Sch:
    def __init__(self):
        self.body = []
        self.count = 0

    def wire(self, x1, y1, x2, y2):
        self.body.append(f'N {x1} {y1} {x2} {y2} {{}}')

    def _pin(self, x, y, lab, flip=0, rot=0):
        self.count += 1
        self.body.append(f'C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.count} lab={lab}}}')

    def label(self, x, y, lab, flip=0):
        self._pin(x, y, lab, flip)

    def port(self, kind, x, y, lab):
        self.count += 1
        self.body.append(f'C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={lab}}}')

    def text(self, x, y, s, size=0.3):
        self.body.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def mos(self, kind, x, y, name, w, l, nf):
        model = f'{kind}_01v8'
        self.body.append(
            f'C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n'
            f'W={w}\nL={l}\nnf={nf}\nmult=1\n'
            'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\n'
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
            'as="\'int((nf+2)/2) * W/nf * 0.29\'"\n'
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\n'
            'sa=0 sb=0 sd=0\n'
            f'model={model}\nspiceprefix=X\n}}')
        # pins: gate, drain, source, body
        if kind == 'nfet':
            return (x - 20, y), (x + 20, y - 30), (x + 20, y + 30), (x + 20, y)
        return (x - 20, y), (x + 20, y + 30), (x + 20, y - 30), (x + 20, y)

    def cap(self, x, y, name, value):
        self.body.append(f'C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}}}')
        return (x, y - 30), (x, y + 30)

    def write(self, cell):
        with open(os.path.join(OUT, cell + '.sch'), 'w') as f:
            f.write(HEAD + NOTICE + '\n' + '\n'.join(self.body) + '\n')


def inverter(s, x, y, net_in, net_out, p, n, p_note, n_note, cap=None):
    """pfet at (x, y), nfet below; p and n are (name, W, L, nf)"""
    gp, dp, sp, bp = s.mos('pfet', x, y, *p)
    gn, dn, sn, bn = s.mos('nfet', x, y + 160, *n)
    ymid = y + 80
    s.wire(dp[0], dp[1], dp[0], ymid)
    s.wire(dn[0], ymid, dn[0], dn[1])
    s.wire(dp[0], ymid, x + 160, ymid)
    s.wire(gp[0], gp[1], gp[0], ymid)
    s.wire(gn[0], ymid, gn[0], gn[1])
    s.wire(x - 80, ymid, gp[0], ymid)
    s.label(x - 80, ymid, net_in)
    s.label(x + 160, ymid, net_out, flip=1)
    s.wire(sp[0], sp[1], sp[0], sp[1] - 30)
    s.label(sp[0], sp[1] - 30, 'vdd', flip=1)
    s.label(bp[0], bp[1], 'vdd', flip=1)
    s.wire(sn[0], sn[1], sn[0], sn[1] + 30)
    s.label(sn[0], sn[1] + 30, 'vss', flip=1)
    s.label(bn[0], bn[1], 'vss', flip=1)
    s.text(x - 330, y - 50, p_note, 0.25)
    s.text(x - 330, y + 190, n_note, 0.25)
    if cap:
        name, value, note = cap
        top, bottom = s.cap(x + 160, ymid + 30, name, value)
        s.label(bottom[0], bottom[1], 'vss', flip=1)
        s.text(x + 220, ymid + 20, note, 0.25)


def chain(cell, stages, caps):
    s = Sch()
    s.port('ipin', -300, -250, 'in')
    s.port('opin', -300, -210, 'out')
    s.port('iopin', -300, -170, 'vdd')
    s.port('iopin', -300, -130, 'vss')
    nets = ['in', 'mid', 'out']
    for k, (p, n, p_note, n_note) in enumerate(stages):
        inverter(s, 40 + 620 * k, 0, nets[k], nets[k + 1], p, n, p_note, n_note, caps[k])
    s.write(cell)


chain('driver_pre', [
    (('M2', 7.8, 0.15, 2), ('M1', 3, 0.15, 1),
     'P/N sets the duty cycle at the gate', 'light load on the pass gate'),
    (('M4', 19, 0.18, 5), ('M3', 6, 0.15, 1),
     'off in power-down, L=0.18: at 0.15 it leaks\n0.8 uA at ff_hot. Width trims the duty cycle',
     '2x stage 1. One finger: 6 um in two\nfingers fails the ff_hot model check'),
], [('CW1', '1.5f', '10 um at 0.15 fF/um'), ('CW2', '4.5f', '30 um to driver_out at 0.15 fF/um')])

chain('driver_out', [
    (('M2', 54, 0.15, 12), ('M1', 18, 0.15, 4),
     '3x N, rise and fall of the\nstage-4 input matched', '3x stage 2'),
    (('M4', 132, 0.18, 30), ('M3', 27, 0.15, 6),
     'gate rise under 60 ps. Off in power-down,\nL=0.18: at 0.15 it leaks 5 uA at ff_hot',
     'gate fall under 60 ps into 0.4 pF'),
], [('CW1', '6f', '40 um along the stage-4 gates at 0.15 fF/um'),
    ('CW2', '15f', '60 um of wide trunk to the switch at 0.25 fF/um')])


def single(s, kind, x, y, dev, gate, drain, source, body, note):
    g, d, src, b = s.mos(kind, x, y, *dev)
    s.wire(g[0] - 40, g[1], g[0], g[1])
    s.label(g[0] - 40, g[1], gate)
    s.wire(d[0], d[1], d[0], d[1] + (30 if d[1] > y else -30))
    s.label(d[0], d[1] + (30 if d[1] > y else -30), drain, flip=1)
    s.wire(src[0], src[1], src[0], src[1] + (30 if src[1] > y else -30))
    s.label(src[0], src[1] + (30 if src[1] > y else -30), source, flip=1)
    s.label(b[0], b[1], body, flip=1)
    s.text(x - 60, y + 80, note, 0.25)


s = Sch()
for k, (kind, lab) in enumerate([('ipin', 'rf_in'), ('opin', 'drv_in'), ('iopin', 'gate'), ('opin', 'bias_top'),
                                  ('ipin', 'in_pass'), ('ipin', 'in_clamp'), ('ipin', 'gate_clamp'),
                                  ('ipin', 'bias_en_b'), ('iopin', 'vdd'), ('iopin', 'vss')]):
    s.port(kind, -300, -300 + 40 * k, lab)
s.text(0, -200, 'PASS GATE', 0.4)
single(s, 'nfet', 60, -80, ('M1', 2, 0.15, 1), 'in_pass', 'drv_in', 'rf_in', 'vss',
       'small: rf_in sees 30 uA\nin power-down')
single(s, 'pfet', 360, -80, ('M2', 4, 0.18, 1), 'in_clamp', 'rf_in', 'drv_in', 'vdd',
       '2x N. Off in power-down,\nso L=0.18')
s.text(660, -200, 'INPUT PULL-DOWN', 0.4)
single(s, 'nfet', 720, -80, ('M3', 0.42, 0.15, 1), 'in_clamp', 'drv_in', 'vss', 'vss',
       'minimum size, holds drv_in\nunder 5 mV')
s.text(0, 100, 'GATE CLAMP', 0.4)
single(s, 'nfet', 60, 220, ('M4', 16, 0.15, 4), 'gate_clamp', 'gate', 'vss', 'vss',
       'holds the gate under 30 mV\nwith the drain swinging')
s.text(360, 100, 'BIAS HEADER', 0.4)
single(s, 'pfet', 420, 220, ('M5', 24, 0.18, 6), 'bias_en_b', 'bias_top', 'vdd', 'vdd',
       '100 uA with about 20 mV drop at ss_cold,\nL=0.18 keeps it under 10 nA when off')
s.text(660, 100, 'WIRES', 0.4)
for k, (net, value, note) in enumerate([('drv_in', '3f', '20 um to driver_pre at 0.15 fF/um'),
                                        ('gate', '1.5f', '10 um stub at 0.15 fF/um'),
                                        ('bias_top', '3f', '20 um to the bias branch at 0.15 fF/um')]):
    x = 720 + 0 * k
    y = 200 + 110 * k
    top, bottom = s.cap(x, y, f'CW{k + 1}', value)
    s.label(top[0], top[1], net, flip=1)
    s.label(bottom[0], bottom[1], 'vss', flip=1)
    s.text(x + 80, y - 10, note, 0.25)
s.write('pd_clamps')


def symbol(cell, left, right, top, bottom, order, inout=()):
    """box symbol; pin boxes are written in port order"""
    rows = max(len(left), len(right))
    h = 40 * rows + 20
    w = 160
    pins = {}
    for k, n in enumerate(left):
        pins[n] = (-w // 2 - 20, -h // 2 + 30 + 40 * k, 'in', 'left')
    for k, n in enumerate(right):
        pins[n] = (w // 2 + 20, -h // 2 + 30 + 40 * k, 'out', 'right')
    for k, n in enumerate(top):
        pins[n] = (0, -h // 2 - 20, 'inout', 'top')
    for k, n in enumerate(bottom):
        pins[n] = (0, h // 2 + 20, 'inout', 'bottom')
    lines = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', 'V {}', 'S {}', 'E {}']
    x0, y0 = -w // 2, -h // 2
    for a, b, c, d in ((x0, y0, -x0, y0), (-x0, y0, -x0, -y0), (-x0, -y0, x0, -y0), (x0, -y0, x0, y0)):
        lines.append(f'L 4 {a} {b} {c} {d} {{}}')
    for n in order:
        x, y, direction, side = pins[n]
        if side == 'left':
            lines.append(f'L 4 {x} {y} {x0} {y} {{}}')
            lines.append(f'T {{{n}}} {x0 + 5} {y - 6} 0 0 0.2 0.2 {{}}')
        elif side == 'right':
            lines.append(f'L 4 {-x0} {y} {x} {y} {{}}')
            lines.append(f'T {{{n}}} {-x0 - 5} {y - 6} 0 1 0.2 0.2 {{}}')
        elif side == 'top':
            lines.append(f'L 4 {x} {y} {x} {y0} {{}}')
            lines.append(f'T {{{n}}} {x - 10} {y0 + 4} 0 0 0.2 0.2 {{}}')
        else:
            lines.append(f'L 4 {x} {y} {x} {-y0} {{}}')
            lines.append(f'T {{{n}}} {x - 10} {-y0 - 18} 0 0 0.2 0.2 {{}}')
    for n in order:
        x, y, direction, side = pins[n]
        direction = 'inout' if n in inout else direction
        lines.insert(6 + order.index(n), f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={n} dir={direction}}}')
    lines.append(f'T {{@symname}} {x0} {-y0 + 25} 0 0 0.25 0.25 {{}}')
    lines.append(f'T {{@name}} {x0} {y0 - 40} 0 0 0.25 0.25 {{}}')
    with open(os.path.join(OUT, cell + '.sym'), 'w') as f:
        f.write('\n'.join(lines) + '\n')


symbol('driver_pre', ['in'], ['out'], ['vdd'], ['vss'], ['in', 'out', 'vdd', 'vss'])
symbol('driver_out', ['in'], ['out'], ['vdd'], ['vss'], ['in', 'out', 'vdd', 'vss'])
order = ['rf_in', 'drv_in', 'gate', 'bias_top', 'in_pass', 'in_clamp', 'gate_clamp', 'bias_en_b', 'vdd', 'vss']
symbol('pd_clamps', ['rf_in', 'in_pass', 'in_clamp', 'gate_clamp', 'bias_en_b'], ['drv_in', 'gate', 'bias_top'],
       ['vdd'], ['vss'], order, inout=('gate',))
