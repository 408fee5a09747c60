#!/usr/bin/env python3
# Type out the abewake_output schematic
import os
import sys

FET_TAIL = ('mult=1 '
            'ad="\'int((nf+1)/2) * W/nf * 0.29\'" '
            'pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" '
            'ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" '
            'sa=0 sb=0 sd=0')

out = []
labels = [0]


def text(s, x, y, size=0.2):
    out.append(f'T {{{s}}} {x} {y} 0 0 {size} {size} {{}}')


def wire(x1, y1, x2, y2, net):
    out.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')


def lab(x, y, net, right=True):
    labels[0] += 1
    flip = 1 if right else 0
    out.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {flip} '
               f'{{name=l{labels[0]} sig_type=std_logic lab={net}}}')


def fet(kind, name, x, y, L, W, nf, d, g, s, b, pins=True, why=None, why_dx=30):
    """Place a MOSFET; label pins named in `pins` (set of D G S B) or all."""
    sym = {'n': 'nfet_01v8', 'nl': 'nfet_01v8_lvt', 'p': 'pfet_01v8'}[kind]
    out.append(f'C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 '
               f'{{name={name} L={L} W={W} nf={nf} {FET_TAIL} '
               f'model={sym} spiceprefix=X}}')
    top, bot = (y - 30, y + 30)
    if kind == 'p':
        pos = {'S': (x + 20, top), 'D': (x + 20, bot)}
    else:
        pos = {'D': (x + 20, top), 'S': (x + 20, bot)}
    pos['G'] = (x - 20, y)
    pos['B'] = (x + 20, y)
    nets = {'D': d, 'G': g, 'S': s, 'B': b}
    if pins is True:
        pins = 'DGSB'
    for p in pins:
        px, py = pos[p]
        if p == 'B':
            # body label sits on a short stub to the right
            wire(px, py, px + 80, py, nets[p])
            lab(px + 80, py, nets[p])
        else:
            lab(px, py, nets[p], right=(p != 'G'))
    if why:
        text('\n'.join(why), x + why_dx, y + 45)
    return pos


