#!/usr/bin/env python3
"""Types out the regular leaf schematics: coarse_string, fine_string and cal_mux."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

# rppd: contact 70e-6/w ohm in all, body 260 ohm/sq on w + 6 nm
RPPD_SHEET = 260.0
RPPD_CONTACTS = 70e-6
RPPD_DW = 6e-9

# coarse unit: 32 units carry about 47 uA from the 1.5 V reference
COARSE_W = 2.0e-6
COARSE_L = 7.5e-6
# fine unit: 32 R is about 0.92 MOhm at typical, so at least 0.83 MOhm at bcs
FINE_W = 0.5e-6
FINE_L = 55.6e-6

# transmission gates: NMOS and PMOS of about equal on-resistance at mid-rail
TG_NW, TG_NL = "1u", "0.45u"
TG_PW, TG_PL = "2.5u", "0.4u"


def rppd_ohm(w, l):
    return RPPD_CONTACTS / w + RPPD_SHEET * l / (w + RPPD_DW)


def length_for(ohm, w):
    """rppd length giving ohm at width w, rounded to the 5 nm grid."""
    l = (ohm - RPPD_CONTACTS / w) * (w + RPPD_DW) / RPPD_SHEET
    return round(l / 5e-9) * 5e-9


def um(value):
    return f"{value * 1e6:.3f}u"


class Sheet:
    """An xschem schematic whose devices connect through net labels."""

    def __init__(self, name):
        self.name = name
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = {}
        self.pins = 0

    def _name(self, prefix):
        self.count[prefix] = self.count.get(prefix, 0) + 1
        return f"{prefix}{self.count[prefix]}"

    def label(self, x, y, net, right):
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name={self._name('l')} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, net, kind):
        y = 40 * self.pins
        self.pins += 1
        self.lines.append(f"C {{devices/{kind}.sym}} -400 {y} 0 0 {{name={self._name('p')} lab={net}}}")

    def mos(self, kind, x, y, d, g, s, b, w, l):
        name = self._name("M")
        model = f"sg13_hv_{kind}"
        self.lines.append(
            f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} l={l} w={w} ng=1 m=1 model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.label(x - 20, y, g, False)
        self.label(x + 20, y - 30, top, True)
        self.label(x + 20, y + 30, bottom, True)
        self.label(x + 20, y, b, True)

    def tgate(self, x, y, a, b, en, enb):
        self.mos("nmos", x, y, a, en, b, "VSS", TG_NW, TG_NL)
        self.mos("pmos", x + 120, y, a, enb, b, "VDDA", TG_PW, TG_PL)

    def rppd(self, x, y, p, m, w, l, note=None):
        name = self._name("R")
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 "
            f"{{name={name} w={w:.4g} l={l:.4g} model=rppd body=VSS spiceprefix=X b=0 m=1}}")
        self.label(x, y - 30, p, True)
        self.label(x, y + 30, m, True)
        if note:
            self.text(x + 40, y - 10, note)

    def write(self):
        path = HERE / f"{self.name}.sch"
        path.write_text("\n".join(self.lines) + "\n")


def tree(sheet, x0, y0, leaves, bits, prefix, out):
    """Binary TG tree: level k picks by bits[k] (LSB at the leaves)."""
    nodes = list(leaves)
    level = 0
    y = y0
    while len(nodes) > 1:
        bit, bitb = bits[level]
        upper = []
        for pair in range(len(nodes) // 2):
            net = out if len(nodes) == 2 else f"{prefix}{level + 1}_{pair}"
            x = x0 + pair * 300
            sheet.tgate(x, y, nodes[2 * pair], net, bitb, bit)
            sheet.tgate(x, y + 100, nodes[2 * pair + 1], net, bit, bitb)
            upper.append(net)
        nodes = upper
        level += 1
        y += 260
    return y


def coarse_string():
    sheet = Sheet("coarse_string")
    ports = ["VREFH", "VREFL"] + [f"C{i}" for i in range(5)] + [f"CB{i}" for i in range(5)]
    ports += ["CAL", "CALB", "TAP_A", "TAP_B", "TAP_MID", "TAP_MIDH", "VDDA", "VSS"]
    for net in ports:
        kind = "opin" if net.startswith("TAP") else "iopin" if net in ("VDDA", "VSS", "VREFH", "VREFL") else "ipin"
        sheet.port(net, kind)

    unit = rppd_ohm(COARSE_W, COARSE_L)
    half = length_for(unit / 2, COARSE_W)
    taps = ["VREFL"] + [f"T{k}" for k in range(1, 32)] + ["VREFH"]
    taps[16] = "TAP_MID"
    for k in range(32):
        x = 200 + k * 120
        if k == 16:
            sheet.rppd(x, -400, "TAP_MID", "TAP_MIDH", COARSE_W, half, "unit 16 in halves for the trim replica")
            sheet.rppd(x, -300, "TAP_MIDH", "T17", COARSE_W, half)
        else:
            note = f"unit {unit:.0f} ohm, 2 um wide for 0.2% matching" if k == 0 else None
            sheet.rppd(x, -400, taps[k], taps[k + 1], COARSE_W, COARSE_L, note)
    sheet.rppd(80, -400, "VREFL", "VREFL", COARSE_W, COARSE_L, "end dummy")
    sheet.rppd(200 + 32 * 120, -400, "VREFH", "VREFH", COARSE_W, COARSE_L, "end dummy")

    bits = [(f"C{i}", f"CB{i}") for i in range(5)]
    leaves_a = [taps[c + c % 2] for c in range(32)]
    y = tree(sheet, 200, 0, leaves_a, bits, "A", "ROOT_A")
    sheet.text(200, -60, "tree A: leaf c to T(c + c mod 2), even taps only")
    leaves_b = [taps[2 * m + 1] for m in range(16)]
    y = tree(sheet, 200, y + 200, leaves_b, bits[1:], "B", "ROOT_B")
    sheet.text(200, y - 60, "tree B: C4..C1 pick odd tap 2m+1")

    y += 300
    sheet.tgate(200, y, "ROOT_A", "TAP_A", "CALB", "CAL")
    sheet.tgate(500, y, "TAP_MID", "TAP_A", "CAL", "CALB")
    sheet.tgate(800, y, "ROOT_B", "TAP_B", "CALB", "CAL")
    sheet.tgate(1100, y, "TAP_MID", "TAP_B", "CAL", "CALB")
    sheet.text(200, y - 60, "cal: roots open, both buffers on T16")
    sheet.write()


def fine_string():
    sheet = Sheet("fine_string")
    ports = ["FA", "FB"] + [f"F{i}" for i in range(5)] + [f"FN{i}" for i in range(5)]
    ports += ["C0", "C0B", "TAP", "VDDA", "VSS"]
    for net in ports:
        kind = "opin" if net == "TAP" else "iopin" if net in ("FA", "FB", "VDDA", "VSS") else "ipin"
        sheet.port(net, kind)

    half = length_for(rppd_ohm(FINE_W, FINE_L) / 2, FINE_W)
    sheet.rppd(200, -400, "FA", "S0", FINE_W, half, "R/2 end, so tap k sits at (k + 0.5)/32")
    for k in range(31):
        note = f"R = {rppd_ohm(FINE_W, FINE_L) / 1e3:.1f} kOhm, 32 R sized at bcs" if k == 0 else None
        sheet.rppd(320 + k * 120, -400, f"S{k}", f"S{k + 1}", FINE_W, FINE_L, note)
    sheet.rppd(320 + 31 * 120, -400, "S31", "FB", FINE_W, half)

    # odd coarse segments run the string from the top: select by F xor C0
    for i in range(5):
        x = 200 + i * 600
        sheet.tgate(x, -200, f"F{i}", f"SEL{i}", "C0B", "C0")
        sheet.tgate(x, -100, f"FN{i}", f"SEL{i}", "C0", "C0B")
        sheet.tgate(x + 300, -200, f"FN{i}", f"SELN{i}", "C0B", "C0")
        sheet.tgate(x + 300, -100, f"F{i}", f"SELN{i}", "C0", "C0B")
    sheet.text(200, -260, "polarity swap: k = f xor 31 in odd segments")

    bits = [(f"SEL{i}", f"SELN{i}") for i in range(5)]
    tree(sheet, 200, 100, [f"S{k}" for k in range(32)], bits, "N", "TAP")
    sheet.write()


def cal_mux():
    sheet = Sheet("cal_mux")
    for net, kind in (("FA", "ipin"), ("FB", "ipin"), ("SEL", "ipin"), ("SELB", "ipin"),
                      ("OUT", "opin"), ("VDDA", "iopin"), ("VSS", "iopin")):
        sheet.port(net, kind)
    sheet.tgate(200, 0, "FA", "OUT", "SELB", "SEL")
    sheet.tgate(200, 100, "FB", "OUT", "SEL", "SELB")
    sheet.text(200, -60, "comparator input: FA, or FB while SEL")
    sheet.write()


if __name__ == "__main__":
    coarse_string()
    fine_string()
    cal_mux()
