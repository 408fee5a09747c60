#!/usr/bin/env python3
# Restart section of the bias sheet
import re

# The precharge, timer and ready detector (every element right of x = 1250) are
# typed out here, and the rest of the sheet is kept as drawn in xschem.
SHEET = "xschem/abewake_bias.sch"
SECTION_X = 1250
END = re.compile(r"\} (-?[\d.]+) (-?[\d.]+) \d+ \d+ [\d.]+ [\d.]+ \{\}$")


def section_x(line):
    """x of a wire or a symbol line, None for other lines"""
    if line.startswith("N "):
        fields = line.split()
        return max(float(fields[1]), float(fields[3]))
    match = re.match(r"^C \{[^}]*\} (-?[\d.]+) ", line)
    return float(match.group(1)) if match else None


# Keep the sheet left of the section
print(f"reading {SHEET}")
lines = open(SHEET).read().split("\n")
keep = []
i = 0
while i < len(lines):
    line = lines[i]
    if line.startswith("T {"):
        j = i
        while not END.search(lines[j]):
            j += 1
        if float(END.search(lines[j]).group(1)) < SECTION_X:
            keep.extend(lines[i:j + 1])
        i = j + 1
        continue
    x = section_x(line)
    if x is None or x < SECTION_X:
        keep.append(line)
    i += 1
while keep and keep[-1] == "":
    keep.pop()

# Draw the section
FETP = 'nf=1 mult=1 ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0'
out = []
lab_n = [40]
def device(kind, name, x, y, W, L, note, nx=None, ny=None, force=False):
    sym, body, model = {'p': ('pfet3_01v8', 'VDD', 'pfet_01v8'), 'n': ('nfet3_01v8', 'VSS', 'nfet_01v8'),
                        'nl': ('nfet3_01v8_lvt', 'VSS', 'nfet_01v8_lvt')}[kind]
    out.append(f'C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} body={body} {FETP} model={model} spiceprefix=X}}')
    if note:
        if not force and (ny is None or ny > y - 60):
            nx, ny = x + 50, y + 45
        out.append(f'T {{{note}}} {nx} {ny} 0 0 0.2 0.2 {{}}')
    # gate, top and bottom pins
    return (x - 20, y), (x + 20, y - 30), (x + 20, y + 30)
def wire(x1, y1, x2, y2, lab):
    out.append(f'N {x1} {y1} {x2} {y2} {{lab={lab}}}')
def path(points, lab):
    for a, b in zip(points, points[1:]):
        wire(a[0], a[1], b[0], b[1], lab)
def pin(x, y, lab, left=True):
    lab_n[0] += 1
    out.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 {0 if left else 1} {{name=l{lab_n[0]} sig_type=std_logic lab={lab}}}')
VDDY, VSSY = -1480, -840

# Draw the reference branch, whose current sets both thresholds
g, s, d = device('p', 'MLP', 1400, -1360, 2, 2, 'reference diode PL;\n2 um long, so the\nmirror copies hold\ntheir ratio at any VDD', 1440, -1450)
path([s, (s[0], VDDY)], 'VDD')
path([g, (g[0], -1300), (d[0], -1300)], 'PL')
pl_x = d[0]
g2, d2, s2 = device('nl', 'MLL', 1400, -1250, 8, 1, 'lvt follower on NB, about 5 uA\nat the final NB; its VGS stands\nbelow MD\'s, so the resistor\nsets the current and NB\nhardly moves it', 1560, -1285, force=True)
path([d, d2], 'PL')
pin(g2[0] - 40, g2[1], 'NB'); wire(g2[0] - 40, g2[1], g2[0], g2[1], 'NB')
out.append('C {sky130_fd_pr/res_high_po.sym} 1420 -1170 0 0 {name=RLA W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}')
out.append('C {sky130_fd_pr/res_high_po.sym} 1420 -1080 0 0 {name=RLB W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}')
out.append('T {degeneration, two halves of\n0.35 x 15 um, about 27 kohm:\nthe resistor, not VDD, sets\nthe detector currents} 1560 -1150 0 0 0.2 0.2 {}')
wire(1420, -1220, 1420, -1200, 'LS')
wire(1420, -1140, 1420, -1110, 'LM')
pin(1360, -1170, 'VSS'); wire(1360, -1170, 1400, -1170, 'VSS')
pin(1360, -1080, 'VSS'); wire(1360, -1080, 1400, -1080, 'VSS')
g3, d3, s3 = device('n', 'MLE', 1400, -950, 1, 0.5, 'branch off once RDYB\nfalls, so it draws\nnothing when active', 1560, -990, force=True)
wire(1420, -1050, 1420, -980, 'LE')
path([s3, (s3[0], VSSY)], 'VSS')

