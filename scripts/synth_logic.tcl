# ------------------------------------------------------------------------------
# synth_logic.tcl   qc_logic onto sky130_fd_sc_hd
# ------------------------------------------------------------------------------
# Run through synth_logic.sh, which sets LIBERTY, RTL and NETLIST.

yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top qc_logic $::env(RTL)

# low-power isolation and probe cells are not for general logic
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *_0}

synth -top qc_logic -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

tee -o $::env(NETLIST).stat stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $::env(NETLIST)
