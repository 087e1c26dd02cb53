* ------------------------------------------------------------------------------
* timer_dut.spice   macro, enable and starting state for whole-timer runs
* ------------------------------------------------------------------------------
* Needs node vdd and the parameter vsup. The macro is qc_top with its logic
* co-simulated, and each block group draws through its own ammeter. The analog
* blocks start from the corner's typed levels. Icarus cannot take a state
* from .ic, so the logic alone sees en low for its first 100 ns, which puts it in
* the reset state that follows power-up.

V_bias      vdd vdd_bias    0
V_ref       vdd vdd_ref     0
V_ota       vdd vdd_ota     0
V_rbranch   vdd vdd_rbranch 0
V_cbranch   vdd vdd_cbranch 0
V_integ     vdd vdd_integ   0
V_vco       vdd vdd_vco     0

V_en        en_drive       0 {vsup}
R_en        en_drive       en 10k
V_en_logic  en_logic_drive 0 PWL(0 0 100n 0 110n {vsup})
R_en_logic  en_logic_drive en_logic 10k

Xcore  en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3
+      phi_r phi_c phi_z phi_s chop phi1 phi2 rst run clk bias_ok acq_en slow pre_ok
+      vdd_bias vdd_ref vdd_ota vdd_rbranch vdd_cbranch vdd_integ vdd_vco 0 qc_core
Xlogic clk en_logic bias_ok slow pre_ok phi_r phi_c phi_z phi_s chop phi1 phi2 rst clk_out lock
+      run acq_en vdd 0 qc_logic_events

