qc_vco driving the qc_logic transistor netlist
* ------------------------------------------------------------------------------
* vco_logic.sp   VCO periods counted by the transistor logic
* ------------------------------------------------------------------------------
* The step and tolerances are those of the whole-timer decks, so that this deck shows
* whether the kit flip-flops count the squarer's own edges there.

.param vdd=1.8
.param vcs_set=0.4165
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_vco.spice
.include ../build/netlists/qc_logic.spice
.temp 27

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vbias     vdd_bias  0         {vdd}
Vvco      vdd_vco   0         {vdd}
Vlogic    vdd_logic 0         {vdd}
Vcs       vcs_src   0         {vcs_set}
Rcs       vcs_src   vcs       1meg
Xhold     vcs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=1

* en rises at 5 us; the bias runs from the operating point, so bias_ok is already high
Ven       en_src    0         pwl(0 0 5u 0 5.005u {vdd})
Ren       en_src    en        1k

* ------------------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------------------
Xbias     ib_ota1 ib_ota2 ib_integ ib_vco bias_ok vdd_bias vdd_bias 0 qc_bias
Xdiode1   ib_ota1 ib_ota1 vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode2   ib_ota2 ib_ota2 vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode3   ib_integ ib_integ vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xvco      vcs ib_vco run clk vpre vdd_vco 0 qc_vco
Xlogic    clk en bias_ok slow pre_ok phi_r phi_c phi_z phi_s chop phi1 phi2 rst clk_out lock
+         run acq_en vdd_logic 0 qc_logic

* qc_integ's levels from a start at lock
Vslow     slow_src  0         0
Rslow     slow_src  slow      10k
Vpre_ok   pre_ok_src 0        pwl(0 0 5u 0 5.005u {vdd})
Rpre_ok   pre_ok_src pre_ok   10k

* switch gates on each phase in the timer; clk_out and lock leave the macro
Cphi_r    phi_r     0         7.1f
Cphi_c    phi_c     0         0.75f
Cphi_z    phi_z     0         0.75f
Cphi_s    phi_s     0         14f
Cchop     chop      0         33.2f
Cphi1     phi1      0         37.9f
Cphi2     phi2      0         37.9f
Crst      rst       0         28f
Cclk_out  clk_out   0         50f
Clock     lock      0         50f
Cacq_en   acq_en    0         2.2f
Cvpre     vpre      0         20f

.control
set num_threads=1
save v(clk) v(clk_out) v(rst) i(Vlogic)

let v_mid = 0.5*supply
let out_edges = vector(40)
let n_out = 0
let t_release = -1
let wrong = 0
let k = 1
let j = 1
let t_edge = -1
let more = 1
let n_clk = 0
let t_from = 0
let t_to = 0
let clk_first = -1
let clk_last = -1

tran 0.5u 1.6m
rusage all

meas tran clk_first when v(clk)=v_mid rise=20
meas tran clk_last when v(clk)=v_mid rise=90
if clk_first > 0 and clk_last > clk_first
  let vco_freq = 70/(clk_last - clk_first)
  echo "FIGURE vco_freq_hz           $&vco_freq"
end

* ------------------------------------------------------------------------------
* VCO periods in each output period after release
* ------------------------------------------------------------------------------
meas tran t_release when v(rst)=v_mid fall=1
if t_release > 0
  let k = 1
  let t_edge = 1
  while k < 40 and t_edge > 0
    let t_edge = -1
    meas tran t_edge when v(clk_out)=v_mid rise=$&k td=$&t_release
    if t_edge > 0
      let out_edges[n_out] = t_edge
      let n_out = n_out + 1
    end
    let k = k + 1
  end

  let j = 1
  while j < n_out
    let t_from = out_edges[j-1]
    let t_to = out_edges[j]
    let n_clk = 0
    let k = 1
    let more = 1
    while more = 1 and k < 100
      let t_edge = -1
      meas tran t_edge when v(clk)=v_mid rise=$&k td=$&t_from
      if t_edge > 0 and t_edge < t_to
        let n_clk = n_clk + 1
        let k = k + 1
      else
        let more = 0
      end
    end
    if n_clk <> 8
      let wrong = wrong + 1
    end
    echo "RESULT output_period $&j vco_periods $&n_clk"
    let j = j + 1
  end
  let judged = n_out - 1
  echo "FIGURE output_periods_judged $&judged"
  echo "FIGURE periods_not_eight     $&wrong"
else
  echo "FAIL reset never released"
end
.endc
.end
