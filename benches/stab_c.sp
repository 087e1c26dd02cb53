stab_c OTA2 regulation loop gain with the switched load
* ------------------------------------------------------------------------------
* stab_c.sp   OTA2 and M2 loop gain at b with its averaged load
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

* ------------------------------------------------------------------------------
* Switched branches at their average
* ------------------------------------------------------------------------------
* R_hp and R_gp conduct for one output period in eight, so each is drawn 8 times
* longer in the same poly; R_gp is at the TC code of the loop bench (55 units).
* C_SW at the nominal code (5.44 pF) taken at 8 kHz is 23 MOhm of res_high_po.
* Together they load b with about 190 nS at tt. R_hp runs to a_avg, which the
* control section moves by a few mV so that M2 carries I_b, then 3 I_b: the sum
* of the averages is zero only at the exact lock frequency of the corner. Long
* resistors are split because one 45 mm device gives ngspice a false operating
* point.
.param a_avg={vdd/8}
va_avg a_avg 0     {a_avg}
xhp1   a_avg h1    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp2   h1    h2    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp3   h2    h3    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp4   h3    h4    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp5   h4    h5    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp6   h5    h6    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp7   h6    h7    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xhp8   h7    b     0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xgp    b     0     gp_average
xsw    b     0     0 csw_average

.subckt gp_average b VSS
xg1    b     g1    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg2    g1    g2    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg3    g2    g3    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg4    g3    g4    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg5    g4    g5    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg6    g5    g6    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg7    g6    g7    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg8    g7    g8    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg9    g8    g9    sky130_fd_pr__res_generic_po W=1 L=21708.5
xg10   g9    g10   sky130_fd_pr__res_generic_po W=1 L=21708.5
xg11   g10   g11   sky130_fd_pr__res_generic_po W=1 L=21708.5
xg12   g11   g12   sky130_fd_pr__res_generic_po W=1 L=21708.5
xg13   g12   g13   sky130_fd_pr__res_generic_po W=1 L=21708.5
xg14   g13   g14   sky130_fd_pr__res_generic_po W=1 L=21708.5
xg15   g14   g15   sky130_fd_pr__res_generic_po W=1 L=21708.5
xg16   g15   VSS   sky130_fd_pr__res_generic_po W=1 L=21708.5
.ends gp_average

.subckt csw_average b VSS body
xc1    b     c1    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc2    c1    c2    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc3    c2    c3    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc4    c3    c4    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc5    c4    c5    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc6    c5    c6    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc7    c6    c7    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc8    c7    c8    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc9    c8    c9    body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc10   c9    c10   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc11   c10   c11   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc12   c11   c12   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc13   c12   c13   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc14   c13   c14   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc15   c14   c15   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
xc16   c15   VSS   body sky130_fd_pr__res_high_po W=1.41 L=6217.5
.ends csw_average

.nodeset v(slow)=0 v(xint.det_d)={vdd/16} v(xint.det)={vdd}
.nodeset v(xbias.core_n)=0.41 v(xbias.core_p)=0.85 v(ib_ota2)=0.8 v(ib_integ)=1.1
.nodeset v(xota.tail)=1.05 v(xota.mirror)=0.48 v(gate)=0.48 v(b)={vdd/16}
.nodeset v(xint.ng)=0.34 v(xint.x)={vdd/16}
.nodeset v(xint.m2h)=0.6 v(xint.m2d)=0.6 v(xint.psa)={vdd-0.1} v(xint.psb)={vdd-0.1} v(xint.pre_d)={vdd/16}

* loop broken at the OTA inverting input
lbreak b     inn   1e12
cinj   inn   inj   1
vinj   inj   0     dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gminsteps=0 srcsteps=0 rshunt=1e14

* R_hp's average resistance, for the a_avg steps
let r_avg = 8*16*81.9e3
let m2_share = 1
let i_m2_pa = 0
let i_sink_pa = 0
let b_error_mv = 1e6
let slow = 1
let a_level = 0
let pass = 0
let i_target = 0

foreach share 1 3
  let m2_share = $share
  let pass = 0
  while pass < 4
    * direct Newton from the nodesets can wander off, so a few iteration limits
    * are tried in a fixed order and the first solution in the locked state is kept
    foreach limit 5000 100 1000 20000
      option itl1=$limit
      op
      let b_error_mv = 1000*(v(b) - v(vn))
      if (v(slow) < 0.9) & (abs(b_error_mv) < 5)
        break
      end
    end
    let slow = v(slow)
    let i_m2_pa = 1e12*@m.xint.xm2.msky130_fd_pr__nfet_01v8[id]
    let i_sink_pa = 1e12*@m.xint.xm_sink.msky130_fd_pr__nfet_01v8[id]

    * the sink is 4/3 I_b, so I_b is three quarters of it
    let i_target = m2_share*0.75*i_sink_pa
    * M2 sources what b lacks, so more current through R_hp leaves less for M2
    let a_level = v(a_avg) + (i_m2_pa - i_target)*1e-12*r_avg
    alter va_avg dc = $&a_level
    let pass = pass + 1
  end
  op
  let b_error_mv = 1000*(v(b) - v(vn))
  let slow = v(slow)
  let i_m2_pa = 1e12*@m.xint.xm2.msky130_fd_pr__nfet_01v8[id]
  let i_sink_pa = 1e12*@m.xint.xm_sink.msky130_fd_pr__nfet_01v8[id]
  let i_ota_tail_na = 1e9*(@m.xota.xm_tail.msky130_fd_pr__pfet_01v8_hvt[id]
+                         + @m.xota.xm_tail_lo.msky130_fd_pr__pfet_01v8_hvt[id])
  let m2_over_ib = i_m2_pa/(0.75*i_sink_pa)
  print m2_share v(b) v(vn) b_error_mv v(gate) v(xota.mirror) v(a_avg) slow v(xint.det)
  print i_m2_pa i_sink_pa m2_over_ib i_ota_tail_na

  * refuse an operating point away from lock or off its M2 current
  if slow > 0.9
    echo "stab_c: the detector is not in its locked state, no loop gain written"
    quit 1
  end
  if abs(b_error_mv) > 5
    echo "stab_c: b is not held at V_N, no loop gain written"
    quit 1
  end
  if abs(m2_over_ib/m2_share - 1) > 0.05
    echo "stab_c: M2 is not at its share of I_b, no loop gain written"
    quit 1
  end

  ac dec 40 0.1 10meg
  let lg = -v(b)/v(inn)
  if m2_share = 1
    wrdata loopgain.dat real(lg) imag(lg)
    * OTA2 into gate_c with the loop open, for its output pole
    let ota = v(gate)/v(inj)
    wrdata ota_gain.dat real(ota) imag(ota)
  else
    wrdata loopgain_3ib.dat real(lg) imag(lg)
  end
  let lg_db = db(lg)
  let lg_phase = 180/pi*cph(lg)
  meas ac dc_gain_db find lg_db at=0.1
  meas ac f_cross when lg_db=0 fall=1
  meas ac phase_cross find lg_phase at=f_cross
  let pm = 180 + phase_cross
  print m2_share dc_gain_db f_cross pm
end
.endc

.end
