#!/usr/bin/env python3
from schgen import Schematic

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


def resistor(sheet, x, y, plus, minus, w, l, note=""):
    sheet.res(sheet.next_name("R"), plus, minus, f"{w:.4g}", f"{l:.4g}", note, at=(x, y))


def tgate(sheet, x, y, a, b, en, enb):
    sheet.nmos(sheet.next_name("M"), a, en, b, TG_NW, TG_NL, at=(x, y))
    sheet.pmos(sheet.next_name("M"), a, enb, b, TG_PW, TG_PL, at=(x + 120, y))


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
            tgate(sheet, x, y, nodes[2 * pair], net, bitb, bit)
            tgate(sheet, x, y + 100, nodes[2 * pair + 1], net, bit, bitb)
            upper.append(net)
        nodes = upper
        level += 1
        y += 260
    return y


def coarse_string():
    sheet = Schematic("coarse_string", __file__)
    ports = ["VREFH", "VREFL"] + [f"C{i}" for i in range(5)] + [f"CB{i}" for i in range(5)]
    ports += ["CAL", "CALB", "TAP_A", "TAP_B", "TAP_MID", "TAP_MIDH", "VDDA", "VSS"]
    for net in ports:
        kind = "out" if net.startswith("TAP") else "io" if net in ("VDDA", "VSS", "VREFH", "VREFL") else "in"
        sheet.port(kind, net)

    unit = rppd_ohm(COARSE_W, COARSE_L)
    half = length_for(unit / 2, COARSE_W)
    taps = ["VREFL"] + [f"T{k}" for k in range(1, 32)] + ["VREFH"]
    taps[16] = "TAP_MID"
    for k in range(32):
        x = 200 + k * 120
        if k == 16:
            resistor(sheet, x, -400, "TAP_MID", "TAP_MIDH", COARSE_W, half,
                     "unit 16 in halves for the trim replica")
            resistor(sheet, x, -300, "TAP_MIDH", "T17", COARSE_W, half)
        else:
            note = f"unit {unit:.0f} ohm, 2 um wide for 0.2% matching" if k == 0 else ""
            resistor(sheet, x, -400, taps[k], taps[k + 1], COARSE_W, COARSE_L, note)
    resistor(sheet, 80, -400, "VREFL", "VREFL", COARSE_W, COARSE_L, "end dummy")
    resistor(sheet, 200 + 32 * 120, -400, "VREFH", "VREFH", COARSE_W, COARSE_L, "end dummy")

    bits = [(f"C{i}", f"CB{i}") for i in range(5)]
    leaves_a = [taps[c + c % 2] for c in range(32)]
    y = tree(sheet, 200, 0, leaves_a, bits, "A", "ROOT_A")
    sheet.text("tree A: leaf c to T(c + c mod 2), even taps only", 200, -60)
    leaves_b = [taps[2 * m + 1] for m in range(16)]
    y = tree(sheet, 200, y + 200, leaves_b, bits[1:], "B", "ROOT_B")
    sheet.text("tree B: C4..C1 pick odd tap 2m+1", 200, y - 60)

    y += 300
    tgate(sheet, 200, y, "ROOT_A", "TAP_A", "CALB", "CAL")
    tgate(sheet, 500, y, "TAP_MID", "TAP_A", "CAL", "CALB")
    tgate(sheet, 800, y, "ROOT_B", "TAP_B", "CALB", "CAL")
    tgate(sheet, 1100, y, "TAP_MID", "TAP_B", "CAL", "CALB")
    sheet.text("cal: roots open, both buffers on T16", 200, y - 60)
    sheet.write()


def fine_string():
    sheet = Schematic("fine_string", __file__)
    ports = ["FA", "FB"] + [f"F{i}" for i in range(5)] + [f"FN{i}" for i in range(5)]
    ports += ["C0", "C0B", "TAP", "VDDA", "VSS"]
    for net in ports:
        kind = "out" if net == "TAP" else "io" if net in ("FA", "FB", "VDDA", "VSS") else "in"
        sheet.port(kind, net)

    unit = rppd_ohm(FINE_W, FINE_L)
    half = length_for(unit / 2, FINE_W)
    resistor(sheet, 200, -400, "FA", "S0", FINE_W, half, "R/2 end, so tap k sits at (k + 0.5)/32")
    for k in range(31):
        note = f"R = {unit / 1e3:.1f} kOhm, 32 R sized at bcs" if k == 0 else ""
        resistor(sheet, 320 + k * 120, -400, f"S{k}", f"S{k + 1}", FINE_W, FINE_L, note)
    resistor(sheet, 320 + 31 * 120, -400, "S31", "FB", FINE_W, half)

    # odd coarse segments run the string from the top: select by F xor C0
    for i in range(5):
        x = 200 + i * 600
        tgate(sheet, x, -200, f"F{i}", f"SEL{i}", "C0B", "C0")
        tgate(sheet, x, -100, f"FN{i}", f"SEL{i}", "C0", "C0B")
        tgate(sheet, x + 300, -200, f"FN{i}", f"SELN{i}", "C0B", "C0")
        tgate(sheet, x + 300, -100, f"F{i}", f"SELN{i}", "C0", "C0B")
    sheet.text("polarity swap: k = f xor 31 in odd segments", 200, -260)

    bits = [(f"SEL{i}", f"SELN{i}") for i in range(5)]
    tree(sheet, 200, 100, [f"S{k}" for k in range(32)], bits, "N", "TAP")
    sheet.write()


def cal_mux():
    sheet = Schematic("cal_mux", __file__)
    for kind, net in [("in", "FA"), ("in", "FB"), ("in", "SEL"), ("in", "SELB"),
                      ("out", "OUT"), ("io", "VDDA"), ("io", "VSS")]:
        sheet.port(kind, net)
    tgate(sheet, 200, 0, "FA", "OUT", "SELB", "SEL")
    tgate(sheet, 200, 100, "FB", "OUT", "SEL", "SELB")
    sheet.text("comparator input: FA, or FB while SEL", 200, -60)
    sheet.write()


coarse_string()
fine_string()
cal_mux()
