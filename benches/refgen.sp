qc_refgen V_N/V_P ratio against supply
* ------------------------------------------------------------------------------
* refgen.sp   reference chain ratio at three supplies
* ------------------------------------------------------------------------------

.param vdd=1.8
.param tvco=15.625u
.param edge=0.3n
.param gate=0.5
.csparam chain_period={4*tvco}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_sc2to1.spice
.include ../build/netlists/qc_ota.spice
.include ../spice/qc_refgen.spice
.temp 27

* The ratio moves by a few 1e-4 over the supply range, which the default reltol hides.
.option reltol=1e-5

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------
* gray0 and the xnor of gray2 and gray1 as qc_logic's flip-flops give them; phi1, phi2
* and chop come from the same kit cells that drive them in qc_logic
Vgray0    gray0_s  0        pulse 0 {vdd} {1*tvco} {edge} {edge} {2*tvco-edge} {4*tvco}
Rgray0    gray0_s  gray0    1k
Vnchop    nchop_s  0        pulse {vdd} 0 {2*tvco} {edge} {edge} {2*tvco-edge} {4*tvco}
Rnchop    nchop_s  nchop    1k
Xphi1     gray0 nchop 0 0 VDD VDD phi1 sky130_fd_sc_hd__and2_1
Xphi2     gray0 nchop 0 0 VDD VDD phi2 sky130_fd_sc_hd__nor2_1
Xchop     nchop 0 0 VDD VDD chop sky130_fd_sc_hd__clkinv_1

Vsupply   VDD      0        {vdd}
Xref      vp vn phi1 phi2 VDD 0 qc_refgen

* ------------------------------------------------------------------------------
* OTA loads
* ------------------------------------------------------------------------------
* Each OTA has its reservoir (A or B, 100 pF) on the other input. Its output is held
* near the follower gate level through 10 MOhm, as its loop holds it at lock; left
* open, the output creeps and the ratio drifts by 1e-5 a period through the chopper.
Vres1     res1_s   0        {vdd/8}
Rres1     res1_s   res1     1meg
Xcres1    res1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=56
Vres2     res2_s   0        {vdd/16}
Rres2     res2_s   res2     1meg
Xcres2    res2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=56

Ibias1    ib1      0        5n
Ibias2    ib2      0        5n
Xota1     vp res1 out1 ib1 chop VDD 0 qc_ota
Xota2     vn res2 out2 ib2 chop VDD 0 qc_ota
Vgate     gate_s   0        {gate}
Rout1     out1     gate_s   10meg
Rout2     out2     gate_s   10meg

* ------------------------------------------------------------------------------
* Chain started at its ideal levels
* ------------------------------------------------------------------------------
* flying capacitors as phi2 left them
.ic v(xref.half)={vdd/2} v(xref.quarter)={vdd/4} v(vp)={vdd/8} v(vn)={vdd/16}
.ic v(xref.xhalf.top_a)={vdd/2} v(xref.xhalf.bot_a)=0
.ic v(xref.xhalf.top_b)={vdd/2} v(xref.xhalf.bot_b)={vdd}
.ic v(xref.xquarter.top_a)={vdd/4} v(xref.xquarter.bot_a)=0
.ic v(xref.xquarter.top_b)={vdd/4} v(xref.xquarter.bot_b)={vdd/2}
.ic v(xref.xeighth.top_a)={vdd/8} v(xref.xeighth.bot_a)=0
.ic v(xref.xeighth.top_b)={vdd/8} v(xref.xeighth.bot_b)={vdd/4}
.ic v(xref.xsixteen.top_a)={vdd/16} v(xref.xsixteen.bot_a)=0
.ic v(xref.xsixteen.top_b)={vdd/16} v(xref.xsixteen.bot_b)={vdd/8}
.ic v(res1)={vdd/8} v(res2)={vdd/16}

.control
set num_threads=1
save v(vp) v(vn)

* ------------------------------------------------------------------------------
* Ratio at each supply
* ------------------------------------------------------------------------------
* 24 chain periods; the ratio settles to 1e-6 within 16. The last period is measured
* and the one before it must agree within 1e-6.
let supply_list = vector(3)
compose supply_list values 1.62 1.8 1.98
let error_list = vector(3)
let valid = 1
let t_stop = 24*chain_period
let t_last = t_stop - chain_period
let t_prev = t_stop - 2*chain_period

let i = 0
while i < 3
  let vdd_now = supply_list[i]
  alterparam vdd = $&vdd_now
  reset
  tran 1u $&t_stop

  let vp_last = -1
  let vn_last = -1
  let vp_prev = -1
  let vn_prev = -1
  meas tran vp_last avg v(vp) from=$&t_last to=$&t_stop
  meas tran vn_last avg v(vn) from=$&t_last to=$&t_stop
  meas tran vp_prev avg v(vp) from=$&t_prev to=$&t_last
  meas tran vn_prev avg v(vn) from=$&t_prev to=$&t_last
  if vp_last > 0 and vn_last > 0 and vp_prev > 0 and vn_prev > 0
    let error_now = (2*vn_last/vp_last - 1)*100
    let error_before = (2*vn_prev/vp_prev - 1)*100
    let vp_error = (8*vp_last/vdd_now - 1)*100
    let error_list[i] = error_now
    if abs(error_now - error_before) > 1e-4
      let valid = 0
      echo "FAIL ratio at $&vdd_now V still moving: $&error_before then $&error_now %"
    end
    echo "RESULT vdd_V $&vdd_now ratio_error_pct $&error_now vp_error_pct $&vp_error"
  else
    let valid = 0
    echo "FAIL no average of vp or vn at $&vdd_now V"
  end
  let i = i + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if valid = 1
  let error_low = error_list[0]
  let error_nom = error_list[1]
  let error_high = error_list[2]
  let change = error_high - error_low
  let spread = vecmax(error_list) - vecmin(error_list)
  echo "FIGURE ratio_error_1v62_pct  $&error_low"
  echo "FIGURE ratio_error_1v80_pct  $&error_nom"
  echo "FIGURE ratio_error_1v98_pct  $&error_high"
  echo "FIGURE ratio_change_pct      $&change"
  echo "FIGURE ratio_spread_pct      $&spread"
else
  echo "FAIL no ratio figures"
end
.endc
.end
