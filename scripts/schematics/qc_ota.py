#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_ota.py   writes the qc_ota schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

sheet = Sheet("qc_ota", "chopped five-transistor OTA", x=-200)
sheet.ports(("ipin", "inp"), ("ipin", "inn"), ("opin", "out"), ("iopin", "ib"),
            ("ipin", "chop"), ("iopin", "VDD"), ("iopin", "VSS"))

sheet.section("tail", 0, -900, columns=2, pitch=(300, 120))
sheet.mos("M_bias", "pfet_01v8_hvt", "ib", "ib", "VDD", "VDD", 1, 8,
          "diode for the ib current, same size as M_tail")
sheet.mos("M_tail", "pfet_01v8_hvt", "tail", "ib", "VDD", "VDD", 1, 8,
          "1:1, 5 nA tail; L=8 keeps the\nmirror error under 1%")

sheet.section("input pair", 0, -680, columns=2, pitch=(300, 120))
sheet.mos("M_in1", "pfet_01v8_hvt", "d1", "g1", "tail", "tail", 4, 8,
          "weak inversion at 2.5 nA; hvt lifts the tail\nso the drain clears the mirror at 0.1 V input;\n"
          "bulk on tail removes the body effect")
sheet.mos("M_in2", "pfet_01v8_hvt", "d2", "g2", "tail", "tail", 4, 8, "matched to M_in1")

sheet.section("mirror", 0, -460, columns=2, pitch=(300, 120))
sheet.mos("M_mir1", "nfet_01v8", "d1", "mirror", "VSS", "VSS", 1, 20,
          "nfet_01v8, not lvt: twice the early voltage in\nweak inversion; diode sits near 0.48 V, mid\n"
          "of the follower gate range")
sheet.mos("M_mir2", "nfet_01v8", "d2", "mirror", "VSS", "VSS", 1, 20, "matched to M_mir1")

sheet.section("input chopper", 700, -900, columns=2, pitch=(300, 120))
sheet.mos("M_ci1", "nfet_01v8", "inp", "chop_b", "g1", "VSS", 0.42, 1,
          "L=1 keeps the off leakage\nfar below the pair current")
sheet.mos("M_ci2", "nfet_01v8", "inn", "chop_b", "g2", "VSS", 0.42, 1)
sheet.mos("M_ci3", "nfet_01v8", "inp", "chop", "g2", "VSS", 0.42, 1)
sheet.mos("M_ci4", "nfet_01v8", "inn", "chop", "g1", "VSS", 0.42, 1)

sheet.section("mirror and output chopper", 700, -580, columns=2, pitch=(300, 120))
sheet.mos("M_cm1", "nfet_01v8", "d1", "chop_b", "mirror", "VSS", 0.42, 1,
          "nA currents, so on-resistance\ndoes not matter; output stays\nbelow 1.1 V, an NMOS passes it")
sheet.mos("M_cm2", "nfet_01v8", "d2", "chop", "mirror", "VSS", 0.42, 1)
sheet.mos("M_co1", "nfet_01v8", "d2", "chop_b", "out", "VSS", 0.42, 1)
sheet.mos("M_co2", "nfet_01v8", "d1", "chop", "out", "VSS", 0.42, 1)

sheet.section("chop complement", 1400, -900, columns=1, pitch=(300, 120))
sheet.mos("M_invp", "pfet_01v8", "chop_b", "chop", "VDD", "VDD", 0.42, 0.15, "minimum size")
sheet.mos("M_invn", "nfet_01v8", "chop_b", "chop", "VSS", "VSS", 0.42, 0.15, "minimum size")

sheet.write()
