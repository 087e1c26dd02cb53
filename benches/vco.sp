qc_vco transfer, clock edges and gain at lock
* ------------------------------------------------------------------------------
* vco.sp   qc_vco transfer, edges, current and gain at 64 kHz
* ------------------------------------------------------------------------------

.param vdd=1.8
.param vcs_set=0
.param en_start=0
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_vco.spice
.temp 27

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vbias     vdd_bias  0         {vdd}
Vlogic    vdd_logic 0         {vdd}
Vcs       vcs_src   0         {vcs_set}
Rcs       vcs_src   vcs       1meg
Xhold     vcs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
Ven       en_src    0         pwl(0 {en_start} 2u {en_start} 2.005u {vdd})
Ren       en_src    en        1k

* ------------------------------------------------------------------------------
* Bias from qc_bias, enabled throughout
* ------------------------------------------------------------------------------
* The OTA and integrator mirror outputs sink into their consumers' diodes.
Xbias     ib_ota1 ib_ota2 ib_integ ib bias_ok vdd_bias vdd_bias 0 qc_bias
Xdiode1   ib_ota1 ib_ota1 vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode2   ib_ota2 ib_ota2 vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdiode3   ib_integ ib_integ vdd_bias vdd_bias sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Device under test and its load
* ------------------------------------------------------------------------------
Xvco      vcs ib en clk vpre vdd 0 qc_vco

* the three counter flip-flops of qc_logic on their own supply
Xff0      clk 0 en 0 0 vdd_logic vdd_logic q0 sky130_fd_sc_hd__dfrtp_1
Xff1      clk 0 en 0 0 vdd_logic vdd_logic q1 sky130_fd_sc_hd__dfrtp_1
Xff2      clk 0 en 0 0 vdd_logic vdd_logic q2 sky130_fd_sc_hd__dfrtp_1

* a vpre-driven gate is all the integrator precharge adds
Cvpre     vpre      0         20f

* With en high from the start the operating point settles the floor mirror, whose gates
* take several hundred us to charge from its 0.25 nA; o1 is set low to start the ring.
.ic v(xvco.o1)=0

* A clk edge of about 1 ns is taken in a few ns of steps at the default reltol, which
* reads the edge several times too slow.
.option trtol=1 reltol=1e-4
.control
set num_threads=1
save v(clk) v(vpre) i(Vdd)

* Values carried from one run to the next are made before the first analysis, so that
* they live in the const plot.
let v_mid = 0.5*supply
let v_low = 0.1*supply
let v_high = 0.9*supply
* stop times give at least five clk periods at every point
let vcs_list  = vector(6)
let stop_list = vector(6)
compose vcs_list  values 0     0.30  0.36  0.40  0.44  0.48
compose stop_list values 1m    800u  500u  300u  200u  150u
let count = length(vcs_list)
let freq_list = vector(count)
let idd_list  = vector(count)
let vcs_now = 0
let stop_now = 0
let freq_now = 0
let idd_now = 0
let vpre_value = 0
let idd_off = 0
let clk_off = 0
let t_start = -1
let t_stop = -1
let vcs_lock = -1
let slope_lock = 0
let locked = 0
let freq_lock = 0
let steps = 0
let side_freq = vector(2)
let side = 0
let vcs_side = 0
let i = 0

* ------------------------------------------------------------------------------
* Sweep of vcs
* ------------------------------------------------------------------------------
* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------
tran 20n 2u
meas tran idd_off avg i(Vdd) from=0.5u to=1.9u
meas tran clk_off find v(clk) at=1.9u
alterparam en_start = $&supply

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
  meas tran t_start when v(clk)=v_mid rise=2
  meas tran t_stop when v(clk)=v_mid rise=5
  if t_stop > t_start and t_start > 0
    let freq_list[i] = 3/(t_stop - t_start)
    meas tran idd_avg avg i(Vdd) from=$&t_start to=$&t_stop
    let idd_list[i] = -idd_avg*1e9
  else
    let freq_list[i] = 0
    let idd_list[i] = 0
  end
  if i = 0
    meas tran vpre_value find v(vpre) at=$&stop_now
  end
  let freq_now = freq_list[i]
  let idd_now = idd_list[i]
  echo "RESULT $&vcs_now $&freq_now $&idd_now"
  let i = i + 1
end

