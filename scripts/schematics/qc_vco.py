#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_vco.py   writes the qc_vco schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

P, PH, N = "pfet_01v8", "pfet_01v8_hvt", "nfet_01v8"
LEAKAGE = "long L for low leakage"

sheet = Sheet("qc_vco", "current-starved ring VCO with squarer", x=-1200, y=-1500, nrd="'0.29 / W'")
sheet.ports(("ipin", "vcs"), ("iopin", "ib"), ("ipin", "en"), ("opin", "clk"),
            ("opin", "vpre"), ("iopin", "VDD"), ("iopin", "VSS"))

sheet.section("bias and enable", -800, -1300, columns=2, pitch=(400, 150))
for row in [
    ("MPIB", P, "ib", "ib", "VDD", "VDD", 0.5, 2, "two units, receives the 1 nA from qc_bias", 2),
    ("MPFL", P, "nfloor_on", "ib", "VDD", "VDD", 0.5, 2, "one unit, 0.5 nA floor"),
    ("MPFS", P, "nfloor", "en_b", "nfloor_on", "VDD", 0.42, 0.15, "switch"),
    ("MNFD", N, "nfloor", "nfloor", "VSS", "VSS", 0.5, 2, "unit of the stage floor devices"),
    ("MNFH", N, "nfloor", "en_b", "VSS", "VSS", 0.42, 1, f"floor off while disabled, {LEAKAGE}"),
    ("MPPR", P, "vpre_on", "ib", "VDD", "VDD", 0.5, 2, "one unit, 0.5 nA into the replica"),
    ("MPPS", P, "vpre", "en_b", "vpre_on", "VDD", 0.42, 0.15, "switch"),
    ("MNPR1", N, "vpre", "vpre", "vpre_1", "VSS", 0.5, 2,
     "three MNS units in series, so one MNS passes 1.5 nA at vpre"),
    ("MNPR2", N, "vpre_1", "vpre", "vpre_2", "VSS", 0.5, 2, "replica unit"),
    ("MNPR3", N, "vpre_2", "vpre", "VSS", "VSS", 0.5, 2, "replica unit"),
    ("MNPH", N, "vpre", "en_b", "VSS", "VSS", 0.42, 1, f"defined low while disabled, {LEAKAGE}"),
    ("MPEI", P, "en_b", "en", "VDD", "VDD", 0.42, 0.15, "static, minimum size"),
    ("MNEI", N, "en_b", "en", "VSS", "VSS", 0.42, 0.15, "static, minimum size"),
]:
    sheet.mos(*row)

sheet.section("reference branch", 100, -1300, columns=2, pitch=(400, 150))
for row in [
    ("MPR", P, "pbias", "pbias", "VDD", "VDD", 0.5, 1, "one unit, the stages use two"),
    ("MPRH", P, "pbias", "en", "VDD", "VDD", 0.42, 1, f"starve devices off while disabled, {LEAKAGE}"),
    ("MNRS", N, "pbias", "en", "nref", "VSS", 0.42, 0.15, "switch"),
    ("MNR1", N, "nref", "vcs", "nref_vcs", "VSS", 0.5, 2,
     "two MNS units in series carry half a stage current"),
    ("MNR2", N, "nref_vcs", "vcs", "VSS", "VSS", 0.5, 2, "MNS unit"),
    ("MNRF1", N, "nref", "nfloor", "nref_floor", "VSS", 0.5, 2, "two MNF units in series"),
    ("MNRF2", N, "nref_floor", "nfloor", "VSS", "VSS", 0.5, 2, "MNF unit"),
]:
    sheet.mos(*row)
sheet.capacitor("C_wire_pbias", "pbias", "VSS", "5f", at=(900, -1300))
sheet.capacitor("C_wire_vcs", "vcs", "VSS", "5f", at=(900, -1150))

sheet.section("ring", -800, 0)
sheet.text("Stage 1 is a NAND with en. While en is low every node is held at the\n"
           "level its own stage would drive, so no stage fights a hold device.", -800, -40)
