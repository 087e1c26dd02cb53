#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_rbranch.py   writes the qc_rbranch schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

COMPENSATION_UNITS = 9
HP_LENGTH = 354.3
GP_LENGTH = 789.4
SHORT_NOTE = "static short, Ron 0.5 percent of a unit"

sheet = Sheet("qc_rbranch", "switched resistor branch with TC trim", x=-1700, y=-1500, nrd="0")
sheet.ports(("ipin", "gate"), ("iopin", "a"), ("iopin", "b"), ("ipin", "phi_r"),
            ("ipin", "tc0"), ("ipin", "tc1"), ("ipin", "tc2"), ("ipin", "tc3"),
            ("iopin", "VDD"), ("iopin", "VSS"))

sheet.section("Follower and reservoir", -1200, -800)
sheet.mos("M1", "nfet_01v8", "VDD", "gate", "a", "VSS", 4, 1, "weak inversion at 10.7 nA, L=1 for low DIBL")
sheet.mim("C_A", "a", "VSS", 30, 30, "55 x 1.82 pF = 100 pF, supplies the phi_r pulse", mf=55)
sheet.mim("C_comp", "gate", "VSS", 30, 30,
          f"{COMPENSATION_UNITS} x 1.82 pF, OTA1 dominant pole, M1 pole above twice crossover",
          mf=COMPENSATION_UNITS)
sheet.capacitor("C_wire_a", "a", "VSS", "50f")
sheet.capacitor("C_wire_b", "b", "VSS", "50f")
sheet.capacitor("C_wire_gate", "gate", "VSS", "20f")

sheet.section("R_hp unit array", -1200, -200)
sheet.resistor("R_hp[15:0]", "res_high_po", "ra,hp[15:1]", "hp[15:1],rhb", 1.41, HP_LENGTH, body="VSS",
               note="16 x 81.9 kOhm = 1.31 MOhm at 1.41 um, heads 0.27 percent")
sheet.resistor("R_hp_dummy[1:0]", "res_high_po", "VSS", "VSS", 1.41, HP_LENGTH, body="VSS",
               note="dummies at both ends of the array")
sheet.capacitor("C_wire_ra", "ra", "VSS", "20f")
sheet.capacitor("C_wire_rhb", "rhb", "VSS", "20f")

sheet.section("R_gp with TC trim segments", -1200, 200)
sheet.resistor("R_gp[49:0]", "res_generic_po", "rgt,gp[49:1]", "gp[49:1],s3", 1, GP_LENGTH,
               note="50 units of 40.3 kOhm, G_gp/G_hp = 0.65 with all segments shorted")
sheet.resistor("R_seg3[7:0]", "res_generic_po", "s3,g3[7:1]", "g3[7:1],s2", 1, GP_LENGTH, note="8 units")
sheet.resistor("R_seg2[3:0]", "res_generic_po", "s2,g2[3:1]", "g2[3:1],s1", 1, GP_LENGTH, note="4 units")
sheet.resistor("R_seg1[1:0]", "res_generic_po", "s1,g1", "g1,s0", 1, GP_LENGTH, note="2 units")
sheet.resistor("R_seg0", "res_generic_po", "s0", "rgv", 1, GP_LENGTH, note="1 unit, about 20 ppm/K a step")
sheet.mos("Mtc3", "nfet_01v8", "s3", "tc3", "s2", "VSS", 2, 0.15, SHORT_NOTE)
sheet.mos("Mtc2", "nfet_01v8", "s2", "tc2", "s1", "VSS", 2, 0.15, SHORT_NOTE)
sheet.mos("Mtc1", "nfet_01v8", "s1", "tc1", "s0", "VSS", 2, 0.15, SHORT_NOTE)
sheet.mos("Mtc0", "nfet_01v8", "s0", "tc0", "rgv", "VSS", 2, 0.15, SHORT_NOTE)
sheet.capacitor("C_wire_rgt", "rgt", "VSS", "20f")

sheet.section("Branch switches", -1200, 800)
sheet.mos("Msw_ha", "nfet_01v8", "a", "phi_r", "ra", "VSS", 1, 0.15,
          "Ron 0.04 percent of R_hp, small channel charge")
sheet.mos("Msw_hb", "nfet_01v8", "rhb", "phi_r", "b", "VSS", 1, 0.15,
          "Ron 0.04 percent of R_hp, small channel charge")
sheet.mos("Msw_gb", "nfet_01v8", "b", "phi_r", "rgt", "VSS", 1, 0.15,
          "Ron 0.02 percent of R_gp, small channel charge")
sheet.mos("Msw_gv", "nfet_01v8", "rgv", "phi_r", "VSS", "VSS", 1, 0.15, "Ron 0.02 percent of R_gp")

sheet.write()
