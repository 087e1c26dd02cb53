quotientclock start-up bench
* ------------------------------------------------------------------------------
* startup.sp   power-up from a 100 us supply ramp, en tied to VDD
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vsup={vdd}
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

V_supply supply 0 PWL(0 0 100u {vsup})
R_supply supply vdd 1
R_en     vdd en 10k

Xdut     en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock vdd 0 qc_top

* The kit flip-flops resolve the wrong state when a VCO edge falls inside a long
* time step at the default tolerance, so the whole timer runs at reltol 1e-5.
.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(lock) v(vdd)
tran 0.5u 14m
wrdata startup.dat v(clk_out) v(lock) v(vdd)
.endc
.end
