* ------------------------------------------------------------------------------
* qc_core.spice   frequency-locked loop of the timer
* ------------------------------------------------------------------------------
* Each block group has its own supply pin so that a bench can read its current;
* qc_top joins them. The phases come from qc_logic, which qc_top places beside it.

.subckt qc_core en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3
+ phi_r phi_c phi_z phi_s chop phi1 phi2 rst run clk bias_ok acq_en slow pre_ok
+ vdd_bias vdd_ref vdd_ota vdd_rbranch vdd_cbranch vdd_integ vdd_vco VSS

* bias and references
Xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd_bias VSS    qc_bias
Xref   vp vn phi1 phi2 vdd_ref VSS                                 qc_refgen

* resistor branch, A held at VDD/8
Xota1  vp a gate_r ib_ota1 chop vdd_ota VSS                        qc_ota
Xrbr   gate_r a b phi_r tc0 tc1 tc2 tc3 rst ib_ota1 vdd_rbranch VSS qc_rbranch

* summing node B, held at VDD/16
Xcbr   b phi_c phi_z f0 f1 f2 f3 f4 f5 f6 f7 vdd_cbranch VSS       qc_cbranch
Xota2  vn b gate_c ib_ota2 chop vdd_ota VSS                        qc_ota
Xint   gate_c b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd_integ VSS
+      qc_integ

* oscillator
Xvco   vcs ib_vco run clk vpre vdd_vco VSS                         qc_vco

* estimated wire load of the clock run to qc_logic
C_wire_clk clk VSS 20f
.ends qc_core