* vcs at 64 kHz, interpolated on log frequency
let i = 1
while i < count
  let f_low = freq_list[i-1]
  let f_high = freq_list[i]
  if f_low > 0 and f_low <= 64e3 and f_high > 64e3
    let slope_lock = (ln(f_high) - ln(f_low))/(vcs_list[i] - vcs_list[i-1])
    let vcs_lock = vcs_list[i-1] + (ln(64e3) - ln(f_low))/slope_lock
  end
  let i = i + 1
end
let floor_freq = freq_list[0]
echo "FIGURE floor_freq_hz     $&floor_freq"
echo "FIGURE vpre_v            $&vpre_value"
let idd_off_na = -idd_off*1e9
echo "FIGURE idd_disabled_na   $&idd_off_na"
echo "FIGURE clk_disabled_v    $&clk_off"

* ------------------------------------------------------------------------------
* Lock point, refined on the running VCO
* ------------------------------------------------------------------------------
* Each step times periods 3 to 13, then moves vcs along the local
* log slope until the frequency is within 0.1% of 64 kHz.
while vcs_lock > 0 and locked = 0 and steps < 5
  alterparam vcs_set = $&vcs_lock
  reset
  tran 20n 250u
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=3
  meas tran t_stop when v(clk)=v_mid rise=13
  if t_stop > t_start and t_start > 0
    let freq_lock = 10/(t_stop - t_start)
    if abs(freq_lock/64e3 - 1) < 1e-3
      let locked = 1
    else
      let vcs_lock = vcs_lock + (ln(64e3) - ln(freq_lock))/slope_lock
    end
  else
    let vcs_lock = -1
  end
  let steps = steps + 1
end

* ------------------------------------------------------------------------------
* Clock at 64 kHz into the flip-flop clock pins
* ------------------------------------------------------------------------------
if locked = 1
  meas tran idd_lock avg i(Vdd) from=$&t_start to=$&t_stop
  let idd_lock_na = -idd_lock*1e9
  let t_high = -1
  let rise_time = -1
  let fall_time = -1
  let high_time = -1
  meas tran t_high when v(clk)=v_mid rise=10
  meas tran rise_time trig v(clk) val=$&v_low rise=10 targ v(clk) val=$&v_high rise=10
  meas tran high_time trig v(clk) val=$&v_mid rise=10 targ v(clk) val=$&v_mid fall=1 td=$&t_high
  meas tran fall_time trig v(clk) val=$&v_high fall=1 td=$&t_high targ v(clk) val=$&v_low fall=1 td=$&t_high
  let rise_ns = rise_time*1e9
  let fall_ns = fall_time*1e9
  let duty = high_time*freq_lock*100
  if t_high > 0 and rise_time > 0 and fall_time > 0 and high_time > 0
    echo "FIGURE vcs_64k_v         $&vcs_lock"
    echo "FIGURE freq_lock_hz      $&freq_lock"
    echo "FIGURE idd_64k_na        $&idd_lock_na"
    echo "FIGURE clk_rise_ns       $&rise_ns"
    echo "FIGURE clk_fall_ns       $&fall_ns"
    echo "FIGURE clk_duty_pct      $&duty"
  else
    echo "FAIL clk edges at 64 kHz not found"
  end
else
  echo "FAIL vcs for 64 kHz not found"
end

* ------------------------------------------------------------------------------
* Gain at 64 kHz from vcs 5 mV either side
* ------------------------------------------------------------------------------
if locked = 1
  while side < 2
    let vcs_side = vcs_lock + (2*side - 1)*5e-3
    alterparam vcs_set = $&vcs_side
    reset
    tran 20n 250u
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(clk)=v_mid rise=3
    meas tran t_stop when v(clk)=v_mid rise=13
    if t_stop > t_start and t_start > 0
      let side_freq[side] = 10/(t_stop - t_start)
    end
    let side = side + 1
  end
  if side_freq[0] > 0 and side_freq[1] > side_freq[0]
    let gain = (side_freq[1] - side_freq[0])/10e-3
    echo "FIGURE gain_64k_hz_per_v $&gain"
  else
    echo "FAIL gain at 64 kHz not measured"
  end
end

* ------------------------------------------------------------------------------
* Frequency at vcs = vpre
* ------------------------------------------------------------------------------
alterparam vcs_set = $&vpre_value
reset
tran 20n 250u
let t_start = -1
let t_stop = -1
meas tran t_start when v(clk)=v_mid rise=2
meas tran t_stop when v(clk)=v_mid rise=6
if t_stop > t_start and t_start > 0
  let freq_vpre = 4/(t_stop - t_start)
  echo "FIGURE freq_at_vpre_hz   $&freq_vpre"
else
  echo "FAIL no clock at vcs = vpre"
end
.endc
.end
