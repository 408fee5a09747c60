#!/usr/bin/env python3
# Type out the abewake_bias and abewake_clamp schematics
import os
import sys

FET_ATTR = ('mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


class Sheet:
    def __init__(self):
        self.wires, self.comps, self.texts = [], [], []
        self.nlab = 0

    def wire(self, x1, y1, x2, y2, lab):
        if (x2, y2) < (x1, y1):
            x1, y1, x2, y2 = x2, y2, x1, y1
        self.wires.append(f'N {x1} {y1} {x2} {y2} {{lab={lab}}}')

    def path(self, lab, *pts):
        for (a, b) in zip(pts, pts[1:]):
            self.wire(a[0], a[1], b[0], b[1], lab)

    def fet(self, kind, name, x, y, W, L, nf=1):
        self.comps.append(f'C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} '
                          f'{FET_ATTR} model={kind} spiceprefix=X}}')

    def lab(self, x, y, lab, right=False):
        self.nlab += 1
        self.comps.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} '
                          f'{{name=l{self.nlab} sig_type=std_logic lab={lab}}}')

    def pin(self, kind, n, x, y, lab, flip=False):
        self.comps.append(f'C {{devices/{kind}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{n} lab={lab}}}')

    def text(self, s, x, y, size=0.2):
        self.texts.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')

    def write(self, path, pins):
        with open(path, 'w') as f:
            f.write('v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n')
            for t in self.texts:
                f.write(t + '\n')
            for w in self.wires:
                f.write(w + '\n')
            for p in pins:
                f.write(p + '\n')
            for c in self.comps:
                f.write(c + '\n')


def rail(sheet, lab, y, xs):
    xs = sorted(set(xs))
    sheet.path(lab, *[(x, y) for x in xs])


def bias(path):
    s = Sheet()
    top, bot = -640, -40
    pfy, nfy = -480, -200
    xoff, xpb, xvc = 1020, 1220, 1740
    s.text('abewake_bias', 120, -760, 0.6)
    s.text('typed out by typeout_bias_clamp.py; change the script, then run it', 120, -700)

    # PD inverter
    s.fet('pfet_01v8', 'MINVP', 240, pfy, 1, 0.5)
    s.fet('nfet_01v8', 'MINVN', 240, nfy, 0.5, 0.5)
    s.text('PD inverter, L 0.5 um: off, it\nleaks 0.2 nA at ff_hot (57 nA at 0.15)', 290, pfy + 30)
    s.text('PD inverter, only gates load PDB', 290, nfy + 30)
    s.path('PDB', (260, pfy + 30), (260, -340), (260, nfy - 30))
    s.path('PD', (220, pfy), (220, -340), (220, nfy))
    s.wire(140, -340, 220, -340, 'PD')
    s.wire(260, -340, 340, -340, 'PDB')

    # reference diode
    s.fet('nfet_01v8', 'MD', 600, nfy, 4, 1)
    s.text('reference diode, one NB unit\nabout 4.3 uA at tt', 650, nfy + 30)
    s.path('IBIAS', (580, nfy), (580, -280), (620, -280))
    s.path('IBIAS', (620, nfy - 30), (620, -280), (620, -340))
    s.path('IBIAS', (520, -340), (620, -340), (780, -340))

    # transmission gate to the mirror gate line
    s.fet('pfet_01v8', 'MTGP', 760, -420, 2, 0.15)
    s.fet('nfet_01v8', 'MTGN', 760, -260, 2, 0.15)
    s.text('MTGP, MTGN: gate from the diode to NB\nboth halves, because NB sits near 0.65 to 0.7 V', 700, -560)
    s.lab(740, -420, 'PD')
    s.lab(740, -260, 'PDB')
    s.wire(780, -420, 860, -420, 'VDD')
    s.wire(780, -260, 860, -260, 'VSS')
    s.lab(860, -420, 'VDD', right=True)
    s.lab(860, -260, 'VSS', right=True)
    s.path('IBIAS', (780, -390), (780, -340), (780, -290))
    s.path('NB', (780, -450), (940, -450), (940, -340))
    s.path('NB', (780, -230), (940, -230), (940, -340))

    # NB pull-down in power-down
    s.fet('nfet_01v8', 'MNBOFF', xoff, nfy, 1, 0.15)
    s.text('NB to VSS in power-down\nturns every mirror off', xoff + 50, nfy + 30)
    s.lab(xoff - 20, nfy, 'PD')
    s.path('NB', (940, -340), (xoff + 20, -340), (xoff + 20, nfy - 30))
    s.wire(xoff + 20, -340, xoff + 100, -340, 'NB')

    # PB and VC legs
    for leg, x, dl, dw, reason_n, reason_d, reason_off in (
            ('PB', xpb, 1, 4, 'one NB unit into the PB diode',
             'PB diode, drives two\nreplica source gates', 'PB to VDD in power-down'),
            ('VC', xvc, 2, 1, 'one NB unit into the VC diode',
             'narrow and long, so VC holds\nthe replica drain near VDD - 0.3 V',
             'VC to VDD in power-down')):
        s.fet('pfet_01v8', f'M{leg}D', x, pfy, dw, dl)
        s.fet('nfet_01v8', f'M{leg}N', x, nfy, 4, 1)
        s.fet('pfet_01v8', f'M{leg}OFF', x + 260, pfy, 1, 0.15)
        s.text(reason_d, x + 50, pfy + 30)
        s.text(reason_n, x + 50, nfy + 30)
        s.text(reason_off, x + 310, pfy + 30)
        s.path(leg, (x - 20, pfy), (x - 20, -400), (x + 20, -400))
        s.path(leg, (x + 20, pfy + 30), (x + 20, -400), (x + 20, -340), (x + 20, nfy - 30))
        s.path(leg, (x + 20, -340), (x + 280, -340), (x + 280, pfy + 30))
        s.wire(x + 280, -340, x + 360, -340, leg)
        s.lab(x - 20, nfy, 'NB')
        s.lab(x + 240, pfy, 'PDB')

    # body ties and rails
    vdd_taps = (260, xpb + 20, xpb + 280, xvc + 20, xvc + 280)
    vss_taps = (260, 620, xoff + 20, xpb + 20, xvc + 20)
    for x in vdd_taps:
        s.wire(x, pfy, x, pfy - 30, 'VDD')
        s.wire(x, pfy - 30, x, top, 'VDD')
    for x in vss_taps:
        s.wire(x, nfy, x, nfy + 30, 'VSS')
        s.wire(x, nfy + 30, x, bot, 'VSS')
    rail(s, 'VDD', top, (120,) + vdd_taps)
    rail(s, 'VSS', bot, (120,) + vss_taps)

    pins = []
    for n, (kind, x, y, lab, flip) in enumerate((
            ('iopin', 120, top, 'VDD', True),
            ('iopin', 120, bot, 'VSS', True),
            ('iopin', 520, -340, 'IBIAS', True),
            ('ipin', 140, -340, 'PD', False),
            ('opin', 340, -340, 'PDB', False),
            ('opin', xoff + 100, -340, 'NB', False),
            ('opin', xpb + 360, -340, 'PB', False),
            ('opin', xvc + 360, -340, 'VC', False)), 1):
        pins.append(f'C {{devices/{kind}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{n} lab={lab}}}')
    s.write(path, pins)


