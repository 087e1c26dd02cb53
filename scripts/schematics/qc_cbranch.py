#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# qc_cbranch.py   writes the qc_cbranch schematic
# ------------------------------------------------------------------------------
from schematic import Sheet

sheet = Sheet("qc_cbranch", "switched capacitor branch with frequency trim", x=-1700, y=-1500, nrd="0")
sheet.ports(("iopin", "b"), ("ipin", "phi_c"), ("ipin", "phi_z"),
            *[("ipin", f"f{bit}") for bit in range(8)], ("iopin", "VDD"), ("iopin", "VSS"))

sheet.section("Reservoir and base capacitor", -1200, -800)
sheet.mim("C_B", "b", "VSS", 30, 30, "55 x 1.82 pF = 100 pF, holds b through phi_c", mf=55)
sheet.mim("C_base", "top", "VSS", 29.43, 29.43, "2 x 1.75 pF = 3.50 pF at code 0", mf=2)
sheet.mos("Msw_c", "nfet_01v8", "b", "phi_c", "top", "VSS", 0.42, 0.15,
          "minimum size, channel charge 0.1 percent of the window charge")
sheet.mos("Msw_z", "nfet_01v8", "top", "phi_z", "VSS", "VSS", 0.42, 0.15,
          "minimum size, discharges 8.6 pF in under 1 us")
sheet.capacitor("C_wire_top", "top", "VSS", "30f")
sheet.capacitor("C_wire_b", "b", "VSS", "50f")

sheet.section("Binary trim units", -1200, -200)
for bit in range(8):
    sheet.mim(f"C_f{bit}", f"u{bit}", "VSS", 3.01, 3.01, f"{2 ** bit} x 20 fF unit", mf=2 ** bit)
    sheet.mos(f"Msel{bit}", "nfet_01v8", "top", f"f{bit}", f"u{bit}", "VSS", 1, 0.15,
              "static select, Ron x C under 2 ns")
    sheet.mos(f"Mgnd{bit}", "nfet_01v8", f"u{bit}", f"fb{bit}", "VSS", "VSS", 0.42, 0.15,
              "holds an unselected unit empty")
    sheet.inverter(f"inv{bit}", f"f{bit}", f"fb{bit}")

sheet.write()
