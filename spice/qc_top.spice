* ------------------------------------------------------------------------------
* qc_top.spice   quotientclock macro
* ------------------------------------------------------------------------------

.subckt qc_top en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock VDD VSS
Xcore en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock
+     VDD VDD VDD VDD VDD VDD VDD VDD VSS qc_core
.ends qc_top
