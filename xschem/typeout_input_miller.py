#!/usr/bin/env python3
# Type out the abewake_input and abewake_miller schematics
import os
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET_EXTRA = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
             "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
             "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0")


class Sheet:
    def __init__(self):
        self.ports = []
        self.lines = []
        self.label_count = 0

    def port(self, kind, x, y, net, rot=0, flip=0):
        self.ports.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {flip} "
                          f"{{name=p{len(self.ports) + 1} lab={net}}}")

    def text(self, s, x, y, size=0.2, rot=0, flip=0):
        self.lines.append(f"T {{{s}}} {x} {y} {rot} {flip} {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def bus(self, points, net):
        """Wire through a list of collinear points, split at every point so each T joint is an end point."""
        points = sorted(set(points))
        for a, b in zip(points, points[1:]):
            self.wire(a[0], a[1], b[0], b[1], net)

    def label(self, x, y, net, flip=0, rot=0):
        self.label_count += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} "
                          f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def fet(self, sym, name, x, y, w, l, nf, body):
        model = sym
        self.lines.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} "
                          f"mult=1 {FET_EXTRA} model={model} spiceprefix=X}}")
        # body: short stub to the right and a label
        self.wire(x + 20, y, x + 120, y, body)
        self.label(x + 120, y, body, flip=1)

    def res(self, name, x, y, w, l, rot=0, flip=0):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} {rot} {flip} "
                          f"{{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}")

    def cap(self, name, x, y, w, l, rot=0):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} {rot} 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEADER)
            for line in self.ports + self.lines:
                f.write(line + "\n")


def input_stage(path):
    s = Sheet()
    s.text("abewake_input", -520, -1100, 0.8)
    s.text("typed out by typeout_input_miller.py; change the script, then run it", -520, -980, 0.3)
    s.text("degenerated lvt pair, PMOS load on PG, follower F1 from MIR to PG", -520, -1030, 0.4)

    # ports in netlist order
    for i, (kind, net) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"),
                                     ("ipin", "INN"), ("opin", "DRV"), ("opin", "MIR"),
                                     ("iopin", "PG"), ("ipin", "NB")]):
        s.port(kind, -440, -900 + 40 * i, net)

    pair_a = [("M1A", 0), ("M1B", 240), ("M1C", 480), ("M1D", 720)]
    pair_b = [("M2A", 1080), ("M2B", 1320), ("M2C", 1560), ("M2D", 1800)]
    load_a = [("ML1A", 240), ("ML1B", 480)]
    load_b = [("ML2A", 1320), ("ML2B", 1560)]
    tails = [("MT1", 500), ("MT2", 740), ("MT3", 980), ("MT4", 1220), ("MT5", 1460)]
    y_load, y_pair, y_res, y_tail = -760, -560, -360, -160
    x_f1, x_cap = 2160, 2020
    sinks = [("MF1S1", 2160), ("MF1S2", 2400)]

    # PMOS load
    for name, x in load_a + load_b:
        s.fet("pfet_01v8", name, x, y_load, 12, 2, 1, "VDD")
        s.label(x - 20, y_load, "PG")
        s.text("load, 12/2: 48 um2 a side\nfor matching, VSG near\n1.2 V at ss_cold",
               x - 20, y_load - 140)
    vdd_bus = [(x + 20, -810) for _, x in load_a + load_b] + [(x_f1 + 20, -810)]
    for x, y in vdd_bus:
        s.wire(x, y, x, y + 20 if x != x_f1 + 20 else y_pair - 30, "VDD")
    s.bus(vdd_bus, "VDD")
    s.label(260, -810, "VDD")

    # input pair, one side per mirror branch
    for side, devices, gate, drain, source in [("INP", pair_a, "INP", "DRV", "SA"),
                                               ("INN", pair_b, "INN", "MIR", "SB")]:
        for name, x in devices:
            s.fet("nfet_01v8_lvt", name, x, y_pair, 5, 2, 1, "VSS")
            s.label(x - 20, y_pair, gate)
            s.wire(x + 20, y_pair - 30, x + 20, -660, drain)
            s.wire(x + 20, y_pair + 30, x + 20, -500, source)
            s.text(f"pair, 4 x 5/2 on {side}:\n40 um2 for 1.2 mV sigma", x - 20, y_pair + 80)
    for devices, loads, drain, x_res in [(pair_a, load_a, "DRV", 380), (pair_b, load_b, "MIR", 1440)]:
        for _, x in loads:
            s.wire(x + 20, y_load + 30, x + 20, -660, drain)
        points = [(x + 20, -660) for _, x in devices]
        if drain == "MIR":
            points.append((x_cap, -660))
        s.bus(points, drain)
        s.bus([(x + 20, -500) for _, x in devices] + [(x_res, -500)], "SA" if drain == "DRV" else "SB")
    s.label(20, -660, "DRV")
    s.label(740, -500, "SA", flip=1)
    s.label(1100, -500, "SB")
    s.label(1100, -660, "MIR")

    # degeneration, SA on P at the top and TAIL on M at the bottom
    for name, x, node in [("RDA", 380, "SA"), ("RDB", 1440, "SB")]:
        s.res(name, x, y_res, 1.41, 18)
        s.wire(x, y_res - 30, x, -500, node)
        s.wire(x, y_res + 30, x, -220, "TAIL")
        s.wire(x - 20, y_res, x - 40, y_res, "VSS")
        s.label(x - 40, y_res, "VSS")
        s.text("degeneration, 1.41/18, 4.4 kohm:\n45 mV at balance; 0.35 um wide\nstrips set most of the offset",
               x - 300, y_res - 80)

    # tail
    for name, x in tails:
        s.fet("nfet_01v8", name, x, y_tail, 4, 1, 1, "VSS")
        s.label(x - 20, y_tail, "NB")
        s.wire(x + 20, y_tail - 30, x + 20, -220, "TAIL")
        s.wire(x + 20, y_tail + 30, x + 20, -100, "VSS")
        s.text("tail, 1 of 5 NB units\n(21 uA), W/L 4: Vdsat\n0.15 V at ss_cold", x - 20, -70)
    s.bus([(380, -220), (1440, -220)] + [(x + 20, -220) for _, x in tails], "TAIL")
    s.label(380, -220, "TAIL")

    # follower F1 and its two sinks
    s.wire(x_cap, -660, x_cap, y_pair, "MIR")
    s.wire(x_cap, y_pair, x_cap, -430, "MIR")
    s.wire(x_cap, y_pair, x_f1 - 20, y_pair, "MIR")
    s.fet("nfet_01v8_lvt", "MF1", x_f1, y_pair, 8, 1, 2, "VSS")
    s.text("F1, 8/1 nf=2: MIR one lvt VGS\nabove PG, gm well above\nthe load's at 8.6 uA",
           x_f1 + 160, y_pair - 40)
    s.cap("CMIR", x_cap, -400, 20, 20)
    s.wire(x_cap, -370, x_cap, -340, "VSS")
    s.label(x_cap, -340, "VSS")
    s.text("MIR damping, 0.8 pF: the\nF1 loop peaked 7 dB\nwith 0.2 pF", x_cap - 220, -420)
    s.wire(x_f1 + 20, y_pair + 30, x_f1 + 20, -220, "PG")
    s.bus([(x + 20, -220) for _, x in sinks], "PG")
    s.label(x_f1 + 20 + 240, -220, "PG", flip=1)
    for name, x in sinks:
        s.fet("nfet_01v8", name, x, y_tail, 4, 1, 1, "VSS")
        s.label(x - 20, y_tail, "NB")
        s.wire(x + 20, y_tail - 30, x + 20, -220, "PG")
        s.wire(x + 20, y_tail + 30, x + 20, -100, "VSS")
        s.text("F1 sink, 1 of 2 NB\nunits (8.6 uA in F1)", x - 20, -70)
    s.bus([(x + 20, -100) for _, x in tails + sinks], "VSS")
    s.label(520, -100, "VSS")
    s.write(path)


