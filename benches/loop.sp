quotientclock loop bench
* ------------------------------------------------------------------------------
* loop.sp   locked timer with the supply current of each block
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
.include timer_inputs.spice

* ------------------------------------------------------------------------------
* supply with one ammeter per block group
* ------------------------------------------------------------------------------
V_supply    supply 0 {vsup}
R_supply    supply vdd 1
V_bias      vdd vdd_bias    0
V_ref       vdd vdd_ref     0
V_ota       vdd vdd_ota     0
V_rbranch   vdd vdd_rbranch 0
V_cbranch   vdd vdd_cbranch 0
V_integ     vdd vdd_integ   0
V_vco       vdd vdd_vco     0
V_logic     vdd vdd_logic   0

* ------------------------------------------------------------------------------
* macro core, enable released at 1 us
* ------------------------------------------------------------------------------
* The core is wrapped so that its nets carry the same names as in qc_top.
.subckt loop_macro en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock
+ vdd_bias vdd_ref vdd_ota vdd_rbranch vdd_cbranch vdd_integ vdd_vco vdd_logic VSS
Xcore en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock
+ vdd_bias vdd_ref vdd_ota vdd_rbranch vdd_cbranch vdd_integ vdd_vco vdd_logic VSS qc_core
.ends loop_macro

V_en   en_drive 0 PWL(0 0 1u 0 1.01u {vsup})
R_en   en_drive en 10k

Xdut   en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock
+      vdd_bias vdd_ref vdd_ota vdd_rbranch vdd_cbranch vdd_integ vdd_vco vdd_logic 0 loop_macro

.include timer_state.spice

* The kit flip-flops resolve the wrong state when a VCO edge falls inside a long
* time step at the default tolerance, so the whole timer runs at reltol 1e-5.
.option reltol=1e-5

.control
set num_threads=1
save v(clk_out) v(vdd) i(v_bias) i(v_ref) i(v_ota) i(v_rbranch) i(v_cbranch) i(v_integ) i(v_vco) i(v_logic)
tran 0.5u 3m
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(clk_out) v(vdd) i(v_bias) i(v_ref) i(v_ota) i(v_rbranch) i(v_cbranch) i(v_integ) i(v_vco) i(v_logic)
.endc
.end