def main():
    out.append('v {xschem version=3.4.5 file_version=1.2}')
    for k in 'GKVSE':
        out.append(f'{k} {{}}')
    text('abewake_output', -140, -840, 0.6)
    text('typed out by typeout_output.py; change the script, then run it', -140, -730)
    text('output stage: F2 follower, push-pull M3 and M2, replica loop', -140, -780, 0.3)

    # ports, in subcircuit order
    ports = [('VDD', 'iopin'), ('VSS', 'iopin'), ('DRV', 'ipin'), ('MIR', 'ipin'),
             ('OUT', 'opin'), ('PGO', 'iopin'), ('INV', 'iopin'), ('GN', 'iopin'),
             ('LOOP', 'iopin'), ('NB', 'ipin'), ('PB', 'ipin'), ('VC', 'ipin')]
    for i, (p, kind) in enumerate(ports):
        out.append(f'C {{devices/{kind}.sym}} -100 {-660 + 40 * i} 0 0 {{name=p{i + 1} lab={p}}}')

    # F2 follower and its two sinks
    fet('nl', 'MF2', 200, -560, 1, 8, 2, 'VDD', 'DRV', 'PGO', 'VSS', pins='DGB',
        why=['copy of F1: PGO = PG', 'when DRV = MIR'])
    fet('n', 'MF2S1', 200, -220, 1, 4, 1, 'PGO', 'NB', 'VSS', 'VSS', pins='GSB',
        why=['two NB units, as F1'])
    fet('n', 'MF2S2', 440, -220, 1, 4, 1, 'PGO', 'NB', 'VSS', 'VSS', pins='GSB',
        why=['matches MF2S1'])
    wire(220, -530, 220, -300, 'PGO')
    wire(220, -300, 220, -250, 'PGO')
    wire(220, -300, 460, -300, 'PGO')
    wire(460, -300, 460, -250, 'PGO')
    lab(220, -300, 'PGO', right=False)

    # diode M5 and inverter M6 on SRC
    fet('p', 'M5', 540, -640, 0.35, 10, 2, 'INV', 'INV', 'VDD', 'VDD', pins='SB',
        why=['wide and short, weak inversion:', 'INV - SRC = 0.25 V at ss_cold'])
    wire(560, -610, 560, -540, 'INV')
    wire(500, -540, 560, -540, 'INV')
    wire(500, -640, 500, -540, 'INV')
    wire(500, -640, 520, -640, 'INV')
    wire(560, -540, 560, -450, 'INV')
    lab(560, -540, 'INV')
    fet('nl', 'M6', 540, -420, 1, 2, 1, 'INV', 'DRV', 'SRC', 'VSS', pins='GSB',
        why=['half of M6RA + M6RB:', '2 uA at balance'])

    # mirror M4 into diode M1
    fet('p', 'M4', 780, -640, 0.35, 10, 2, 'GN', 'INV', 'VDD', 'VDD', pins='GSB',
        why=['matches M5'])
    wire(800, -610, 800, -280, 'GN')
    wire(800, -280, 800, -250, 'GN')
    wire(740, -280, 800, -280, 'GN')
    wire(740, -280, 740, -220, 'GN')
    wire(740, -220, 760, -220, 'GN')
    lab(800, -280, 'GN')
    fet('n', 'M1', 780, -220, 0.5, 2, 1, 'GN', 'GN', 'VSS', 'VSS', pins='SB',
        why=['diode for M2'])

    # output pair M3 and M2
    fet('p', 'M3', 1040, -640, 0.5, 10, 2, 'OUT', 'PGO', 'VDD', 'VDD', pins='GSB',
        why=['short L: 112 uA at ss_cold with', 'PGO near 0.15 V, about 31 uA', 'at balance'])
    fet('n', 'M2', 1040, -220, 0.5, 24, 12, 'OUT', 'GN', 'VSS', 'VSS', pins='GSB',
        why=['12 x M1: 25 uA at balance,', 'Vdsat under 0.2 V at 148 uA'])
    wire(1060, -610, 1060, -420, 'OUT')
    wire(1060, -420, 1060, -250, 'OUT')
    lab(1060, -420, 'OUT')

    # replica source MPB1, MPB2 into X
    fet('p', 'MPB1', 1320, -640, 1, 4, 1, 'X', 'PB', 'VDD', 'VDD', pins='GSB',
        why=['two PB units: 8.6 uA into X'])
    fet('p', 'MPB2', 1540, -640, 1, 4, 1, 'X', 'PB', 'VDD', 'VDD', pins='GSB',
        why=['matches MPB1'])
    wire(1340, -610, 1340, -540, 'X')
    wire(1340, -540, 1560, -540, 'X')
    wire(1560, -610, 1560, -540, 'X')
    wire(1340, -540, 1340, -450, 'X')
    wire(1560, -540, 1560, -450, 'X')
    wire(1560, -540, 1680, -540, 'X')
    wire(1680, -540, 1800, -540, 'X')
    wire(1800, -540, 1800, -450, 'X')
    lab(1680, -540, 'X')

    # replica M6RA, M6RB on MIR
    fet('nl', 'M6RA', 1320, -420, 1, 2, 1, 'X', 'MIR', 'SRC', 'VSS', pins='GB',
        why=['two copies of M6: 4.3 uA', 'sets the quiescent current', 'by ratio'])
    fet('nl', 'M6RB', 1540, -420, 1, 2, 1, 'X', 'MIR', 'SRC', 'VSS', pins='GB',
        why=['matches M6RA'])
    wire(1340, -390, 1340, -330, 'SRC')
    wire(1340, -330, 1560, -330, 'SRC')
    wire(1560, -390, 1560, -330, 'SRC')
    wire(1340, -330, 1340, -250, 'SRC')
    lab(1560, -330, 'SRC')

    # M7 sinks SRC
    fet('n', 'M7', 1320, -220, 0.5, 4, 1, 'SRC', 'LOOP', 'VSS', 'VSS', pins='GSB',
        why=['sinks SRC under the loop'])

    # common gate MCG, LOOP sink MLS, compensation
    fet('p', 'MCG', 1780, -420, 0.5, 4, 1, 'LOOP', 'VC', 'X', 'VDD', pins='GB',
        why=['holds X near VDD - 0.3 V,', 'passes the rest of the', 'PB current to LOOP'])
    wire(1800, -390, 1800, -300, 'LOOP')
    wire(1800, -300, 1800, -250, 'LOOP')
    wire(1800, -300, 2040, -300, 'LOOP')
    wire(2040, -300, 2040, -250, 'LOOP')
    lab(1800, -300, 'LOOP', right=False)
    fet('n', 'MLS', 1780, -220, 1, 4, 1, 'LOOP', 'NB', 'VSS', 'VSS', pins='GSB',
        why=['one NB unit: M6R carries', '8.6 - 4.3 uA'])
    out.append('C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -220 0 0 '
               '{name=CLOOP model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}')
    wire(2040, -190, 2040, -140, 'VSS')
    lab(2040, -140, 'VSS')
    text('0.13 pF: replica loop phase\nmargin 74 to 76 deg', 2070, -125)

    return '\n'.join(out) + '\n'


if __name__ == '__main__':
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    print(f'typing out {folder}/abewake_output.sch')
    with open(f'{folder}/abewake_output.sch', 'w') as sheet:
        sheet.write(main())