def clamp(path):
    s = Sheet()
    top, bot = -560, -40
    pfy, nfy = -440, -200
    s.text('abewake_clamp', 120, -680, 0.6)
    s.text('typed out by typeout_bias_clamp.py; change the script, then run it', 120, -620)

    # pull-ups to VDD, held off by PDB while active
    for i, (name, node, off) in enumerate((('SPG', 'PG', 'load'), ('SPGO', 'PGO', 'M3'),
                                            ('SINV', 'INV', 'M5 and M4'))):
        x = 280 + 260 * i
        s.fet('pfet_01v8', name, x, pfy, 1, 0.15)
        s.text(f'{node} to VDD in power-down, {off} off\nminimum size, it only holds a gate', x + 50, pfy + 30)
        s.lab(x - 20, pfy, 'PDB')
        s.wire(x + 20, pfy, x + 20, pfy - 30, 'VDD')
        s.wire(x + 20, pfy - 30, x + 20, top, 'VDD')
        s.path(node, (x + 20, pfy + 30), (x + 20, -320), (x + 80, -320))

    # pull-downs to VSS, held off by PD while active
    for i, (name, node, off) in enumerate((('SGN', 'GN', 'M1 and M2'), ('SLOOP', 'LOOP', 'M7'))):
        x = 1060 + 260 * i
        s.fet('nfet_01v8', name, x, nfy, 1, 0.15)
        s.text(f'{node} to VSS in power-down, {off} off\nminimum size, it only holds a gate', x + 50, nfy + 30)
        s.lab(x - 20, nfy, 'PD')
        s.wire(x + 20, nfy, x + 20, nfy + 30, 'VSS')
        s.wire(x + 20, nfy + 30, x + 20, bot, 'VSS')
        s.path(node, (x + 20, nfy - 30), (x + 20, -280), (x + 80, -280))

    rail(s, 'VDD', top, [120, 300, 560, 820])
    rail(s, 'VSS', bot, [120, 1080, 1340])

    pins = []
    for n, (kind, x, y, lab, flip) in enumerate((
            ('iopin', 120, top, 'VDD', True),
            ('iopin', 120, bot, 'VSS', True),
            ('iopin', 360, -320, 'PG', False),
            ('iopin', 620, -320, 'PGO', False),
            ('iopin', 880, -320, 'INV', False),
            ('iopin', 1140, -280, 'GN', False),
            ('iopin', 1400, -280, 'LOOP', False),
            ('ipin', 160, -280, 'PD', False),
            ('ipin', 160, -320, 'PDB', False)), 1):
        pins.append(f'C {{devices/{kind}.sym}} {x} {y} 0 {1 if flip else 0} {{name=p{n} lab={lab}}}')
    s.write(path, pins)


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for name, draw in (('abewake_bias', bias), ('abewake_clamp', clamp)):
        print(f'typing out {out}/{name}.sch')
        draw(f'{out}/{name}.sch')
