qc_vco transfer, clock edges, gain and supply rejection at lock
* ------------------------------------------------------------------------------
* vco.sp   qc_vco transfer, edges, gain and supply rejection
* ------------------------------------------------------------------------------

.param vdd=1.8
.param f_lock=64.2k
.param vcs_set=0
.param en_start=0
.param ripple=0
.param drop_start=0
.csparam supply={vdd}
.csparam lock_hz={f_lock}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_vco.spice
.temp 27

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
* The VCO supply carries, when ripple is 1, a 20 mV square of 100 kHz with zero mean
* from 600 us and a 20 mV step at 1.3 ms. The flip-flops and bias stay on clean rails.
Vdd       vdd       vdd_rip   {vdd}
Vsquare   vdd_rip   vdd_ofs   pulse(0 {20m*ripple} 600u 100n 100n 4.9u 10u)
Voffset   vdd_ofs   vdd_step  pwl(0 0 600u 0 600.1u {-10m*ripple})
Vstep     vdd_step  0         pwl(0 0 1.3m 0 1.301m {20m*ripple})
Vbias     vdd_bias  0         {vdd}
Vlogic    vdd_logic 0         {vdd}
Vcs       vcs_src   0         {vcs_set}
Rcs       vcs_src   vcs       1meg
Xhold     vcs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1
Ven       en_src    0         pwl(0 {en_start} 2m {en_start} 2.005m {vdd})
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

* The operating point has a still ring, so vddf would start above its running level
* and settle over several filter time constants. Each run therefore starts vddf at the
* level that the run before it measured.
.ic v(xvco.vddf)={vdd - drop_start}

* A clk edge of about 1 ns is taken in a few ns of steps at the default reltol, which
* reads the edge several times too slow.
.option trtol=1 reltol=1e-4
.control
set num_threads=1
save v(clk) v(vpre) v(xvco.vddf) i(Vdd)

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
let floor_freq = 0
let idd_off = 0
let clk_off = 0
let t_start = -1
let t_stop = -1
let t_vpre = 0
let lock_time = 16/lock_hz
let side_time = 12/(0.9*lock_hz)
let vpre_time = 0
let vpre_guess = 0
let vcs_lock = -1
let slope_lock = 0
let locked = 0
let freq_lock = 0
let freq_vpre = 0
let drop_now = 0
let drop_next = 0
let drop_lock = 0
let vddf_avg = 0
let steps = 0
let side_freq = vector(2)
let side = 0
let vcs_side = 0
let i = 0

* ------------------------------------------------------------------------------
* Disabled
* ------------------------------------------------------------------------------
* nothing switches, so the run is long enough for vddf to settle and cheap
tran 1u 1.5m
meas tran idd_off avg i(Vdd) from=1.3m to=1.5m
meas tran clk_off find v(clk) at=1.4m
alterparam en_start = $&supply

* ------------------------------------------------------------------------------
* Sweep of vcs
* ------------------------------------------------------------------------------
echo "RESULT vcs_V freq_Hz idd_nA drop_mV"
let drop_now = 0.02
let i = 0
while i < count
  let vcs_now = vcs_list[i]
  let stop_now = stop_list[i]
  alterparam vcs_set = $&vcs_now
  alterparam drop_start = $&drop_now
  reset
  tran 20n $&stop_now
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=2
  meas tran t_stop when v(clk)=v_mid rise=5
  if t_stop > t_start and t_start > 0
    let freq_list[i] = 3/(t_stop - t_start)
    meas tran idd_avg avg i(Vdd) from=$&t_start to=$&t_stop
    meas tran vddf_avg avg v(xvco.vddf) from=$&t_start to=$&t_stop
    let idd_list[i] = -idd_avg*1e9
    let drop_now = supply - vddf_avg
  else
    let freq_list[i] = 0
    let idd_list[i] = 0
  end
  if i = 0
    let t_vpre = 0.99*stop_now
    meas tran vpre_value find v(vpre) at=$&t_vpre
  end
  let freq_now = freq_list[i]
  let idd_now = idd_list[i]
  let drop_mv = 1e3*drop_now
  echo "RESULT $&vcs_now $&freq_now $&idd_now $&drop_mv"
  let i = i + 1
end

