qc_vco driving the qc_logic transistor netlist
* ------------------------------------------------------------------------------
* vco_logic.sp   VCO and logic phases, reset release, current
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vcs_set=0.42
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_vco.spice
.include ../build/netlists/qc_logic.spice

* ------------------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------------------
Vvco     vdd_vco   0      {vdd}
Vlogic   vdd_logic 0      {vdd}
Vcs      vcs_src   0      {vcs_set}
Rcs      vcs_src   vcs    1meg
Cvcs     vcs       0      2p

* en rises at 5 us, bias_ok at 40 us; both through 1 kOhm with 5 ns edges
Ven      en_src    0      pwl(0 0 5u 0 5.005u {vdd})
Ren      en_src    en     1k
Vbias    bias_src  0      pwl(0 0 40u 0 40.005u {vdd})
Rbias    bias_src  bias_ok 1k

* qc_bias sinks 1 nA from ib; the bench stands in for it with a current source
Iib      ib        0      1n

* ------------------------------------------------------------------------------
* device under test and loads
* ------------------------------------------------------------------------------
Xvco     vcs ib en clk vpre vdd_vco 0 qc_vco
Xlogic   clk en bias_ok phi_r phi_c phi_z phi_s chop phi1 phi2 rst clk_out lock vdd_logic 0 qc_logic

* clk_out leaves the macro; each phase drives a few switch gates
Cclk_out clk_out   0      50f
Cphi_r   phi_r     0      10f
Cphi_c   phi_c     0      10f
Cphi_z   phi_z     0      10f
Cphi_s   phi_s     0      5f
Cchop    chop      0      20f
Cphi1    phi1      0      10f
Cphi2    phi2      0      10f
Crst     rst       0      10f
Clock    lock      0      50f
Cvpre    vpre      0      20f

* The logic's flip-flops latch wrong states when a VCO edge falls inside a
* long time step at the default reltol, so it is tightened here.
.option trtol=1 reltol=1e-5
.control
set num_threads=1
save v(vdd_logic) v(clk) v(clk_out) v(phi_r) v(phi_c) v(phi_z) v(phi_s) v(chop) v(phi1) v(phi2) v(rst) v(lock) i(Vlogic) i(Vvco)
tran 20n 1m

* ------------------------------------------------------------------------------
* clk_out frequency and duty over whole periods
* ------------------------------------------------------------------------------
let t_first = -1
let t_last = -1
meas tran t_first when v(clk_out)=0.9 rise=4
meas tran t_last when v(clk_out)=0.9 rise=7
let clk_out_freq = 3/(t_last - t_first)
let t_fall = -1
meas tran t_fall when v(clk_out)=0.9 fall=1 td=$&t_first
let clk_out_duty = (t_fall - t_first)*clk_out_freq*100
meas tran clk_out_low min v(clk_out) from=$&t_first to=$&t_last
meas tran clk_out_high max v(clk_out) from=$&t_first to=$&t_last
meas tran vdd_value find v(vdd_logic) at=1u
let clk_out_swing = (clk_out_high - clk_out_low)/vdd_value*100

* VCO periods per output period
let t_vco_first = -1
meas tran t_vco_first when v(clk)=0.9 rise=1 td=$&t_first
let t_vco_ninth = -1
meas tran t_vco_ninth when v(clk)=0.9 rise=9 td=$&t_first
let vco_periods_ratio = 8/((t_vco_ninth - t_vco_first)*clk_out_freq)

