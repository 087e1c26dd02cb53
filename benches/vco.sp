qc_vco frequency, current and floor against vcs
* ------------------------------------------------------------------------------
* vco.sp   qc_vco transfer curve, current, floor and vpre
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vcs_set=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_vco.spice

* ------------------------------------------------------------------------------
* supplies and stimulus
* ------------------------------------------------------------------------------
Vdd      vdd       0      {vdd}
Vlogic   vdd_logic 0      {vdd}
Vcs      vcs_src   0      {vcs_set}
Rcs      vcs_src   vcs    1meg
Cvcs     vcs       0      2p
Ven      en_src    0      pwl(0 0 2u 0 2.005u {vdd})
Ren      en_src    en     1k

* qc_bias sinks 1 nA from ib; the bench stands in for it with a current source,
* which keeps sinking while en is low, so the disabled current includes it
Iib      ib        0      1n

* ------------------------------------------------------------------------------
* device under test and its load
* ------------------------------------------------------------------------------
Xvco     vcs ib en clk vpre vdd 0 qc_vco

* the three counter flip-flops of qc_logic on their own supply
Xff0     clk 0 en 0 0 vdd_logic vdd_logic q0 sky130_fd_sc_hd__dfrtp_1
Xff1     clk 0 en 0 0 vdd_logic vdd_logic q1 sky130_fd_sc_hd__dfrtp_1
Xff2     clk 0 en 0 0 vdd_logic vdd_logic q2 sky130_fd_sc_hd__dfrtp_1

* a vpre-driven gate is all the integrator precharge adds
Cvpre    vpre      0      20f

.option trtol=1
.control
set num_threads=1
save v(clk) v(vpre) v(vcs) i(Vdd)

* ------------------------------------------------------------------------------
* sweep of vcs
* ------------------------------------------------------------------------------
* stop times give at least five clk periods at every point
let vcs_list  = vector(6)
let stop_list = vector(6)
compose vcs_list  values 0     0.30  0.36  0.40  0.44  0.48
compose stop_list values 1m    800u  500u  300u  200u  150u
let count = length(vcs_list)
let freq_list = vector(count)
let idd_list  = vector(count)
let vpre_value = 0
let idd_off = 0
let clk_off = 0

echo "RESULT vcs_V freq_Hz idd_nA"
let i = 0
while i < count
  let vcs_now = vcs_list[i]
  let stop_now = stop_list[i]
  alterparam vcs_set = $&vcs_now
  reset
  tran 20n $&stop_now
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=0.9 rise=2
  meas tran t_stop when v(clk)=0.9 rise=5
  if t_stop > t_start and t_start > 0
    let freq_list[i] = 3/(t_stop - t_start)
    meas tran idd_avg avg i(Vdd) from=t_start to=t_stop
    let idd_list[i] = -idd_avg*1e9
  else
    let freq_list[i] = 0
    let idd_list[i] = 0
  end
  if i = 0
    meas tran vpre_value find v(vpre) at=$&stop_now
    meas tran idd_off avg i(Vdd) from=0.5u to=1.9u
    meas tran clk_off find v(clk) at=1.9u
  end
  let freq_now = freq_list[i]
  let idd_now = idd_list[i]
  echo "RESULT $&vcs_now $&freq_now $&idd_now"
  let i = i + 1
end

* ------------------------------------------------------------------------------
* vcs at 64 kHz, interpolated on log frequency
* ------------------------------------------------------------------------------
let vcs_lock = -1
let gain_lock = 0
let i = 1
while i < count
  let f_low = freq_list[i-1]
  let f_high = freq_list[i]
  if f_low > 0 and f_low <= 64e3 and f_high > 64e3
    let slope = (ln(f_high) - ln(f_low))/(vcs_list[i] - vcs_list[i-1])
    let vcs_lock = vcs_list[i-1] + (ln(64e3) - ln(f_low))/slope
    let gain_lock = 64e3*slope
  end
  let i = i + 1
end
let floor_freq = freq_list[0]
echo "FIGURE floor_freq_hz     $&floor_freq"
echo "FIGURE vcs_64k_v         $&vcs_lock"
echo "FIGURE gain_64k_hz_per_v $&gain_lock"
echo "FIGURE vpre_v            $&vpre_value"
let idd_off_na = -idd_off*1e9
echo "FIGURE idd_disabled_na   $&idd_off_na"
echo "FIGURE clk_disabled_v    $&clk_off"

* ------------------------------------------------------------------------------
* frequency at vcs = vpre
* ------------------------------------------------------------------------------
alterparam vcs_set = $&vpre_value
reset
tran 20n 250u
let t_start = -1
let t_stop = -1
meas tran t_start when v(clk)=0.9 rise=2
meas tran t_stop when v(clk)=0.9 rise=6
let freq_vpre = 0
if t_stop > t_start and t_start > 0
  let freq_vpre = 4/(t_stop - t_start)
end
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(clk)=0.9 rise=3
meas tran t_fall when v(clk)=0.9 fall=1 td=$&t_rise
let duty = (t_fall - t_rise)*freq_vpre*100

echo "FIGURE freq_at_vpre_hz   $&freq_vpre"
echo "FIGURE clk_duty_pct      $&duty"
.endc
.end