* vcs at the lock frequency, interpolated on log frequency
let i = 1
while i < count
  let f_low = freq_list[i-1]
  let f_high = freq_list[i]
  if f_low > 0 and f_low <= lock_hz and f_high > lock_hz
    let slope_lock = (ln(f_high) - ln(f_low))/(vcs_list[i] - vcs_list[i-1])
    let vcs_lock = vcs_list[i-1] + (ln(lock_hz) - ln(f_low))/slope_lock
    let drop_lock = drop_now*(lock_hz/f_high)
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
* Each step times periods 3 to 13, then moves vcs along the local log slope until
* the frequency is within 0.1% of the lock frequency and vddf started within 0.5 mV
* of its running level.
while vcs_lock > 0 and locked = 0 and steps < 6
  alterparam vcs_set = $&vcs_lock
  alterparam drop_start = $&drop_lock
  reset
  tran 20n $&lock_time
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=3
  meas tran t_stop when v(clk)=v_mid rise=13
  if t_stop > t_start and t_start > 0
    let freq_lock = 10/(t_stop - t_start)
    meas tran vddf_avg avg v(xvco.vddf) from=$&t_start to=$&t_stop
    let drop_next = supply - vddf_avg
    if abs(freq_lock/lock_hz - 1) < 1e-3 and abs(drop_next - drop_lock) < 0.5e-3
      let locked = 1
    else
      let vcs_lock = vcs_lock + (ln(lock_hz) - ln(freq_lock))/slope_lock
      let drop_lock = drop_next
    end
  else
    let vcs_lock = -1
  end
  let steps = steps + 1
end

* ------------------------------------------------------------------------------
* Clock at lock into the flip-flop clock pins
* ------------------------------------------------------------------------------
if locked = 1
  meas tran idd_lock avg i(Vdd) from=$&t_start to=$&t_stop
  let idd_lock_na = -idd_lock*1e9
  let drop_lock_mv = drop_lock*1e3
  let t_high = -1
  let rise_time = -1
  let fall_time = -1
  let high_time = -1
  meas tran t_high when v(clk)=v_mid rise=10
  meas tran rise_time trig v(clk) val=$&v_low rise=10 targ v(clk) val=$&v_high rise=10
  meas tran high_time trig v(clk) val=$&v_mid rise=10 targ v(clk) val=$&v_mid fall=1 td=$&t_high
  meas tran fall_time trig v(clk) val=$&v_high fall=1 td=$&t_high targ v(clk) val=$&v_low fall=1 td=$&t_high
  meas tran clk_top max v(clk) from=$&t_start to=$&t_stop
  let rise_ns = rise_time*1e9
  let fall_ns = fall_time*1e9
  let duty = high_time*freq_lock*100
  let clk_top_mv = (supply - clk_top)*1e3
  if t_high > 0 and rise_time > 0 and fall_time > 0 and high_time > 0
    echo "FIGURE vcs_lock_v        $&vcs_lock"
    echo "FIGURE freq_lock_hz      $&freq_lock"
    echo "FIGURE idd_lock_na       $&idd_lock_na"
    echo "FIGURE filter_drop_mv    $&drop_lock_mv"
    echo "FIGURE clk_high_below_mv $&clk_top_mv"
    echo "FIGURE clk_rise_ns       $&rise_ns"
    echo "FIGURE clk_fall_ns       $&fall_ns"
    echo "FIGURE clk_duty_pct      $&duty"
  else
    echo "FAIL clk edges at lock not found"
  end
else
  echo "FAIL vcs for the lock frequency not found"
end

* ------------------------------------------------------------------------------
* Gain at lock from vcs 5 mV either side
* ------------------------------------------------------------------------------
if locked = 1
  while side < 2
    let vcs_side = vcs_lock + (2*side - 1)*5e-3
    let drop_now = drop_lock*(1 + (2*side - 1)*0.03)
    alterparam vcs_set = $&vcs_side
    alterparam drop_start = $&drop_now
    reset
    tran 20n $&side_time
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(clk)=v_mid rise=3
    meas tran t_stop when v(clk)=v_mid rise=9
    if t_stop > t_start and t_start > 0
      let side_freq[side] = 6/(t_stop - t_start)
    end
    let side = side + 1
  end
  if side_freq[0] > 0 and side_freq[1] > side_freq[0]
    let gain = (side_freq[1] - side_freq[0])/10e-3
    echo "FIGURE gain_lock_hz_per_v $&gain"
  else
    echo "FAIL gain at lock not measured"
  end
end

