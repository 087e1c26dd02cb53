#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_integ.py   writes the qc_integ schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

CASCODE_NOTE = "wide cascode keeps the short top device saturated (self-cascode)"

sheet = Sheet("qc_integ", "charge integrator with sampler and precharge", x=-1700, y=-1500, nrd="0")
sheet.ports(("ipin", "gate"), ("iopin", "b"), ("ipin", "vn"), ("iopin", "vc"), ("opin", "vcs"),
            ("ipin", "vpre"), ("ipin", "phi_s"), ("ipin", "rst"), ("iopin", "ib"),
            ("iopin", "VDD"), ("iopin", "VSS"))

sheet.section("Bias mirror", -1200, -900)
sheet.mos("Mp_in", "pfet_01v8", "pin", "ib", "VDD", "VDD", 0.5, 5,
          "input diode, 0.1 nA a unit, small gate area for fast settling", mult=10)
sheet.mos("Mpc_in", "pfet_01v8", "ib", "ib", "pin", "VDD", 2, 0.5, CASCODE_NOTE, mult=10)
sheet.mos("Mp_ref", "pfet_01v8", "pref", "ib", "VDD", "VDD", 0.5, 10,
          "I_b = 0.15 nA into the sink reference, sets the b-loop crossover", mult=3)
sheet.mos("Mpc_ref", "pfet_01v8", "ng", "ib", "pref", "VDD", 2, 0.5, CASCODE_NOTE, mult=3)
sheet.mos("Mp_src", "pfet_01v8", "psrc", "ib", "VDD", "VDD", 0.5, 10,
          "I_b = 0.15 nA into vc, matched to Mp_ref", mult=3)
sheet.mos("Mpc_src", "pfet_01v8", "vc", "ib", "psrc", "VDD", 2, 0.5, CASCODE_NOTE, mult=3)
sheet.mos("Mp_det", "pfet_01v8", "pdet", "ib", "VDD", "VDD", 0.5, 10, "0.05 nA detector load, I_b/3")
sheet.mos("Mpc_det", "pfet_01v8", "det_d", "ib", "pdet", "VDD", 2, 0.5, CASCODE_NOTE)
sheet.mos("Mp_acq", "pfet_01v8", "acq", "ib", "VDD", "VDD", 0.5, 5,
          "2 nA acquisition, about 13 x I_b, input unit geometry", mult=20)
sheet.mos("Mp_pre", "pfet_01v8", "pre_s", "ib", "VDD", "VDD", 1, 0.25,
          "about 30 nA, limits the slew of b during rst")

sheet.section("Follower and replica-biased sink", -1200, -400)
sheet.mos("M2", "nfet_01v8", "m2d", "gate", "b", "VSS", 0.5, 1,
          "weak inversion at I_b, small gate keeps the OTA2 pole high")
sheet.mos("M_cas", "nfet_01v8", "ng", "gate", "x", "VSS", 0.5, 1,
          "replica of M2, holds x at b so the V_DS factor cancels")
sheet.mos("M_cas_weak", "nfet_01v8", "ng", "ng", "x", "VSS", 0.42, 4,
          "weak diode, keeps ng bounded when gate falls and M_cas is off")
sheet.mos("M_ref", "nfet_01v8", "x", "ng", "VSS", "VSS", 1, 8, "sink reference, matched to M_sink")
sheet.mos("M_sink", "nfet_01v8", "b", "ng", "VSS", "VSS", 1, 8, "I_b sink at b, long for matching")
sheet.mim("C1", "vc", "VSS", 30, 30, "29 x 1.82 pF = 52.7 pF integrator", mf=29)
sheet.mim("C_hold", "vcs", "VSS", 22.2, 22.2, "2 pF hold, 25x below C1", mf=2)
sheet.mos("Msw_s", "nfet_01v8", "vc", "phi_s", "vcs", "VSS", 0.42, 0.5,
          "sampler, its charge nets to zero each period")
sheet.capacitor("C_wire_vc", "vc", "VSS", "30f")
sheet.capacitor("C_wire_vcs", "vcs", "VSS", "30f")
sheet.capacitor("C_wire_gate", "gate", "VSS", "20f")

