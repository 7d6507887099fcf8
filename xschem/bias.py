#!/usr/bin/env python3
from schgen import Schematic

s = Schematic("bias", __file__)
s.title("bias: reference currents and trim unit current from a replica of the ibuf pair")

for kind, net in [("in", "IBIAS"), ("in", "TAP_MID"), ("in", "TAP_MIDH"),
                  ("out", "IB_A"), ("out", "IB_B"), ("out", "IB_O"), ("out", "IB_C"),
                  ("out", "ITRIM_A"), ("out", "ITRIM_B"), ("io", "VDDA"), ("io", "VSS")]:
    s.port(kind, net)

s.section("reference mirrors")
s.nmos("MNB", "IBIAS", "IBIAS", "VSS", "40u", "8u", 1, "IBIAS diode, 10 uA, long for low DIBL")
s.nmos("MNR", "VBP", "IBIAS", "VSS", "20u", "8u", 1, "half of IBIAS to save current")
s.pmos("MPD", "VBP", "VBP", "VDDA", "20u", "8u", 2, "PMOS diode, 2.5 uA a 10u/8u finger")
for port in "ABOC":
    s.pmos("MPO" + port, "IB_" + port, "VBP", "VDDA", "40u", "8u", 4, "10 uA out, L=8u for output resistance")

s.section("trim replica")
s.pmos("MPRT", "RT", "VBP", "VDDA", "30u", "8u", 3, "replica tail 7.5 uA, an eighth of the ibuf tail")
s.pmos("MRA", "RA", "TAP_MID", "RT", "100u", "0.5u", 5,
       "an eighth of the ibuf input device, same density", b="RT")
s.pmos("MRB", "RB", "TAP_MIDH", "RT", "100u", "0.5u", 5, "matched to MRA, gate 23.4 mV higher", b="RT")
s.nmos("MNDB", "RB", "RB", "VSS", "40u", "10u", 2, "takes the smaller replica current")
s.nmos("MNDM", "RA", "RB", "VSS", "40u", "10u", 2, "subtracts it from the larger one")
s.nmos("MNDD", "RA", "RA", "VSS", "60u", "10u", 15, "difference diode, 15 fingers of 4u/10u")
s.nmos("MNDO", "VTR", "RA", "VSS", "28u", "10u", 7, "7 of 15 fingers, sets the step to 0.375 mV")
s.pmos("MPTR", "VTR", "VTR", "VDDA", "4u", "10u", 1, "trim current diode")
s.pmos("MPTA", "ITRIM_A", "VTR", "VDDA", "4u", "10u", 1, "about 1 uA to ibuf A")
s.pmos("MPTB", "ITRIM_B", "VTR", "VDDA", "4u", "10u", 1, "about 1 uA to ibuf B")

s.write()
