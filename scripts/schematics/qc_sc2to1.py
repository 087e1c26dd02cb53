#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_sc2to1.py   writes the qc_sc2to1 schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

GATE_NOTE = ("transmission gate for the 0.9 to 1.8 V\nnodes of the first stage; L=0.5 holds the\n"
             "off leakage at 70 C below the ratio error")

sheet = Sheet("qc_sc2to1", "switched-capacitor 2-to-1 divider stage", x=-200)
sheet.ports(("iopin", "in"), ("iopin", "out"), ("ipin", "phi1"), ("ipin", "phi2"),
            ("iopin", "VDD"), ("iopin", "VSS"))


# NMOS and PMOS of equal size, so their channel charges cancel
def transmission_gate(name, a, b, on, on_b, x, y, note=""):
    sheet.mos(f"M_{name}n", "nfet_01v8", a, on, b, "VSS", 0.42, 0.5, note, at=(x, y))
    sheet.mos(f"M_{name}p", "pfet_01v8", a, on_b, b, "VDD", 0.42, 0.5, at=(x + 300, y))


sheet.section("phase complements", 0, -900, columns=4, pitch=(300, 120))
sheet.mos("M_i1p", "pfet_01v8", "phi1_b", "phi1", "VDD", "VDD", 0.42, 0.15, "minimum size")
sheet.mos("M_i1n", "nfet_01v8", "phi1_b", "phi1", "VSS", "VSS", 0.42, 0.15)
sheet.mos("M_i2p", "pfet_01v8", "phi2_b", "phi2", "VDD", "VDD", 0.42, 0.15, "minimum size")
sheet.mos("M_i2n", "nfet_01v8", "phi2_b", "phi2", "VSS", "VSS", 0.42, 0.15)

sheet.section("flying capacitor A (bottom plate toggles out and VSS)", 0, -680)
transmission_gate("a_in", "in", "top_a", "phi1", "phi1_b", 0, -680, GATE_NOTE)
transmission_gate("a_out", "bot_a", "out", "phi1", "phi1_b", 700, -680)
transmission_gate("a_top", "top_a", "out", "phi2", "phi2_b", 0, -560)
sheet.mos("M_a_gnd", "nfet_01v8", "bot_a", "phi2", "VSS", "VSS", 0.42, 0.5,
          "node near VSS, NMOS alone", at=(700, -560))
sheet.mim("C_fly_a", "top_a", "bot_a", 15.5, 15.5,
          "half of C_fly = 1 pF; c1 is the\nmet3 bottom plate", at=(1400, -620))
sheet.capacitor("C_plate_a", "bot_a", "VSS", "5f", "estimated bottom-plate parasitic", at=(1600, -620))

sheet.section("flying capacitor B (bottom plate toggles in and out)", 0, -340)
transmission_gate("b_in", "in", "bot_b", "phi2", "phi2_b", 0, -340)
transmission_gate("b_out", "top_b", "out", "phi2", "phi2_b", 700, -340)
transmission_gate("b_bot", "bot_b", "out", "phi1", "phi1_b", 0, -220)
sheet.mos("M_b_gnd", "nfet_01v8", "top_b", "phi1", "VSS", "VSS", 0.42, 0.5,
          "node near VSS, NMOS alone", at=(700, -220))
sheet.mim("C_fly_b", "top_b", "bot_b", 15.5, 15.5,
          "runs in antiphase to C_fly_a with the\nplates swapped, so the two bottom-plate\n"
          "errors cancel and both phases transfer", at=(1400, -280))
sheet.capacitor("C_plate_b", "bot_b", "VSS", "5f", "estimated bottom-plate parasitic", at=(1600, -280))

sheet.section("output reservoir", 0, 0)
sheet.mim("C_out", "out", "VSS", 31.5, 31.5, "2 pF, bottom plate on VSS\nwhere it does no harm")

sheet.write()
