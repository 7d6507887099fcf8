#!/usr/bin/env python3
from schgen import Schematic

s = Schematic("comp", __file__)

for kind, net in [("in", "INP"), ("in", "INN"), ("in", "STROBE"), ("in", "EN"), ("out", "OUT"),
                  ("io", "IB"), ("io", "VDDA"), ("io", "VSS")]:
    s.port(kind, net)

s.section("bias")
s.nmos("MB1", "IB", "IB", "VSS", "2u", "2u", 1, "IB diode, 10 uA, L=2u to match MB2")
s.nmos("MB2", "bias_sw", "IB", "VSS", "2u", "2u", 1, "1:1 copy, 10 uA into MB4")
s.nmos("MB3", "pbias", "EN", "bias_sw", "2u", "0.45u", 1, "enable switch, small drop at 10 uA")
s.pmos("MB4", "pbias", "pbias", "VDDA", "4u", "2u", 1, "PMOS diode, one tail unit, L=2u for matching")
s.pmos("MB5", "pbias", "EN", "VDDA", "1u", "0.4u", 1, "turns the tail off when EN is low, minimum size")

s.section("preamp")
s.pmos("MP0", "tail", "pbias", "VDDA", "8u", "2u", 2, "tail 20 uA, two units of MB4")
s.pmos("MP1", "pan", "INP", "tail", "240u", "1u", 24,
       "weak inversion for gm/Id near 20, L=1u because dL mismatch dominates at short L, "
       "body on VDDA for drain headroom when hot")
s.pmos("MP2", "pap", "INN", "tail", "240u", "1u", 24, "matched to MP1")
s.res("R1", "pan", "VSS", "0.5u", "250u", "133 kOhm, 1.33 V drop at 10 uA for a gain of 25")
s.res("R2", "pap", "VSS", "0.5u", "250u", "matched to R1")
s.cap("C1", "pap", "pan", "5.8u", "5.8u",
      "51 fF across the outputs, halves the latch kickback for 60 ns more settling")

s.section("strobe gating")
s.pmos("MG1", "clkb", "STROBE", "VDDA", "2u", "0.4u", 1, "NAND of STROBE and EN, logic size")
s.pmos("MG2", "clkb", "EN", "VDDA", "2u", "0.4u", 1, "logic size")
s.nmos("MG3", "clkb", "STROBE", "gate_mid", "2u", "0.45u", 1, "series pair, double width")
s.nmos("MG4", "gate_mid", "EN", "VSS", "2u", "0.45u", 1, "series pair, double width")
s.pmos("MG5", "clk", "clkb", "VDDA", "4u", "0.4u", 1, "drives five latch gates, sub-ns edge")
s.nmos("MG6", "clk", "clkb", "VSS", "2u", "0.45u", 1, "drives five latch gates")

s.section("StrongARM latch")
s.nmos("ML0", "latch_tail", "clk", "VSS", "4u", "0.45u", 1, "tail switch, wide for a fast start")
s.nmos("ML1", "xn", "pap", "latch_tail", "2u", "0.45u", 1,
       "input pair, kept small because its kickback into the 133 kOhm preamp outputs can flip a 2 mV signal")
s.nmos("ML2", "xp", "pan", "latch_tail", "2u", "0.45u", 1, "matched to ML1")
s.nmos("ML3", "outn", "outp", "xn", "2u", "0.45u", 1, "cross-coupled NMOS")
s.nmos("ML4", "outp", "outn", "xp", "2u", "0.45u", 1, "cross-coupled NMOS")
s.pmos("ML5", "outn", "outp", "VDDA", "2u", "0.4u", 1, "cross-coupled PMOS, about as strong as ML3")
s.pmos("ML6", "outp", "outn", "VDDA", "2u", "0.4u", 1, "cross-coupled PMOS")
s.pmos("ML7", "outn", "clk", "VDDA", "1u", "0.4u", 1, "reset, minimum size")
s.pmos("ML8", "outp", "clk", "VDDA", "1u", "0.4u", 1, "reset, minimum size")
s.pmos("ML9", "xn", "clk", "VDDA", "1u", "0.4u", 1, "reset of the integration node")
s.pmos("ML10", "xp", "clk", "VDDA", "1u", "0.4u", 1, "reset of the integration node")

s.section("output buffers")
s.pmos("MQ1", "set_p", "outn", "VDDA", "2u", "0.4u", 1,
       "same on both sides, so outn and outp see equal loads in every state")
s.nmos("MQ2", "set_p", "outn", "VSS", "1u", "0.45u", 1, "logic size")
s.pmos("MQ3", "set_n", "set_p", "VDDA", "2u", "0.4u", 1, "logic size")
s.nmos("MQ4", "set_n", "set_p", "VSS", "1u", "0.45u", 1, "logic size")
s.pmos("MQ5", "reset_p", "outp", "VDDA", "2u", "0.4u", 1, "copy of MQ1")
s.nmos("MQ6", "reset_p", "outp", "VSS", "1u", "0.45u", 1, "copy of MQ2")
s.pmos("MQ7", "reset_n", "reset_p", "VDDA", "2u", "0.4u", 1, "copy of MQ3")
s.nmos("MQ8", "reset_n", "reset_p", "VSS", "1u", "0.45u", 1, "copy of MQ4")

s.section("hold latch")
s.pmos("MS1", "q", "set_n", "VDDA", "2u", "0.4u", 1, "NAND2, logic size")
s.pmos("MS2", "q", "qb", "VDDA", "2u", "0.4u", 1, "NAND2, logic size")
s.nmos("MS3", "q", "set_n", "set_mid", "2u", "0.45u", 1, "series pair, double width")
s.nmos("MS4", "set_mid", "qb", "VSS", "2u", "0.45u", 1, "series pair, double width")
s.pmos("MS5", "qb", "reset_n", "VDDA", "2u", "0.4u", 1, "NAND3, EN low holds qb high and OUT low")
s.pmos("MS6", "qb", "q", "VDDA", "2u", "0.4u", 1, "NAND3, logic size")
s.pmos("MS7", "qb", "EN", "VDDA", "2u", "0.4u", 1, "NAND3, logic size")
s.nmos("MS8", "qb", "reset_n", "reset_mid", "2u", "0.45u", 1, "series stack of three, double width")
s.nmos("MS9", "reset_mid", "q", "reset_low", "2u", "0.45u", 1, "series stack of three")
s.nmos("MS10", "reset_low", "EN", "VSS", "2u", "0.45u", 1, "series stack of three")
s.pmos("MO1", "OUT", "qb", "VDDA", "4u", "0.4u", 1, "drives the lsdn input, 1 ns edges")
s.nmos("MO2", "OUT", "qb", "VSS", "2u", "0.45u", 1, "drives the lsdn input")

s.write()
