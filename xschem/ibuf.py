#!/usr/bin/env python3
from schgen import Schematic

s = Schematic("ibuf", __file__)
s.title("ibuf: folded-cascode interpolation buffer with 6-bit offset trim")

for kind, net in [("in", "INP"), ("in", "FB"), ("out", "OUT")] \
        + [("in", "TRIM%d" % n) for n in range(5, -1, -1)] \
        + [("in", "TRIMB%d" % n) for n in range(5, -1, -1)] \
        + [("in", "IB"), ("in", "ITRIM"), ("io", "VDDA"), ("io", "VSS")]:
    s.port(kind, net)

s.section("bias from IB")
s.nmos("MNB", "IB", "IB", "VSS", "200u", "4u", 5,
       "IB diode, 2 uA a 40u/4u finger, weak inversion like the sinks")
s.nmos("MNP", "NPX", "IB", "VSS", "200u", "4u", 5,
       "10 uA for the PMOS reference, drain held at the fold voltage so the tail tracks the sinks")
s.nmos("MNPC", "VBP", "VCN", "NPX", "40u", "1u", 1,
       "cascode at the density of MC1/MC2, so NPX is the fold reference")
s.pmos("MPB", "VBP", "VBP", "VDDA", "40u", "4u", 4, "PMOS reference, 2.5 uA a 10u/4u finger")
s.nmos("MNCP", "VCP", "IB", "VSS", "40u", "4u", 1,
       "2 uA for the cascode biases, no cascode, so it always starts")
s.pmos("MPCP", "VCP", "VCP", "VDDA", "1u", "5u", 1, "long diode, VCP leaves 0.4 V on MP5/MP6")
s.pmos("MPCN", "VCN", "VCP", "VDDA", "1u", "5u", 1, "copy of the VCP branch feeds the VCN diode")
s.nmos("MNCN", "VCN", "VCN", "VSS", "2.2u", "2u", 1, "sets NPX near 0.11 V at 27 C and 0.13 V at 105 C")

s.section("input pair and folded cascode")
s.pmos("MPT", "TAIL", "VBP", "VDDA", "240u", "4u", 24, "tail 60 uA")
s.pmos("MP1", "X1", "INP", "TAIL", "800u", "0.5u", 40,
       "30 uA a side in weak inversion, gm 0.53 mS at ss_hot, W*L 400 for offset", b="TAIL")
s.pmos("MP2", "X2", "FB", "TAIL", "800u", "0.5u", 40,
       "matched to MP1, well on TAIL for the 1.7 V input", b="TAIL")
s.nmos("MS1", "X1", "IB", "VSS", "880u", "4u", 22, "sink 44 uA, weak inversion so it works at 0.1 V")
s.nmos("MS2", "X2", "IB", "VSS", "880u", "4u", 22, "matched to MS1")
s.nmos("MC1", "MG", "G1", "X1", "40u", "1u", 2, "cascode 10 uA, gate from the booster")
s.nmos("MC2", "OUT", "G2", "X2", "40u", "1u", 2, "cascode 10 uA, 80 mV of Vds left at OUT = 0.2 V")
s.pmos("MP5", "PA", "MG", "VDDA", "10u", "2u", 1, "mirror 10 uA, Vov 0.3 V for matching")
s.pmos("MP6", "PB", "MG", "VDDA", "10u", "2u", 1, "matched to MP5")
s.pmos("MP7", "MG", "VCP", "PA", "10u", "1u", 1, "low-voltage cascode of the mirror")
s.pmos("MP8", "OUT", "VCP", "PB", "10u", "1u", 1, "output cascode")
s.cap("CC", "OUT", "CZ", "80u", "80u", "9.6 pF dominant pole, crossover 10 MHz at tt")
s.res("RZ", "CZ", "VSS", "4u", "16u",
      "about 1 kOhm, zero near 15 MHz buys back the phase of the 20 kOhm source")

s.section("cascode boosters, one a side")
for side in "12":
    x, g, t, d = "X" + side, "G" + side, "AT" + side, "AD" + side
    s.pmos("MBT" + side, t, "VBP", "VDDA", "24u", "4u", 1, "booster tail 6 uA")
    s.pmos("MBA" + side, g, x, t, "20u", "2u", 1, "compares the fold node with NPX")
    s.pmos("MBB" + side, d, "NPX", t, "20u", "2u", 1, "matched to MBA" + side)
    s.nmos("MBD" + side, d, d, "VSS", "4u", "4u", 1, "mirror load")
    s.nmos("MBM" + side, g, d, "VSS", "4u", "4u", 1, "matched to MBD" + side)
    s.cap("CB" + side, g, "VSS", "12u", "12u", "0.22 pF keeps the booster loop below the fold pole")
    s.nmos("MBK" + side, "VDDA", "VCN", g, "10u", "1u", 1,
           "holds the cascode gate near 0.15 V while the fold node is driven high")
    s.pmos("MXK" + side, "VSS", "VSS", x, "4u", "0.5u", 1,
           "clamps the fold node near 0.9 V during slewing", b=x)

s.section("offset trim")
s.nmos("MNT1", "ITRIM", "ITRIM", "VSS", "8u", "4u", 1, "ITRIM diode")
s.nmos("MNT2", "VTP", "ITRIM", "VSS", "8u", "4u", 1, "copies ITRIM into the PMOS units")
s.pmos("MPTD", "VTP", "VTP", "VDDA", "8u", "10u", 8, "8 units, so a unit carries ITRIM/8")
for bit in range(6):
    count = 2 ** bit
    td = "TD%d" % bit
    s.pmos("MU%d" % bit, td, "VTP", "VDDA", "%du" % count, "10u", count,
           "%d units of 1u/10u, Vov 0.25 V for 1.5%% per unit" % count if bit == 0 else "%d units" % count)
    s.nmos("MSH%d" % bit, td, "TRIM%d" % bit, "X2", "1u", "0.45u", 1,
           "TRIM high sends the bit to X2 and raises OUT" if bit == 0 else "switch to X2")
    s.nmos("MSL%d" % bit, td, "TRIMB%d" % bit, "X1", "1u", "0.45u", 1, "switch to X1, 4 uA at most")

s.write()
