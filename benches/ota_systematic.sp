ota_systematic OTA systematic input error at the follower gate level
* ------------------------------------------------------------------------------
* ota_systematic.sp   OTA1 and OTA2 systematic error against supply and temperature
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_rbranch.spice
.include ../build/netlists/qc_integ.spice
.include ../build/netlists/qc_cbranch.spice

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd    vdd   0     {vdd}
ven    en_s  0     {vdd}
ren    en_s  en    10k
vvp    vp_s  0     {vdd/8}
rvp    vp_s  vp    100k
vvn    vn_s  0     {vdd/16}
rvn    vn_s  vn    100k
vvnl   vnl   0     {vdd/16}
vchop  chop_s 0    0
rchop  chop_s chop 1k
xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias
xd4    ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* OTA1 loop at its average operating point
* ------------------------------------------------------------------------------
* phi_r and rst are low, and 8 x R_hp of the same poly from a to a V_N source
* stands for the switched R_hp, so that M1 runs at the average current.
vphi   phi_r 0     0
vrst   rst   0     0
vrun   run   0     {vdd}
vtc0   tc0   0     0
vtc1   tc1   0     {vdd}
vtc2   tc2   0     0
vtc3   tc3   0     {vdd}
xload1 a     l1    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload2 l1    l2    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload3 l2    l3    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload4 l3    l4    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload5 l4    l5    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload6 l5    l6    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload7 l6    l7    0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xload8 l7    vnl   0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xota1  vp a gate_r ib_ota1 chop vdd 0 qc_ota
xbr    gate_r a bq phi_r tc0 tc1 tc2 tc3 rst ib_ota1 vdd 0 qc_rbranch
vbq    bq    0     {vdd/16}

* ------------------------------------------------------------------------------
* OTA2 loop at lock
* ------------------------------------------------------------------------------
* C_SW is parked on VSS and the acquisition detector is in its locked state, as in
* the stab_c bench.
vvc    vc    0     0.6
vpre   vpre  0     0.5
vacq   acq_en 0    0
vphis  phi_s 0     0
vphic  phi_c 0     0
vphiz  phi_z 0     {vdd}
vcode  fhi   0     {vdd}
xota2  vn b gate_c ib_ota2 chop vdd 0 qc_ota
xint   gate_c b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd 0 qc_integ
xcb    b phi_c phi_z 0 0 fhi 0 0 0 fhi 0 vdd 0 qc_cbranch

.nodeset v(slow)=0 v(xint.det_d)={vdd/16} v(xint.det)={vdd}
.nodeset v(xbias.core_n)=0.41 v(xbias.core_p)=0.85 v(ib_ota1)=0.8 v(ib_ota2)=0.8 v(ib_integ)=1.1
.nodeset v(xota1.tail)=1.16 v(xota2.tail)=1.05 v(xota1.mirror)=0.48 v(xota2.mirror)=0.48
.nodeset v(gate_r)=0.48 v(gate_c)=0.48 v(a)={vdd/8} v(b)={vdd/16}
.nodeset v(xint.ng)=0.34 v(xint.x)={vdd/16}

.control
set num_threads=1
option gminsteps=0 srcsteps=0 rshunt=1e14

* conditions: 0, 27 and 70 C at 1.8 V, then 1.62 and 1.98 V at 27 C
compose temps    values 0   27  70  27   27
compose supplies values 1.8 1.8 1.8 1.62 1.98
let e1 = vector(5)
let e2 = vector(5)
let gr = vector(5)
let gc = vector(5)
let diode = vector(5)
let failed = 0

let k = 0
while k < 5
  let supply = supplies[k]
  let temp_c = temps[k]
  alter vdd dc = $&supply
  alter ven dc = $&supply
  alter vvp dc = $&supply/8
  alter vvn dc = $&supply/16
  alter vvnl dc = $&supply/16
  alter vbq dc = $&supply/16
  alter vphiz dc = $&supply
  alter vcode dc = $&supply
  alter vtc1 dc = $&supply
  alter vtc3 dc = $&supply
  option temp = $&temp_c

  * error averaged over both chop states
  let chop_state = 0
  let sum1 = 0
  let sum2 = 0
  while chop_state < 2
    let chop_level = chop_state*supply
    alter vchop dc = $&chop_level

    * direct Newton from the nodesets can wander off, so a few iteration limits
    * are tried in a fixed order and the first solution in the locked state is kept
    let ok = 0
    foreach limit 5000 100 1000 20000
      option itl1=$limit
      op
      if (v(slow) < 0.9) & (abs(v(b) - v(vn)) < 0.005) & (abs(v(a) - v(vp)) < 0.005)
        let ok = 1
        break
      end
    end
    if ok = 0
      let failed = 1
    end
    let sum1 = sum1 + 1000*(v(a) - v(vp))
    let sum2 = sum2 + 1000*(v(b) - v(vn))
    let chop_state = chop_state + 1
  end

  let e1[k] = sum1/2
  let e2[k] = sum2/2
  let gr[k] = v(gate_r)
  let gc[k] = v(gate_c)
  let diode[k] = v(xota2.mirror)
  let k = k + 1
end

if failed = 1
  echo "ota_systematic: an operating point was not in the locked state"
  quit 1
end

* f_out moves 2.1 %/mV with OTA1's error and -4.2 %/mV with OTA2's
let df_temp_pct = 2.1*(e1[2] - e1[0]) - 4.2*(e2[2] - e2[0])
let df_line_pct = 2.1*(e1[4] - e1[3]) - 4.2*(e2[4] - e2[3])
echo
echo "systematic input error in mV (a - V_P, b - V_N), chop average"
echo "conditions: 0 C, 27 C, 70 C at 1.8 V; 1.62 V, 1.98 V at 27 C"
print temps supplies e1 e2 gr gc diode
echo "f_out movement from both OTAs, percent (limit 0.1 each)"
print df_temp_pct df_line_pct
.endc

.end
