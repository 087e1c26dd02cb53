stab_r OTA1 regulation loop gain
* ------------------------------------------------------------------------------
* stab_r.sp   OTA1 and M1 regulation loop gain
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_rbranch.spice

* ------------------------------------------------------------------------------
* Loop at its average operating point
* ------------------------------------------------------------------------------
* phi_r is held low and the switched resistors are replaced by their average,
* 8 x R_hp from a to b, so that M1 runs at the average R_hp current (10.7 nA).
vdd    vdd   0     {vdd}
vp     vp    0     {vdd/8}
vb     b     0     {vdd/16}
iota   ib    0     5n
vchop  chop  0     0
vphi   phi_r 0     0
vtc0   tc0   0     0
vtc1   tc1   0     {vdd}
vtc2   tc2   0     0
vtc3   tc3   0     {vdd}
rload  a     b     10.48meg
xota   vp inn gate ib chop vdd 0 qc_ota
xbr    gate a b phi_r tc0 tc1 tc2 tc3 vdd 0 qc_rbranch

* loop broken at the OTA inverting input
lbreak a     inn   1e12
cinj   inn   inj   1
vinj   inj   0     dc 0 ac 1

.control
set num_threads=1
op
print v(a) v(gate) v(vp)
ac dec 40 0.1 10meg

let lg = -v(a)/v(inn)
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
