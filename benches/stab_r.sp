stab_r OTA1 and local loop gains at a
* ------------------------------------------------------------------------------
* stab_r.sp   OTA1 loop gain and the local loop gain at a
* ------------------------------------------------------------------------------

.param vdd=1.8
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
vb     b     0     {vdd/16}
xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias

* the other mirror outputs into the diodes that they feed in the timer
xd2    ib_ota2  ib_ota2  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3    ib_integ ib_integ vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20
xd4    ib_vco   ib_vco   vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Loop at its average operating point
* ------------------------------------------------------------------------------
* phi_r and rst are low and the switched resistors are replaced by their
* average, 8 x R_hp of the same poly from a to b, so that M1 and M_shunt carry the
* average R_hp current (10.7 nA). The load is split into eight pieces because one
* 45 mm device gives ngspice a false operating point.
vchop  chop  0     0
vphi   phi_r 0     0
vrst   rst   0     0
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
xload8 l7    b     0 sky130_fd_pr__res_high_po W=1.41 L=5668.8
xota   vp inn gate ib_ota1 chop vdd 0 qc_ota
xbr    gate a b phi_r tc0 tc1 tc2 tc3 rst ib_ota1 vdd 0 qc_rbranch

* loop broken at the OTA inverting input
lbreak a     inn   1e12
cinj   inn   inj   1
vinj   inj   0     dc 0 ac 1

* The local loop has no node outside qc_rbranch, so it is read from the impedance
* at a (Blackman): T = Z_open / Z_closed - 1, with Z_open taken while a 1 F
* capacitor holds the shunt node still. The capacitor is 1 aF otherwise.
iinj   0     a     dc 0 ac 0
ckill  xbr.shunt vdd 1e-18

.control
set num_threads=1
op

* refuse an operating point away from lock
let a_error_mv = 1000*(v(a) - v(vp))
let i_m1_na = 1e9*@m.xbr.xm1.msky130_fd_pr__nfet_01v8[id]
let i_shunt_na = 1e9*@m.xbr.xm_shunt.msky130_fd_pr__pfet_01v8[id]
print v(a) v(vp) a_error_mv v(gate) v(xota.mirror) v(xbr.shunt) v(bias_ok) i_m1_na i_shunt_na
if abs(a_error_mv) > 5
  echo "stab_r: a is not held at V_P, no loop gain written"
  quit 1
end

set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* OTA1 loop
* ------------------------------------------------------------------------------
ac dec 40 0.1 10meg
let lg = -v(a)/v(inn)
wrdata loopgain.dat real(lg) imag(lg)

let lg_db = db(lg)
let lg_phase = 180/pi*cph(lg)
meas ac dc_gain_db find lg_db at=0.1
meas ac f_cross when lg_db=0 fall=1
meas ac phase_cross find lg_phase at=f_cross
let pm = 180 + phase_cross
print dc_gain_db f_cross pm

* ------------------------------------------------------------------------------
* Local loop, OTA1 loop held open at inn
* ------------------------------------------------------------------------------
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 10meg
wrdata impedance_closed.dat real(v(a)) imag(v(a))

alter ckill = 1
ac dec 40 1 10meg
wrdata impedance_open.dat real(v(a)) imag(v(a))
.endc

.end
