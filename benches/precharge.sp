precharge of vc and vcs through the synchronised reset
* ------------------------------------------------------------------------------
* precharge.sp   vc precharge and release, bias to logic
* ------------------------------------------------------------------------------
* Set vc_start to a typed level to show that the precharge never pulls vc down;
* 0 is the power-up case. A typed run also sets ramp to 1u, because a typed vc
* above a VDD still ramping drains into the n-wells of the PMOS on vc, and the
* whole-timer runs start at full supply. The corner comes from the .lib line and
* the parameters below, which a run at ss_cold or ff_hot replaces.

.param vdd=1.8
.param vc_start=0
.param ramp=100u
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_cbranch.spice
.include ../build/netlists/qc_integ.spice
.include ../build/netlists/qc_vco.spice
.temp 27

* ------------------------------------------------------------------------------
* Supply ramp and references
* ------------------------------------------------------------------------------

v_other  vdd       0  PWL(0 0 {ramp} {vdd})
v_integ  vdd       vdd_integ 0
v_en     en_drive  0  PWL(0 0 {ramp} {vdd})
r_en     en_drive  en 10k
v_vn     vn_drive  0  PWL(0 0 {ramp} {vdd/16})
r_vn     vn_drive  vn 100k
v_code   f_high    0  PWL(0 0 {ramp} {vdd})

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias
xd1    ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota   vn b gate ib_ota2 chop vdd 0 qc_ota
xcb    b phi_c phi_z 0 0 f_high 0 0 0 f_high 0 vdd 0 qc_cbranch
xint   gate b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd_integ 0 qc_integ
xvco   vcs ib_vco run clk vpre vdd 0 qc_vco

* OTA1 chopper and the reference chain take the rest of the phases
c_phi_r  phi_r  0  7.1f
c_phi1   phi1   0  37.9f
c_phi2   phi2   0  37.9f
c_chop   chop   0  16.6f
c_clk    clk    0  20f
c_clkout clk_out 0 50f
c_lock   lock   0  50f

* ------------------------------------------------------------------------------
* Logic, gate netlist in Icarus
* ------------------------------------------------------------------------------
* Icarus takes no state from .ic, so en stays low for the logic's first 100 ns.

v_en_logic  en_logic_drive 0 PWL(0 0 100n 0 110n {vdd})
r_en_logic  en_logic_drive en_logic 10k
c_in_clk    clk      0  2.1f
c_in_en     en_logic 0  12.3f
c_in_ok     bias_ok  0  1.5f
c_in_slow   slow     0  1.5f
c_in_pre    pre_ok   0  1.5f

a_in   [clk en_logic bias_ok slow pre_ok] [clk_d en_d bias_ok_d slow_d pre_ok_d] logic_in
a_gate [clk_d en_d bias_ok_d slow_d pre_ok_d]
+      [phi_r_d phi_c_d phi_z_d phi_s_d chop_d phi1_d phi2_d rst_d clk_out_d lock_d run_d acq_en_d]
+      logic_gates
a_out  [phi_r_d phi_c_d phi_z_d phi_s_d chop_d phi1_d phi2_d rst_d clk_out_d lock_d run_d acq_en_d]
+      [phi_r phi_c phi_z phi_s chop phi1 phi2 rst clk_out lock run acq_en] logic_out

.model logic_in    adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
.model logic_gates d_cosim simulation="ivlng" sim_args=["../build/logic/qc_logic.vvp"]
.model logic_out   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=500p t_fall=500p)

.ic v(vc)={vc_start} v(vcs)={vc_start}

* ngspice puts gmin across every junction, which reads as about 1 pA/V of
* leakage at vc and moves a held vc by about 0.1 mV/ms. Lower it so that the
* figures are the devices' own.
.option gmin=1e-15

.control
set num_threads=1
save v(vc) v(vcs) v(vpre) v(run) v(rst) v(pre_ok) v(slow) v(acq_en) v(clk_out) v(gate) v(b) i(v_integ)
tran 0.1u 5m 0 0.1u uic

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------

let v_half = 0.5*supply
meas tran t_run     when v(run)=$&v_half rise=1
meas tran t_pre_ok  when v(pre_ok)=$&v_half rise=1
meas tran t_release when v(rst)=$&v_half fall=1
meas tran vc_run    find v(vc)   when v(run)=$&v_half rise=1
meas tran vc_ok     find v(vc)   when v(pre_ok)=$&v_half rise=1
meas tran vc_rel    find v(vc)   when v(rst)=$&v_half fall=1
meas tran vcs_rel   find v(vcs)  when v(rst)=$&v_half fall=1
meas tran vpre_rel  find v(vpre) when v(rst)=$&v_half fall=1
meas tran vc_min    min  v(vc)   from=$&t_run to=$&t_release
meas tran i_peak    min  i(v_integ) from=$&t_run to=$&t_release
let t_after = t_release + 50u
let t_end = t_release + 150u
meas tran i_after   avg  i(v_integ) from=$&t_after to=$&t_end

let ms = 1e3
let mv = 1e3
let na = -1e9
print t_run*ms t_pre_ok*ms t_release*ms
print vc_run*mv vc_ok*mv vc_rel*mv vcs_rel*mv vpre_rel*mv vc_min*mv
print (vcs_rel - vpre_rel)*mv i_peak*na i_after*na

* vc through the reset, from 50 us after run rises to just before release; the
* figure of a typed run (mV)
let t_held = t_run + 50u
let t_last = t_release - 5u
meas tran vc_held find v(vc) at=$&t_held
meas tran vc_last find v(vc) at=$&t_last
let reset_move = (vc_last - vc_held)*mv
print reset_move
.endc

.end