sheet.section("Precharge during rst", -1200, 100)
sheet.mos("Mb_tail", "pfet_01v8", "btail0", "ib", "VDD", "VDD", 1, 0.25,
          "about 90 nA, short L, slews C1 to vpre in 0.3 ms", mult=3)
sheet.mos("Mb_en", "pfet_01v8", "btail", "rst_n", "btail0", "VDD", 4, 0.5, "buffer tail on only during rst")
sheet.mos("Mb_inp", "pfet_01v8", "bm", "vpre", "btail", "VDD", 4, 1, "buffer input, vpre sees only a gate")
sheet.mos("Mb_inn", "pfet_01v8", "bout", "vc", "btail", "VDD", 4, 1, "unity feedback from vc")
sheet.mos("Mb_md", "nfet_01v8", "bm", "bm", "VSS", "VSS", 2, 1, "buffer mirror")
sheet.mos("Mb_mo", "nfet_01v8", "bout", "bm", "VSS", "VSS", 2, 1, "buffer mirror")
sheet.mos("Msw_vc", "nfet_01v8", "bout", "rst", "vc", "VSS", 0.42, 2,
          "buffer onto vc, L=2 for low leakage at vc")
sheet.mos("Msw_vcs", "nfet_01v8", "bout", "rst", "vcs", "VSS", 0.42, 2,
          "buffer onto vcs, L=2 for low leakage")
sheet.mos("M_pre", "nfet_01v8", "pre_d", "gate", "b", "VSS", 0.5, 0.5,
          "second follower, lets OTA2 set b during rst")
sheet.mos("Msw_pre", "nfet_01v8", "pre_s", "rst", "pre_d", "VSS", 0.42, 0.5,
          "NMOS so pre_d floats up and the switch stays reverse biased")
sheet.mos("Msw_m2", "nfet_01v8", "m2d", "rst_n", "vc", "VSS", 0.42, 0.5,
          "keeps C1 from dumping into b during rst")
sheet.mos("M_rsink", "nfet_01v8", "rsink", "ng", "VSS", "VSS", 20, 0.5,
          "about 10 nA pull-down of b during rst, against the 30 nA pull-up")
sheet.mos("Msw_rsink", "nfet_01v8", "b", "rst", "rsink", "VSS", 0.42, 2, "long for low leakage at b")
sheet.mos("Msw_acq", "nfet_01v8", "acq", "acq_en", "vc", "VSS", 0.42, 0.5,
          "acquisition current on from release until M2 conducts")

sheet.section("Acquisition detector", -1200, 600)
sheet.mos("M_det", "nfet_01v8", "det_s", "gate", "b", "VSS", 0.5, 1,
          "replica of M2, conducts when M2 conducts")
sheet.mos("Msw_det", "nfet_01v8", "det_d", "det_en", "det_s", "VSS", 0.42, 0.5,
          "disconnects M_det once acquisition ends")
sheet.inverter("inv_det", "det_d", "det", l=2, note="L=2 limits crowbar current on a slow input")

sheet.section("Acquisition sequencer", -1200, 1100)
sheet.inverter("inv_rst", "rst", "rst_n")
sheet.inverter("inv_phis", "phi_s", "phis_n")
sheet.nand2("nd_s1", "phi_s", "rst_n", "set1_n")
sheet.nand2("nd_m", "set1_n", "mb", "m")
sheet.nand2("nd_mb", "rst_n", "m", "mb")
sheet.nand2("nd_s2", "m", "phis_n", "set2_n")
sheet.nand2("nd_q", "set2_n", "qb", "q")
sheet.nand2("nd_qb", "rst_n", "q", "qb")
sheet.nand3("nd_clr", "q", "phi_s", "det", "clr_n")
sheet.nand2("nd_arm", "rst_n", "armb", "arm")
sheet.nand2("nd_armb", "clr_n", "arm", "armb")
sheet.nand2("nd_den", "q", "arm", "det_en_n")
sheet.inverter("inv_den", "det_en_n", "det_en")
sheet.nand2("nd_acq", "arm", "rst_n", "acq_en_n")
sheet.inverter("inv_acq", "acq_en_n", "acq_en")

sheet.write()
