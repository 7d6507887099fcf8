#!/usr/bin/env python3
from schgen import Schematic

PORTS = [("in", "A"), ("out", "Y"), ("out", "YB"), ("io", "VDDD"), ("io", "VDDA"), ("io", "VSS")]

lsup = Schematic("lsup", __file__)
for kind, net in PORTS:
    lsup.port(kind, net)

lsup.section("input buffer on VDDD")
lsup.pmos("MI1", "a_n", "A", "VDDD", "1u", "0.13u", 1,
          "thin oxide, sees only VDDD, 2:1 for equal edges", b="VDDD", thin=True)
lsup.nmos("MI2", "a_n", "A", "VSS", "0.5u", "0.13u", 1, "thin oxide, logic size", thin=True)
lsup.pmos("MI3", "a_buf", "a_n", "VDDD", "1u", "0.13u", 1,
          "second stage, so MN1 and MN2 are driven alike", b="VDDD", thin=True)
lsup.nmos("MI4", "a_buf", "a_n", "VSS", "0.5u", "0.13u", 1, "thin oxide, logic size", thin=True)

lsup.section("cross-coupled stage on VDDA")
lsup.nmos("MN1", "yb_int", "a_buf", "VSS", "8u", "0.45u", 4,
          "wide, wins against MP1 with 1.08 V on the gate and 3.6 V on MP1 at ss_cold")
lsup.nmos("MN2", "y_int", "a_n", "VSS", "8u", "0.45u", 4, "matched to MN1")
lsup.pmos("MP1", "yb_int", "y_int", "VDDA", "0.5u", "1u", 1, "narrow and long, weak on purpose")
lsup.pmos("MP2", "y_int", "yb_int", "VDDA", "0.5u", "1u", 1, "matched to MP1")

lsup.section("outputs")
lsup.pmos("MO1", "Y", "yb_int", "VDDA", "2u", "0.4u", 1, "20 fF load in about 1 ns")
lsup.nmos("MO2", "Y", "yb_int", "VSS", "1u", "0.45u", 1, "20 fF load in about 1 ns")
lsup.pmos("MO3", "YB", "y_int", "VDDA", "2u", "0.4u", 1, "copy of MO1")
lsup.nmos("MO4", "YB", "y_int", "VSS", "1u", "0.45u", 1, "copy of MO2")

lsup.write()

lsdn = Schematic("lsdn", __file__)
for kind, net in PORTS:
    lsdn.port(kind, net)

lsdn.section("input stage, thick oxide on VDDD")
lsdn.pmos("MD1", "a_n", "A", "VDDD", "2u", "0.4u", 1,
          "thick oxide takes VDDA on its gate, wide for 1.08 V drive", b="VDDD")
lsdn.nmos("MD2", "a_n", "A", "VSS", "1u", "0.45u", 1, "thick oxide, logic size")

lsdn.section("outputs, thin oxide")
lsdn.pmos("MD3", "Y", "a_n", "VDDD", "2u", "0.13u", 1, "20 fF load", b="VDDD", thin=True)
lsdn.nmos("MD4", "Y", "a_n", "VSS", "1u", "0.13u", 1, "20 fF load", thin=True)
lsdn.pmos("MD5", "a_buf", "a_n", "VDDD", "1u", "0.13u", 1,
          "extra stage for the complement, logic size", b="VDDD", thin=True)
lsdn.nmos("MD6", "a_buf", "a_n", "VSS", "0.5u", "0.13u", 1, "logic size", thin=True)
lsdn.pmos("MD7", "YB", "a_buf", "VDDD", "2u", "0.13u", 1, "copy of MD3", b="VDDD", thin=True)
lsdn.nmos("MD8", "YB", "a_buf", "VSS", "1u", "0.13u", 1, "copy of MD4", thin=True)

lsdn.write()
