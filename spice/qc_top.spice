* ------------------------------------------------------------------------------
* qc_top.spice   quotientclock macro
* ------------------------------------------------------------------------------

.subckt qc_top en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock VDD VSS
Xcore  en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3
+      phi_r phi_c phi_z phi_s chop phi1 phi2 rst run clk bias_ok acq_en slow pre_ok
+      VDD VDD VDD VDD VDD VDD VDD VSS qc_core
Xlogic clk en bias_ok slow pre_ok phi_r phi_c phi_z phi_s chop phi1 phi2 rst clk_out lock run
+      acq_en VDD VSS qc_logic
.ends qc_top