# Draw the precharge detector
gp1, sp1, dp1 = device('p', 'MLP1', 1800, -1360, 0.84, 2, 'precharge detector load,\n0.42 of PL', 1840, -1450)
path([sp1, (sp1[0], VDDY)], 'VDD')
path([(pl_x, -1300), (1700, -1300), (1700, -1360), gp1], 'PL')
gd1, dd1, sd1 = device('n', 'MDET1', 1800, -1000, 4, 1, 'precharge detector, MD\'s\nsize; with MLP1 it holds NB\nnear 25 to 40 % of the\ndiode current when no\nreference comes', 1840, -990)
path([dp1, (dp1[0], -1200), dd1], 'CHG')
pin(gd1[0] - 40, gd1[1], 'NB'); wire(gd1[0] - 40, gd1[1], gd1[0], gd1[1], 'NB')
path([sd1, (sd1[0], VSSY)], 'VSS')

# Preset CHG
gc, sc, dc = device('p', 'MCHGR', 2060, -1360, 0.42, 0.15, 'presets CHG to VDD in\npower-down, so the follower\nstarts at full drive;\nminimum size, it only\nholds a gate', 2100, -1300)
path([sc, (sc[0], VDDY)], 'VDD')
pin(gc[0] - 40, gc[1], 'PDB'); wire(gc[0] - 40, gc[1], gc[0], gc[1], 'PDB')
path([dc, (dc[0], -1200)], 'CHG')
wire(dp1[0], -1200, dc[0], -1200, 'CHG')

# Draw the precharge switch and follower
gs, ss_, ds = device('p', 'MPFS', 2360, -1360, 3, 0.5, 'enables the precharge;\n0.5 um long against its\noff leakage, 3 um wide\nfor NB within 1 % in\n55 ns at ss', 2400, -1455)
path([ss_, (ss_[0], VDDY)], 'VDD')
pin(gs[0] - 40, gs[1], 'PD'); wire(gs[0] - 40, gs[1], gs[0], gs[1], 'PD')
gf, df, sf = device('nl', 'MPF', 2360, -1200, 2, 0.5, 'precharge follower, lvt,\nso CHG regulates near\n1.3 V and MLP1 stays\nsaturated at 1.62 V', 2400, -1180)
path([ds, df], 'PFD')
path([dc, (dc[0], -1200), gf], 'CHG')
path([sf, (sf[0], -1100)], 'NB')
pin(sf[0] + 40, -1100, 'NB', left=False); wire(sf[0], -1100, sf[0] + 40, -1100, 'NB')

# Draw the timer
gt, st, dt = device('p', 'MLP3', 2700, -1360, 0.5, 2, 'timer current, a quarter\nof PL', 2740, -1455)
path([st, (st[0], VDDY)], 'VDD')
path([(1700, -1300), (1700, -1420), (2660, -1420), (2660, -1360), gt], 'PL')
gr, dr, sr = device('n', 'MTR', 2700, -960, 0.42, 0.5, 'holds T low while\nthe precharge runs', 2740, -930)
path([dt, dr], 'T')
path([sr, (sr[0], VSSY)], 'VSS')
path([(dc[0], -1200), (dc[0], -900), (2640, -900), (2640, -960), gr], 'CHG')
gh, sh, dh = device('p', 'MTH', 2960, -1360, 0.42, 0.5, 'latches T high\nonce RDYB falls', 3000, -1300)
path([sh, (sh[0], VDDY)], 'VDD')
path([dh, (dh[0], -1200), (dt[0], -1200)], 'T')
gk, dk, sk = device('n', 'MCT', 2960, -1000, 5, 2, 'timer capacitor, about 85 fF:\nready waits about 25 ns after\nthe precharge ends, longer\nthan NB takes to fall from the\nprecharge\'s overshoot when\nno reference comes', 3000, -990)
path([dk, (dk[0] + 30, dk[1]), (sk[0] + 30, sk[1]), sk], 'VSS')
path([sk, (sk[0], VSSY)], 'VSS')
path([gk, (gk[0], -1080), (dt[0], -1080)], 'T')

# Draw the ready detector
gq, sq, dq = device('p', 'MRST', 3260, -1360, 0.42, 0.15, 'resets RDYB to VDD in\npower-down; minimum size', 3300, -1300)
path([sq, (sq[0], VDDY)], 'VDD')
pin(gq[0] - 40, gq[1], 'PDB'); wire(gq[0] - 40, gq[1], gq[0], gq[1], 'PDB')
g2p, s2p, d2p = device('p', 'MLP2', 3520, -1360, 1, 2, 'ready detector load,\nhalf of PL', 3560, -1455)
path([s2p, (s2p[0], VDDY)], 'VDD')
path([(2660, -1420), (3480, -1420), (3480, -1360), g2p], 'PL')
ge, de, se = device('n', 'MEN', 3520, -1100, 1, 0.5, 'enables the ready\ndetector once the\ntimer has run', 3560, -1095)
path([dq, (dq[0], -1230), (d2p[0], -1230)], 'RDYB')
path([d2p, de], 'RDYB')
path([(dt[0], -1080), (dt[0], -1100)], 'T')
wire(dt[0], -1100, ge[0], ge[1], 'T')
g2d, d2d, s2d = device('n', 'MDET2', 3520, -960, 4, 1, 'ready detector, MD\'s size:\ntrips near 45 % of the\ndiode current at tt\n(34 to 52 % over corners)', 3560, -950)
path([se, d2d], 'DX')
pin(g2d[0] - 40, g2d[1], 'NB'); wire(g2d[0] - 40, g2d[1], g2d[0], g2d[1], 'NB')
path([s2d, (s2d[0], VSSY)], 'VSS')