for stage in range(1, 6):
    node = f"o{stage}"
    previous = f"o{5 if stage == 1 else stage - 1}"
    starve = f"ns{stage}"
    x, y = -800 + (stage - 1) * 450, 100
    sheet.mos(f"MPS{stage}", P, f"ps{stage}", "pbias", "VDD", "VDD", 0.5, 1,
              "two MPR units, twice the reference current", 2, at=(x, y))
    sheet.mos(f"MPI{stage}", P, node, previous, f"ps{stage}", "VDD", 0.42, 0.5,
              "L sets the node capacitance", at=(x, y + 150))
    if stage == 1:
        sheet.mos("MNI1", N, node, previous, "ne1", "VSS", 0.42, 0.5,
                  "L sets the node capacitance", at=(x, y + 300))
        sheet.mos("MNE1", N, "ne1", "en", starve, "VSS", 0.42, 0.15, "NAND input", at=(x, y + 450))
        y += 450
    else:
        sheet.mos(f"MNI{stage}", N, node, previous, starve, "VSS", 0.42, 0.5,
                  "L sets the node capacitance", at=(x, y + 300))
        y += 300
    sheet.mos(f"MNS{stage}", N, starve, "vcs", "VSS", "VSS", 0.5, 2,
              "subthreshold, lock vcs near 0.42 V at tt", at=(x, y + 150))
    sheet.mos(f"MNF{stage}", N, starve, "nfloor", "VSS", "VSS", 0.5, 2,
              "floor, runs the ring at vcs = 0", at=(x, y + 300))
    if stage in (2, 4):
        sheet.mos(f"MNH{stage}", N, node, "en_b", "VSS", "VSS", 0.42, 1,
                  f"hold low while disabled, {LEAKAGE}", at=(x, y + 450))
    else:
        sheet.mos(f"MPH{stage}", P, node, "en", "VDD", "VDD", 0.42, 1,
                  f"hold high while disabled, {LEAKAGE}", at=(x, y + 450))

sheet.section("squarer", -800, 1400)
sheet.text("The first two stages are starved at 4 and 32 times the ring current to\n"
           "limit crowbar current on the slow ring edges. High-Vt PMOS in the last two\n"
           "stages narrows the input range in which both devices conduct.", -800, 1360)
starved = [
    ("MPQS1", P, "qp1", "pbias", "VDD", "VDD", 0.5, 1, "8 MPR units, 4 stage currents", 8),
    ("MPQ1", P, "q1", "o5", "qp1", "VDD", 0.42, 0.15, "minimum gate load on o5"),
    ("MNQ1", N, "q1", "o5", "qn1", "VSS", 0.42, 0.15, "minimum gate load on o5"),
    ("MNQS1", N, "qn1", "vcs", "VSS", "VSS", 0.5, 2, "4 MNS units", 4),
    ("MNQF1", N, "qn1", "nfloor", "VSS", "VSS", 0.5, 2, "4 MNF units", 4),
    ("MNQH1", N, "q1", "en_b", "VSS", "VSS", 0.42, 1, f"hold low while disabled, {LEAKAGE}"),
    ("MPQS2", P, "qp2", "pbias", "VDD", "VDD", 0.5, 1, "64 MPR units, 32 stage currents", 64),
    ("MPQ2", P, "q2", "q1", "qp2", "VDD", 0.42, 0.15, "minimum"),
    ("MNQ2", N, "q2", "q1", "qn2", "VSS", 0.42, 0.15, "minimum"),
    ("MNQS2", N, "qn2", "vcs", "VSS", "VSS", 0.5, 2, "32 MNS units", 32),
    ("MNQF2", N, "qn2", "nfloor", "VSS", "VSS", 0.5, 2, "32 MNF units", 32),
    ("MPQH2", P, "q2", "en", "VDD", "VDD", 0.42, 1, f"hold high while disabled, {LEAKAGE}"),
]
for index, row in enumerate(starved):
    column, line = divmod(index, 6)
    sheet.mos(*row, at=(-800 + 500 * column, 1500 + 150 * line))
sheet.mos("MPQ3", PH, "q3", "q2", "VDD", "VDD", 0.42, 1, "long L limits crowbar on the 100 ns edge",
          at=(200, 1500))
sheet.mos("MNQ3", N, "q3", "q2", "VSS", "VSS", 0.42, 1, "long L limits crowbar", at=(200, 1650))
sheet.mos("MPQ4", PH, "clk", "q3", "VDD", "VDD", 0.84, 0.15, "drives three flip-flop clocks in about 2 ns",
          at=(700, 1500))
sheet.mos("MNQ4", N, "clk", "q3", "VSS", "VSS", 0.42, 0.15, "drives three flip-flop clocks", at=(700, 1650))
sheet.capacitor("C_wire_clk", "clk", "VSS", "5f", at=(700, 1850))
sheet.capacitor("C_wire_nfloor", "nfloor", "VSS", "3f", at=(700, 2000))

sheet.write()
