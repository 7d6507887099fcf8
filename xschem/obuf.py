#!/usr/bin/env python3
from schgen import Schematic

s = Schematic("obuf", __file__, pitch_x=700, pitch_y=260)
s.title("obuf: VOUT buffer, folded-cascode first stage and PMOS output stage with Miller compensation")

for kind, net in [("in", "INP"), ("in", "FB"), ("out", "OUT"), ("in", "IB"), ("io", "VDDA"), ("io", "VSS")]:
    s.port(kind, net)

s.nmos("MN0", "IB", "IB", "VSS", "40u", "2u", 8, "IB diode, 10 uA on 8 fingers of 5u / 2u", at=s.grid(0, 0))
s.nmos("MN1", "PBIAS", "IB", "VSS", "5u", "2u", 1,
       "one finger, about 1.3 uA for the PMOS bias", at=s.grid(0, 1))
s.pmos("MP0", "PBIAS", "PBIAS", "VDDA", "5u", "2u", 1, "PMOS bias diode, unit of the tails", at=s.grid(0, 2))
s.nmos("MN2", "PCASC", "IB", "VSS", "5u", "2u", 1, "one finger for the PMOS cascode bias", at=s.grid(1, 1))
s.pmos("MP1", "PCASC", "PCASC", "VDDA", "2u", "6u", 1,
       "weak diode, leaves about 0.1 V of margin on MP7 and MP9", at=s.grid(1, 2))
s.pmos("MP2", "NCASC", "PBIAS", "VDDA", "5u", "2u", 1,
       "one finger for the NMOS cascode bias", at=s.grid(2, 2))
s.nmos("MN3", "NCASC", "NCASC", "VSS", "1u", "12u", 1,
       "weak diode, fold nodes at about 0.4 V", at=s.grid(2, 1))
s.pmos("MP3", "TAIL_P", "PBIAS", "VDDA", "45u", "2u", 9,
       "tail 12.4 uA, one per side because of the degeneration", at=s.grid(3, 0))
s.pmos("MP4", "TAIL_N", "PBIAS", "VDDA", "45u", "2u", 9, "tail 12.4 uA", at=s.grid(4, 0))
s.pmos("MP5", "FOLD_P", "INP", "TAIL_P", "80u", "1u", 8,
       "weak inversion, 80 um2 of gate for matching, own well", b="TAIL_P", at=s.grid(3, 1))
s.pmos("MP6", "FOLD_N", "FB", "TAIL_N", "80u", "1u", 8, "same as MP5", b="TAIL_N", at=s.grid(4, 1))
s.nmos("MN4", "FOLD_P", "IB", "VSS", "160u", "4u", 16,
       "sink 24 uA, 13 uA left in the cascode at full steering, L=4u for matching", at=s.grid(3, 3))
s.nmos("MN5", "FOLD_N", "IB", "VSS", "160u", "4u", 16, "same as MN4", at=s.grid(4, 3))
s.nmos("MN6", "GATE", "NCASC", "FOLD_P", "40u", "2u", 4,
       "cascode, L=2u for gain at high drain voltage", at=s.grid(3, 2))
s.nmos("MN7", "MIRROR", "NCASC", "FOLD_N", "40u", "2u", 4, "same as MN6", at=s.grid(4, 2))
s.pmos("MP7", "LOAD_P", "MIRROR", "VDDA", "80u", "2u", 4,
       "mirror 13 uA at low density, so GATE sits near the output device", at=s.grid(5, 0))
s.pmos("MP8", "LOAD_N", "MIRROR", "VDDA", "80u", "2u", 4, "same as MP7", at=s.grid(6, 0))
s.pmos("MP9", "GATE", "PCASC", "LOAD_P", "20u", "1u", 2, "cascode of the output branch", at=s.grid(5, 1))
s.pmos("MP10", "MIRROR", "PCASC", "LOAD_N", "20u", "1u", 2,
       "cascode of the mirror diode side", at=s.grid(6, 1))
s.pmos("MP11", "OUT", "GATE", "VDDA", "224u", "0.5u", 16,
       "150 to 320 uA, gm 1.7 mS at the bottom of the range", at=s.grid(7, 0))
s.nmos("MN8", "OUT", "IB", "VSS", "400u", "1u", 80, "sink 150 uA, still 130 uA at 0.2 V out", at=s.grid(7, 3))

s.res("RD", "TAIL_P", "TAIL_N", "1e-6", "56.6e-6",
      "14.7 kOhm degeneration sets Gm for 2 MHz with CC", at=s.grid(3, 4))
s.res("RZ", "GATE", "ZERO", "1e-6", "15e-6",
      "3.95 kOhm puts the zero near the output pole at the lowest output current", at=s.grid(5, 3))
s.cap("CC", "ZERO", "OUT", "60.5e-6", "60.5e-6",
      "5.5 pF gives 4 V/us from 22 uA of tail, bottom plate on OUT", at=s.grid(6, 3))

s.write()