# Draw the RDY inverter
gip, sip, dip = device('p', 'MRDYP', 3800, -1200, 1, 0.5, 'inverter to RDY; 0.5 um\nlong against its leakage\nin power-down', 3840, -1310)
gin, din, sin_ = device('n', 'MRDYN', 3800, -1000, 0.5, 0.15, 'inverter to RDY', 3840, -945)
path([sip, (sip[0], VDDY)], 'VDD')
path([sin_, (sin_[0], VSSY)], 'VSS')
path([dip, (dip[0], -1100), din], 'RDY')
path([(d2p[0], -1230), (3760, -1230), (3760, -1100)], 'RDYB')
path([gip, (3780, -1100), gin], 'RDYB')
wire(3760, -1100, 3780, -1100, 'RDYB')
out.append(f'C {{devices/opin.sym}} 3920 -1100 0 0 {{name=p9 lab=RDY}}')
wire(dip[0], -1100, 3920, -1100, 'RDY')
# Take RDYB back to the branch switch and the timer latch
path([(3760, -1100), (3760, -870), (2920, -870), (1360, -870), (1360, -950), g3], 'RDYB')
path([(2920, -870), (2920, -1360), gh], 'RDYB')

# Name the inner nets
for k, (x, y, r, lab) in enumerate([(2200, -1420, 0, 'PL'), (1420, -1210, 3, 'LS'), (1420, -1125, 3, 'LM'), (1420, -1015, 3, 'LE'), (1950, -1200, 0, 'CHG'),
                                    (2380, -1280, 3, 'PFD'), (2720, -1150, 3, 'T'), (3400, -1230, 0, 'RDYB'), (3540, -1030, 3, 'DX')]):
    out.append(f'C {{devices/lab_wire.sym}} {x} {y} {r} 0 {{name=l{70 + k} sig_type=std_logic lab={lab}}}')

# Draw the rails
pin(1340, VDDY, 'VDD'); wire(1340, VDDY, 3820, VDDY, 'VDD')
pin(1340, VSSY, 'VSS'); wire(1340, VSSY, 3820, VSSY, 'VSS')
# Split every wire at the ends of the wires that meet it midway
def split(lines):
    wires = [l for l in lines if l.startswith('N ')]
    rest = [l for l in lines if not l.startswith('N ')]
    segs = []
    for l in wires:
        f = l.split()
        segs.append((float(f[1]), float(f[2]), float(f[3]), float(f[4]), l[l.index('{'):]))
    changed = True
    while changed:
        changed = False
        ends = {(a, b) for s_ in segs for (a, b) in ((s_[0], s_[1]), (s_[2], s_[3]))}
        for k, (x1, y1, x2, y2, lab) in enumerate(segs):
            for (a, b) in ends:
                inside = (x1 == x2 == a and min(y1, y2) < b < max(y1, y2)) or (y1 == y2 == b and min(x1, x2) < a < max(x1, x2))
                if inside:
                    segs[k:k + 1] = [(x1, y1, a, b, lab), (a, b, x2, y2, lab)]
                    changed = True
                    break
            if changed:
                break
    fmt = lambda v: str(int(v)) if v == int(v) else str(v)
    return rest, [f'N {fmt(a)} {fmt(b)} {fmt(c)} {fmt(d)} {lab}' for a, b, c, d, lab in segs]

# Spread the columns so that each note has room beside its device
def shift(x):
    for lo, hi, dx in [(1250, 1600, 0), (1600, 1980, 300), (1980, 2250, 500), (2250, 2560, 700), (2560, 2860, 900),
                       (2860, 3180, 1100), (3180, 3440, 1300), (3440, 3700, 1500), (3700, 4100, 1700)]:
        if lo <= x < hi:
            return x + dx
    return x


def moved(line):
    fields = line.split(" ")
    if line.startswith("N "):
        fields[1] = str(int(shift(float(fields[1]))))
        fields[3] = str(int(shift(float(fields[3]))))
        return " ".join(fields)
    match = re.match(r"^([CT] \{[^}]*\} )(-?[\d.]+)( .*)$", line, re.S)
    return match.group(1) + str(int(shift(float(match.group(2))))) + match.group(3)


# Write the sheet
parts, wires = split(out)
section = [moved(line) for line in parts + wires]
open(SHEET, "w").write("\n".join(keep + section) + "\n")
print(f"wrote {SHEET}: {len(section)} elements in the restart section")
