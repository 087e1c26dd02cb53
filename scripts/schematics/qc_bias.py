#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_bias.py   writes the qc_bias schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

sheet = Sheet("qc_bias", "beta-multiplier nanoamp bias with start-up", x=-200)
sheet.ports(("opin", "ib_ota1"), ("opin", "ib_ota2"), ("opin", "ib_integ"), ("opin", "ib_vco"),
            ("opin", "bias_ok"), ("ipin", "en"), ("iopin", "VDD"), ("iopin", "VSS"))

sheet.section("beta multiplier, K = 4", 0, -900, columns=2, pitch=(300, 200))
sheet.mos("M_ref", "nfet_01v8", "core_n", "core_n", "VSS", "VSS", 2, 8,
          "unit device, about 2 nA in weak inversion")
sheet.mos("M_deg", "nfet_01v8", "core_p", "core_n", "deg0", "VSS", 8, 8, "K = 4 times M_ref")
sheet.mos("M_mp1", "pfet_01v8_hvt", "core_n", "core_p", "VDD", "VDD", 1, 8,
          "L=8 for high output resistance,\nholds the core current against VDD")
sheet.mos("M_mp2", "pfet_01v8_hvt", "core_p", "core_p", "VDD", "VDD", 1, 8, "matched to M_mp1")
segments = ["deg0", "deg1", "deg2", "deg3", "deg4", "deg5", "deg6", "deg7", "VSS"]
for index in range(8):
    sheet.resistor(f"R_B{index + 1}", "res_high_po", segments[index], segments[index + 1], 0.35, 3125,
                   body="VSS", at=(600 + 120 * index, -900),
                   note="R_B = 25 MOhm in eight segments\nsets 2 nA per branch" if index == 0 else "")

sheet.section("enable", 0, -460, columns=4, pitch=(300, 150))
sheet.mos("M_enp", "pfet_01v8", "en_b", "en", "VDD", "VDD", 0.42, 0.15, "minimum size")
sheet.mos("M_enn", "nfet_01v8", "en_b", "en", "VSS", "VSS", 0.42, 0.15, "minimum size")
sheet.mos("M_offn", "nfet_01v8", "core_n", "en_b", "VSS", "VSS", 0.42, 1,
          "clamps the core off; L=1 for low leakage")
sheet.mos("M_offp", "pfet_01v8", "core_p", "en", "VDD", "VDD", 0.42, 1,
          "clamps the mirror off; L=1 for low leakage")

sheet.section("start-up", 0, -240, columns=5, pitch=(300, 150))
sheet.mos("M_kick_en", "pfet_01v8", "kick", "en_b", "VDD", "VDD", 0.42, 1,
          "opens the kick path while en is low")
sheet.mos("M_kick", "pfet_01v8", "core_n", "start", "kick", "VDD", 0.42, 2,
          "L=2 limits the kick to about 0.2 uA")
sheet.mos("M_start_chg", "pfet_01v8_hvt", "start", "core_p", "VDD", "VDD", 1, 8,
          "copy of the core current\nturns the kick off")
sheet.mos("M_start_rst", "nfet_01v8", "start", "en_b", "VSS", "VSS", 0.42, 1,
          "re-arms the kick while en is low")
sheet.mim("C_start", "start", "VSS", 10, 10,
          "0.2 pF holds start low through\nthe VDD ramp; kick lasts tens of us")

sheet.section("bias_ok timer", 0, 0)
sheet.mos("M_ok_chg", "pfet_01v8_hvt", "timer", "core_p", "VDD", "VDD", 1, 8,
          "copy of the core current", at=(0, 0))
sheet.mos("M_ok_rst", "nfet_01v8", "timer", "en_b", "VSS", "VSS", 0.42, 1,
          "holds bias_ok low while en is low", at=(300, 0))
sheet.mos("M_ok_hold", "nfet_01v8", "timer", "start_b", "VSS", "VSS", 0.42, 1,
          "holds the timer until the kick ends,\nso the kick current cannot charge it", at=(300, 150))
sheet.mos("M_startb_p", "pfet_01v8", "start_b", "start", "VDD", "VDD", 0.42, 4,
          "L=4 limits the crossing current\nof the slow start edge", at=(1500, -240))
sheet.mos("M_startb_n", "nfet_01v8", "start_b", "start", "VSS", "VSS", 0.42, 4, at=(1800, -240))
sheet.mim("C_ok", "timer", "VSS", 14, 14,
          "0.4 pF: timer crosses mid-rail about\n0.2 ms after the kick ends, long after\n"
          "the current settles within 10%", at=(600, 0))
sheet.mos("M_okb_p", "pfet_01v8", "ok_b", "timer", "VDD", "VDD", 0.42, 4,
          "L=4 limits the crossing current\nof the slow timer edge", at=(900, 0))
sheet.mos("M_okb_n", "nfet_01v8", "ok_b", "timer", "VSS", "VSS", 0.42, 4, at=(1200, 0))
sheet.mos("M_ok_p", "pfet_01v8", "bias_ok", "ok_b", "VDD", "VDD", 0.84, 0.15, "output driver", at=(900, 150))
sheet.mos("M_ok_n", "nfet_01v8", "bias_ok", "ok_b", "VSS", "VSS", 0.42, 0.15, "output driver", at=(1200, 150))

sheet.section("current outputs", 0, 380, columns=4, pitch=(300, 180))
sheet.mos("M_ota1", "nfet_01v8", "ib_ota1", "core_n", "VSS", "VSS", 4.2, 8,
          "5 nA; W trimmed for the higher\nV_DS of the consumer diode")
sheet.mos("M_ota2", "nfet_01v8", "ib_ota2", "core_n", "VSS", "VSS", 4.2, 8, "5 nA")
sheet.mos("M_integ", "nfet_01v8", "ib_integ", "core_n", "VSS", "VSS", 1.05, 8, "1 nA")
sheet.mos("M_vco", "nfet_01v8", "ib_vco", "core_n", "VSS", "VSS", 1.05, 8, "1 nA")
for net in ("ib_ota1", "ib_ota2", "ib_integ", "ib_vco"):
    sheet.capacitor(f"C_wire_{net}", net, "VSS", "50f")

sheet.write()
