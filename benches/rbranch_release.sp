rbranch_release A and gate_r from reset release
* ------------------------------------------------------------------------------
* rbranch_release.sp   OTA1 and qc_rbranch from reset park through release
* ------------------------------------------------------------------------------

.param vdd=1.8
.param tvco=15.625u edge=5n
.param trelease={36*tvco}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_rbranch.spice

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
ven    en_s  0     {vdd}
ren    en_s  en    10k
vvp    vp_s  0     {vdd/8}
rvp    vp_s  vp    100k
vvn    vn_s  0     {vdd/16}
rvn    vn_s  b     10k
xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias
xd2    ib_ota2  ib_ota2  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    ib_integ ib_integ vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20
xd4    ib_vco   ib_vco   vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb    b     0     sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55

* ------------------------------------------------------------------------------
* Phases at the loop's own rates
* ------------------------------------------------------------------------------
* VCO at 64 kHz: phi_r is count 0 of eight, chop is high in counts 2, 3, 6 and 7,
* and rst falls at count 4 (36 VCO periods in), as the synchroniser releases it.
* The logic holds phi_r low in reset, so its first window is count 0 after release.
vphi   phi_s  0    pulse(0 {vdd} {trelease+4*tvco} {edge} {edge} {tvco-edge} {8*tvco})
rphi   phi_s  phi_r 1k
vchop  chop_s 0    pulse(0 {vdd} {2*tvco} {edge} {edge} {2*tvco-edge} {4*tvco})
rchop  chop_s chop 1k
vrst   rst_s  0    pwl(0 {vdd} {trelease} {vdd} {trelease+edge} 0)
rrst   rst_s  rst  1k
vtc0   tc0   0     0
vtc1   tc1   0     {vdd}
vtc2   tc2   0     0
vtc3   tc3   0     {vdd}
xota   vp a gate_r ib_ota1 chop vdd 0 qc_ota
xbr    gate_r a b phi_r tc0 tc1 tc2 tc3 rst ib_ota1 vdd 0 qc_rbranch

.control
set num_threads=1
save v(a) v(vp) v(gate_r) v(rst)
tran 50n 1.8m

* period means of a from the last reset periods to 1 ms after release; an output
* period starts at count 0, so the windows are whole output periods
let tout = 8*15.625e-6
let trel = 36*15.625e-6
let first = 2
let last = 13
echo
echo "output period  start/ms  mean(a)-V_P/mV  gate_r at end/V  (release at 0.5625 ms)"
let n = first
while n <= last
  let t1 = n*tout
  let t2 = t1 + tout
  let amean = 1e9
  let gend = 1e9
  meas tran amean avg v(a) from=$&t1 to=$&t2
  meas tran gend find v(gate_r) at=$&t2
  let vpref = mean(v(vp))
  let err_mv = 1000*(amean - vpref)
  let start_ms = 1000*t1
  echo "$&n  $&start_ms  $&err_mv  $&gend"
  let n = n + 1
end
.endc

.end
