quotientclock period jitter estimate
* ------------------------------------------------------------------------------
* jitter.sp   VCO gain, loop bandwidth and sampled control noise
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so the period jitter is an estimate: the rms
* noise that the sampler leaves on the hold capacitor above the FLL bandwidth, from
* .noise, times the VCO's relative gain at 64 kHz, from two transients. The control
* voltage is held for a whole output period, so its error moves that period by the same
* share. The ring's own device noise and the integrator's noise on C1 are not in it.

.param vdd=1.8
.param vcs_set=0.41
.param enable=0
.param vc_level=0.4
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_vco.spice
.include ../build/netlists/qc_integ.spice
.include ../build/netlists/qc_cbranch.spice

* KLU breaks .noise
.option sparse

V_supply   vdd      0         {vdd}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias      ib_ota1 ib_ota2 ib_integ ib_vco bias_ok vdd vdd 0 qc_bias
Xdiode1    ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* VCO on a held control voltage, stopped for .noise
* ------------------------------------------------------------------------------
V_en       en_drive 0         {enable}
R_en       en_drive en        10k
V_control  control_drive 0    {vcs_set}
R_control  control_drive vcs  1meg
X_hold     vcs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=1
Xvco       vcs ib_vco en clk vpre vdd 0 qc_vco
Xff0       clk 0 en 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
Xff1       clk 0 en 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xff2       clk 0 en 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1

* o1 starts low so that the ring runs from the operating point with its bias settled
.ic v(xvco.o1)=0

* ------------------------------------------------------------------------------
* Sampler closed onto the hold capacitor, vc held at the 64 kHz level
* ------------------------------------------------------------------------------
V_vc       vc       0         {vc_level} ac 1
V_gate     gate     0         0.43
V_b        b        0         {vdd/16}
V_vn       vn       0         {vdd/16}
Xinteg     gate b vn vc vcs_sampled vpre vdd 0 vdd 0 slow pre_ok ib_integ vdd 0 qc_integ

* ------------------------------------------------------------------------------
* C1 and C_SW for the loop gain
* ------------------------------------------------------------------------------
* C1 as vc sees it with the sampler open; C_SW at the nominal code 97 as the
* difference between C_SW connected to b and parked on VSS.
V_c1       vc_c1    0         {vc_level} ac 1
Xinteg_c1  gate b vn vc_c1 vcs_c1 vpre 0 0 vdd 0 slow_c1 pre_ok_c1 ib_ota2 vdd 0 qc_integ

V_csw_on   b_on     0         {vdd/16} ac 1
Xcsw_on    b_on vdd 0 vdd 0 0 0 0 vdd vdd 0 vdd 0 qc_cbranch
V_csw_off  b_off    0         {vdd/16} ac 1
Xcsw_off   b_off 0 vdd vdd 0 0 0 0 vdd vdd 0 vdd 0 qc_cbranch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* values carried between analyses live in the const plot
let v_mid = 0.5*supply
let vpre_level = -1
let vcs_old = 0
let freq_old = 0
let vcs_now = 0
let freq_now = 0
let vcs_next = 0
let vcs_lock = -1
let freq_low = 0
let freq_high = 0
let c1 = 0
let csw = 0
let loop_gain = 0
let loop_bw = 0
let valid = 1
let steps = 0
let t_start = -1
let t_stop = -1

* ------------------------------------------------------------------------------
* VCO gain at 64 kHz
* ------------------------------------------------------------------------------
* The search starts at the replica level vpre, which lies just below lock at every
* corner. Secant steps on log frequency, timed over periods 3 to 9, place vcs within 1%
* of 64 kHz, and two runs 5 mV either side of it give the gain and the tables for the
* post-processing.
alterparam enable = $&supply
save v(clk) v(vpre)
reset
tran 0.2u 20u
meas tran vpre_level find v(vpre) at=19u
let vcs_old = vpre_level
let vcs_now = vpre_level + 0.02
save v(clk)

alterparam vcs_set = $&vcs_old
reset
tran 0.2u 320u
meas tran t_start when v(clk)=v_mid rise=3
meas tran t_stop when v(clk)=v_mid rise=9
if t_start > 0 and t_stop > t_start
  let freq_old = 6/(t_stop - t_start)
