quotientclock line sensitivity bench
* ------------------------------------------------------------------------------
* line.sp   locked frequency at both ends of the supply range
* ------------------------------------------------------------------------------
* The ends are 0.9 and 1.1 times the nominal supply. f(1.8 V) is taken as the
* mean of the two ends.

.param vdd=1.8
.param scale=0.9
.param vsup={vdd*scale}
.param ftrim=97
.param tctrim=10
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_sc2to1.spice
.include ../build/netlists/qc_rbranch.spice
.include ../build/netlists/qc_cbranch.spice
.include ../build/netlists/qc_integ.spice
.include ../build/netlists/qc_vco.spice
.include ../build/netlists/qc_logic.spice
.include ../spice/qc_refgen.spice
.include ../spice/qc_core.spice
.include ../spice/qc_top.spice
.include timer_inputs.spice
.include timer_dut.spice

V_supply supply 0 {vsup}
R_supply supply vdd 1

* The kit flip-flops resolve the wrong state when a VCO edge falls inside a long
* time step at the default tolerance, so the whole timer runs at reltol 1e-5.
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(vdd)
tran 0.5u 3m
wrdata line_low.dat v(clk_out) v(vdd)
alterparam scale=1.1
reset
tran 0.5u 3m
wrdata line_high.dat v(clk_out) v(vdd)
.endc
.end