* ------------------------------------------------------------------------------
* phases inside one output period, in VCO periods from the clk_out rise
* ------------------------------------------------------------------------------
let vco_period = (t_vco_ninth - t_vco_first)/8
let t_ref = t_first
meas tran r_rise when v(phi_r)=0.9 rise=1 td=$&t_ref
meas tran r_fall when v(phi_r)=0.9 fall=1 td=$&r_rise
meas tran c_rise when v(phi_c)=0.9 rise=1 td=$&t_ref
meas tran c_fall when v(phi_c)=0.9 fall=1 td=$&c_rise
meas tran z_rise when v(phi_z)=0.9 rise=1 td=$&t_ref
meas tran z_fall when v(phi_z)=0.9 fall=1 td=$&z_rise
meas tran s_rise when v(phi_s)=0.9 rise=1 td=$&t_ref
meas tran s_fall when v(phi_s)=0.9 fall=1 td=$&s_rise
meas tran p1_rise when v(phi1)=0.9 rise=1 td=$&t_ref
meas tran p1_fall when v(phi1)=0.9 fall=1 td=$&p1_rise
meas tran p2_rise when v(phi2)=0.9 rise=1 td=$&t_ref
meas tran p2_fall when v(phi2)=0.9 fall=1 td=$&p2_rise
meas tran chop_rise when v(chop)=0.9 rise=1 td=$&t_ref
meas tran chop_fall when v(chop)=0.9 fall=1 td=$&chop_rise
* counts are taken from the clk_out rise, which is count 4
let phi_r_start = (r_rise - t_ref)/vco_period + 4
let phi_r_start = phi_r_start - 8*floor(phi_r_start/8 + 0.01)
let phi_r_length = (r_fall - r_rise)/vco_period
let phi_c_start = (c_rise - t_ref)/vco_period + 4
let phi_c_start = phi_c_start - 8*floor(phi_c_start/8 + 0.01)
let phi_c_length = (c_fall - c_rise)/vco_period
let phi_z_start = (z_rise - t_ref)/vco_period + 4
let phi_z_start = phi_z_start - 8*floor(phi_z_start/8 + 0.01)
let phi_z_length = (z_fall - z_rise)/vco_period
let phi_s_start = (s_rise - t_ref)/vco_period + 4
let phi_s_start = phi_s_start - 8*floor(phi_s_start/8 + 0.01)
let phi_s_length = (s_fall - s_rise)/vco_period
let phi1_start = (p1_rise - t_ref)/vco_period + 4
let phi1_start = phi1_start - 8*floor(phi1_start/8 + 0.01)
let phi1_length = (p1_fall - p1_rise)/vco_period
let phi2_start = (p2_rise - t_ref)/vco_period + 4
let phi2_start = phi2_start - 8*floor(phi2_start/8 + 0.01)
let phi2_length = (p2_fall - p2_rise)/vco_period
let chop_start = (chop_rise - t_ref)/vco_period + 4
let chop_start = chop_start - 8*floor(chop_start/8 + 0.01)
let chop_length = (chop_fall - chop_rise)/vco_period

* ------------------------------------------------------------------------------
* reset release and supply current
* ------------------------------------------------------------------------------
let t_release = -1
meas tran t_release when v(rst)=0.9 fall=1
let release_out_periods = (t_release - 40u)*clk_out_freq
meas tran rst_start find v(rst) at=1u
meas tran lock_end find v(lock) at=1m
meas tran idd_logic avg i(Vlogic) from=$&t_first to=$&t_last
meas tran idd_vco avg i(Vvco) from=$&t_first to=$&t_last
let logic_nw = -idd_logic*vdd_value*1e9
let vco_nw = -idd_vco*vdd_value*1e9

echo "FIGURE clk_out_freq_hz       $&clk_out_freq"
echo "FIGURE clk_out_duty_pct      $&clk_out_duty"
echo "FIGURE clk_out_swing_pct     $&clk_out_swing"
echo "FIGURE vco_per_out_period    $&vco_periods_ratio"
echo "FIGURE phi_r_start_length    $&phi_r_start $&phi_r_length"
echo "FIGURE phi_c_start_length    $&phi_c_start $&phi_c_length"
echo "FIGURE phi_z_start_length    $&phi_z_start $&phi_z_length"
echo "FIGURE phi_s_start_length    $&phi_s_start $&phi_s_length"
echo "FIGURE phi1_start_length     $&phi1_start $&phi1_length"
echo "FIGURE phi2_start_length     $&phi2_start $&phi2_length"
echo "FIGURE chop_start_length     $&chop_start $&chop_length"
echo "FIGURE rst_at_1us            $&rst_start"
echo "FIGURE rst_release_s         $&t_release"
echo "FIGURE rst_release_out_per   $&release_out_periods"
echo "FIGURE lock_at_1ms           $&lock_end"
echo "FIGURE logic_power_nw        $&logic_nw"
echo "FIGURE vco_power_nw          $&vco_nw"
.endc
.end
