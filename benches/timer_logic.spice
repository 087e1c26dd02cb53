* ------------------------------------------------------------------------------
* timer_logic.spice   qc_logic gate netlist co-simulated in Icarus
* ------------------------------------------------------------------------------
* Needs the parameter vsup. The kit flip-flops mis-count in long whole-timer
* transients, so the whole-timer benches run the synthesised gate netlist with
* the kit's functional cell models through d_cosim; the transistor netlist of
* qc_logic is simulated alone by the loop bench. Ports are those of qc_logic.

.subckt qc_logic_events clk en bias_ok slow pre_ok phi_r phi_c phi_z phi_s chop
+ phi1 phi2 rst clk_out lock run acq_en VDD VSS

* input pins of the kit cells
C_clk      clk      VSS  2.1f
C_en       en       VSS  12.3f
C_bias_ok  bias_ok  VSS  1.5f
C_slow     slow     VSS  1.5f
C_pre_ok   pre_ok   VSS  1.5f

A_in   [clk en bias_ok slow pre_ok] [clk_d en_d bias_ok_d slow_d pre_ok_d] logic_in
A_gate [clk_d en_d bias_ok_d slow_d pre_ok_d]
+      [phi_r_d phi_c_d phi_z_d phi_s_d chop_d phi1_d phi2_d rst_d clk_out_d lock_d run_d acq_en_d]
+      logic_gates
A_out  [phi_r_d phi_c_d phi_z_d phi_s_d chop_d phi1_d phi2_d rst_d clk_out_d lock_d run_d acq_en_d]
+      [phi_r phi_c phi_z phi_s chop phi1 phi2 rst clk_out lock run acq_en] logic_out

.model logic_in    adc_bridge(in_low={0.5*vsup} in_high={0.5*vsup} rise_delay=100p fall_delay=100p)
.model logic_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/qc_logic.vvp"]
.model logic_out   dac_bridge(out_low=0 out_high={vsup} out_undef={0.5*vsup} t_rise=500p t_fall=500p)
.ends qc_logic_events
