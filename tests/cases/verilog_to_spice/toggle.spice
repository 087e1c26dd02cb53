.subckt toggle clk en q q_bar VDD VSS
X_1_ q VSS VSS VDD VDD _0_ sky130_fd_sc_hd__inv_1
X_2_ clk _0_ en VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1
X_3_ q VDD VSS VSS VDD VDD q_bar sky130_fd_sc_hd__nand2_1
.ends toggle