end

while valid = 1 and vcs_lock < 0 and steps < 6
  alterparam vcs_set = $&vcs_now
  reset
  tran 0.2u 320u
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=3
  meas tran t_stop when v(clk)=v_mid rise=9
  if t_start > 0 and t_stop > t_start and freq_old > 0
    let freq_now = 6/(t_stop - t_start)
    if abs(freq_now/64e3 - 1) < 0.01
      let vcs_lock = vcs_now
    else
      let vcs_next = vcs_now + ln(64e3/freq_now)*(vcs_now - vcs_old)/ln(freq_now/freq_old)
      let vcs_old = vcs_now
      let freq_old = freq_now
      let vcs_now = vcs_next
    end
  else
    let valid = 0
  end
  let steps = steps + 1
end
if vcs_lock < 0
  let valid = 0
  echo "FAIL vcs for 64 kHz not found"
end

if valid = 1
  let vcs_now = vcs_lock - 5e-3
  alterparam vcs_set = $&vcs_now
  reset
  tran 0.2u 320u
  wrdata jitter_low.dat v(clk)
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=4
  meas tran t_stop when v(clk)=v_mid rise=14
  if t_start > 0 and t_stop > t_start
    let freq_low = 10/(t_stop - t_start)
  end

  let vcs_now = vcs_lock + 5e-3
  alterparam vcs_set = $&vcs_now
  reset
  tran 0.2u 320u
  wrdata jitter_high.dat v(clk)
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(clk)=v_mid rise=4
  meas tran t_stop when v(clk)=v_mid rise=14
  if t_start > 0 and t_stop > t_start
    let freq_high = 10/(t_stop - t_start)
  end
end

* ------------------------------------------------------------------------------
* C1 and C_SW at 1 kHz, VCO stopped
* ------------------------------------------------------------------------------
alterparam enable = 0
alterparam vc_level = $&vcs_lock
reset
ac lin 1 1k 1k
let c1 = abs(imag(i(V_c1)))/(2*pi*1e3)
let csw = abs(imag(i(V_csw_on)) - imag(i(V_csw_off)))/(2*pi*1e3)

* ------------------------------------------------------------------------------
* Control noise at the hold capacitor
* ------------------------------------------------------------------------------
* Newton fails at the operating point of .noise alone, on the detector comparator
* and the idle precharge buffer of qc_integ, and ngspice then takes a transient
* operating point. gmin is raised for this analysis only; the sampled node is held
* through the closed sampler, so its noise does not depend on those nodes.
option gmin=1e-10
noise v(vcs_sampled) V_vc dec 20 1 1g
option gmin=1e-12

* ------------------------------------------------------------------------------
* Loop gain per output period and FLL bandwidth
* ------------------------------------------------------------------------------
* G = C_SW V_N K_out / (f_out C1), with K_out and f_out the VCO's divided by 8, and
* the first-order sampled loop's bandwidth is G f_out / (2 pi).
if valid = 1 and freq_low > 0 and freq_high > freq_low and c1 > 0 and csw > 0
  let freq_center = sqrt(freq_low*freq_high)
  let gain_out = (freq_high - freq_low)/10e-3/8
  let freq_out = freq_center/8
  let loop_gain = csw*(supply/16)*gain_out/(freq_out*c1)
  let loop_bw = loop_gain*freq_out/(2*pi)
  let c1_pf = c1*1e12
  let csw_pf = csw*1e12
  echo "vcs_64k_v = $&vcs_lock"
  echo "vco_freq_hz = $&freq_center"
  echo "gain_out_hz_per_v = $&gain_out"
  echo "c1_pf = $&c1_pf"
  echo "csw_pf = $&csw_pf"
  echo "loop_gain = $&loop_gain"
  echo "loop_bw_hz = $&loop_bw"

  * the spectrum is the plot made just before the integrated noise
  setplot previous
  let loop_bw_hz = 0*onoise_spectrum + loop_bw
  let loop_gain_period = 0*onoise_spectrum + loop_gain
  wrdata jitter_noise.dat onoise_spectrum loop_bw_hz loop_gain_period
else
  echo "FAIL no loop bandwidth"
end
.endc
.end
