* ------------------------------------------------------------------------------
* qc_refgen.spice   V_P and V_N switched-capacitor reference chain
* ------------------------------------------------------------------------------

.subckt qc_refgen vp vn phi1 phi2 VDD VSS

* divider chain
Xhalf     VDD      half     phi1 phi2 VDD VSS qc_sc2to1
Xquarter  half     quarter  phi1 phi2 VDD VSS qc_sc2to1
Xeighth   quarter  vp       phi1 phi2 VDD VSS qc_sc2to1
Xsixteen  vp       vn       phi1 phi2 VDD VSS qc_sc2to1

* estimated wire loads of the runs to the OTAs
C_wire_vp vp       VSS      50f
C_wire_vn vn       VSS      50f

.ends qc_refgen