def miller(path):
    s = Sheet()
    s.text("abewake_miller", 0, -500, 0.8)
    s.text("typed out by typeout_input_miller.py; change the script, then run it", 0, -380, 0.3)
    s.text("Miller compensation with a nulling resistor", 0, -430, 0.4)

    # ports in netlist order
    s.port("ipin", 40, -120, "DRV")
    s.port("iopin", 300, -340, "COMP")
    s.port("iopin", 560, -120, "OUT")
    s.port("iopin", 100, -200, "VSS", flip=1)

    # Rz from DRV up to COMP, body on VSS
    s.res("RZ", 200, -200, 0.35, 5)
    s.wire(40, -120, 200, -120, "DRV")
    s.wire(200, -120, 200, -170, "DRV")
    s.wire(180, -200, 100, -200, "VSS")
    s.text("about 6 kohm: zero into\nthe left half plane near\nthe output pole", 40, -60)

    # Cc from COMP down to OUT, bottom plate on OUT
    s.cap("CC", 400, -200, 28, 28)
    s.wire(200, -230, 200, -280, "COMP")
    s.wire(200, -280, 300, -280, "COMP")
    s.wire(300, -280, 400, -280, "COMP")
    s.wire(300, -280, 300, -340, "COMP")
    s.wire(400, -280, 400, -230, "COMP")
    s.wire(400, -170, 400, -120, "OUT")
    s.wire(400, -120, 560, -120, "OUT")
    s.text("about 1.58 pF: margin kept with\nthe drawn wiring on INV and GN\nbottom plate on OUT", 360, -60)
    s.write(path)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for name, draw in (("abewake_input", input_stage), ("abewake_miller", miller)):
        print(f"typing out {out}/{name}.sch")
        draw(f"{out}/{name}.sch")
