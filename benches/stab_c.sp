stab_c OTA2 regulation loop gain
* ------------------------------------------------------------------------------
* stab_c.sp   OTA2 and M2 regulation loop gain at b
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_integ.spice
.include ../build/netlists/qc_cbranch.spice

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
ven    en_s  0     {vdd}
ren    en_s  en    10k
vvn    vn_s  0     {vdd/16}
rvn    vn_s  vn    100k
xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias

* the other mirror outputs into the diodes that they feed in the timer
xd1    ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4    ib_vco  ib_vco  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Loop at lock
* ------------------------------------------------------------------------------
* vc is held where the loop keeps it, C_SW is parked on VSS (phi_z high), rst is
* low, run is high and the detector is in its locked state (det high, slow low),
* so b carries M2, M_det pinned at I_b/3, C_B and the sink. The operating point
* is solved without gmin or source stepping, which drop the nodesets, and the
* deck refuses any other state.
vvc    vc    0     0.6
vpre   vpre  0     0.5
vphis  phi_s 0     0
vrst   rst   0     0
vrun   run   0     {vdd}
vacq   acq_en 0    0
vphic  phi_c 0     0
vphiz  phi_z 0     {vdd}
vcode  fhi   0     {vdd}
vchop  chop  0     0
xota   vn inn gate ib_ota2 chop vdd 0 qc_ota
xint   gate b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd 0 qc_integ
xcb    b phi_c phi_z 0 0 fhi 0 0 0 fhi 0 vdd 0 qc_cbranch

.nodeset v(slow)=0 v(xint.det_d)={vdd/16} v(xint.det)={vdd}
.nodeset v(xbias.core_n)=0.41 v(xbias.core_p)=0.85 v(ib_ota2)=0.8 v(ib_integ)=1.1
.nodeset v(xota.tail)=1.05 v(xota.mirror)=0.48 v(gate)=0.48 v(b)={vdd/16}
.nodeset v(xint.ng)=0.34 v(xint.x)={vdd/16}

* loop broken at the OTA inverting input
lbreak b     inn   1e12
cinj   inn   inj   1
vinj   inj   0     dc 0 ac 1

.control
set num_threads=1
option gminsteps=0 srcsteps=0 rshunt=1e14

* direct Newton from the nodesets can wander off, so a few iteration limits are
* tried in a fixed order and the first solution in the locked state is kept
let b_error_mv = 1e6
foreach limit 5000 100 1000 20000
  option itl1=$limit
  op
  let b_error_mv = 1000*(v(b) - v(vn))
  if (v(slow) < 0.9) & (abs(b_error_mv) < 5)
    break
  end
end

* refuse an operating point away from lock
let i_m2_pa = 1e12*@m.xint.xm2.msky130_fd_pr__nfet_01v8[id]
let i_sink_pa = 1e12*@m.xint.xm_sink.msky130_fd_pr__nfet_01v8[id]
let i_ota_tail_na = 1e9*@m.xota.xm_tail.msky130_fd_pr__pfet_01v8_hvt[id]
let slow = v(slow)
let det = v(xint.det)
print v(b) v(vn) b_error_mv v(gate) v(xota.mirror) slow det
print i_m2_pa i_sink_pa i_ota_tail_na
if slow > 0.9
  echo "stab_c: the detector is not in its locked state, no loop gain written"
  quit 1
end
if abs(b_error_mv) > 5
  echo "stab_c: b is not held at V_N, no loop gain written"
  quit 1
end

ac dec 40 0.1 10meg

let lg = -v(b)/v(inn)
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat real(lg) imag(lg)

let lg_db = db(lg)
let lg_phase = 180/pi*cph(lg)
meas ac dc_gain_db find lg_db at=0.1
meas ac f_cross when lg_db=0 fall=1
meas ac phase_cross find lg_phase at=f_cross
let pm = 180 + phase_cross
print dc_gain_db f_cross pm
.endc

.end