* ------------------------------------------------------------------------------
* Frequency at vcs = vpre
* ------------------------------------------------------------------------------
* Run twice, the second from the vddf level of the first. The run length follows
* the frequency that the sweep gives at vpre.
let vpre_guess = floor_freq
let i = 1
while i < count
  if vcs_list[i-1] <= vpre_value and vcs_list[i] > vpre_value and freq_list[i-1] > 0
    let vpre_guess = freq_list[i-1]*exp((vpre_value - vcs_list[i-1])/(vcs_list[i] - vcs_list[i-1])*ln(freq_list[i]/freq_list[i-1]))
  end
  let i = i + 1
end
let vpre_time = 12/(0.8*vpre_guess)
let drop_now = drop_lock*vpre_guess/lock_hz
let side = 0
while side < 2
  alterparam vcs_set = $&vpre_value
  alterparam drop_start = $&drop_now
  reset
  tran 20n $&vpre_time
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=3
  meas tran t_stop when v(clk)=v_mid rise=9
  if t_stop > t_start and t_start > 0
    let freq_vpre = 6/(t_stop - t_start)
    meas tran vddf_avg avg v(xvco.vddf) from=$&t_start to=$&t_stop
    let drop_now = supply - vddf_avg
  else
    let freq_vpre = 0
  end
  let side = side + 1
end
if freq_vpre > 0
  let vpre_ratio = freq_vpre/lock_hz
  echo "FIGURE freq_at_vpre_hz   $&freq_vpre"
  echo "FIGURE vpre_to_lock      $&vpre_ratio"
else
  echo "FAIL no clock at vcs = vpre"
end

* ------------------------------------------------------------------------------
* Supply ripple and step at the lock level
* ------------------------------------------------------------------------------
* Periods from 400 to 600 us, four filter time constants after the start, are the
* reference. The square ripple runs from 600 us and is judged from 900 to 1300 us,
* after the offset of its first half period has decayed. The step comes at 1.3 ms and
* its settled move is read from 1.8 ms, five time constants on.
if locked = 1
  alterparam vcs_set = $&vcs_lock
  alterparam drop_start = $&drop_lock
  alterparam ripple = 1
  reset
  tran 20n 1.9m
  let period_count = 0
  let t_now = 0
  let k = 1
  let rises = vector(200)
  while k < 200
    let t_now = -1
    meas tran t_now when v(clk)=v_mid rise=$&k
    if t_now < 0
      break
    end
    let rises[k - 1] = t_now
    let period_count = k
    let k = k + 1
  end
  let ref_sum = 0
  let ref_count = 0
  let k = 1
  while k < period_count
    if rises[k - 1] >= 400e-6 and rises[k] <= 600e-6
      let ref_sum = ref_sum + rises[k] - rises[k - 1]
      let ref_count = ref_count + 1
    end
    let k = k + 1
  end
  let ripple_max = 0
  let ripple_high = -1
  let ripple_low = 1
  let ripple_sum = 0
  let ripple_count = 0
  let step_first = 0
  let step_sum = 0
  let step_count = 0
  if ref_count > 4
    let period_ref = ref_sum/ref_count
    let k = 1
    while k < period_count
      let move = (rises[k] - rises[k - 1])/period_ref - 1
      if rises[k - 1] >= 900e-6 and rises[k] <= 1.3e-3
        if abs(move) > ripple_max
          let ripple_max = abs(move)
        end
        if move > ripple_high
          let ripple_high = move
        end
        if move < ripple_low
          let ripple_low = move
        end
        let ripple_sum = ripple_sum + move
        let ripple_count = ripple_count + 1
      end
      if rises[k - 1] >= 1.3e-3 and step_first = 0
        let step_first = move
      end
      if rises[k - 1] >= 1.8e-3
        let step_sum = step_sum + move
        let step_count = step_count + 1
      end
      let k = k + 1
    end
  end
  if ref_count > 4 and ripple_count > 10 and step_count > 2
    let ripple_max_pct = 100*ripple_max
    let ripple_mean_pct = 100*ripple_sum/ripple_count
    let ripple_pp_pct = 100*(ripple_high - ripple_low)
    let step_first_pct = 100*step_first
    let step_final_pct = 100*step_sum/step_count
    echo "FIGURE ripple_period_max_pct   $&ripple_max_pct"
    echo "FIGURE ripple_period_pp_pct    $&ripple_pp_pct"
    echo "FIGURE ripple_period_mean_pct  $&ripple_mean_pct"
    echo "FIGURE step_first_period_pct   $&step_first_pct"
    echo "FIGURE step_settled_period_pct $&step_final_pct"
  else
    echo "FAIL supply ripple periods not found"
  end
end
.endc
.end
