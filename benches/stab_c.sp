stab_c OTA2 regulation loop gain
* ------------------------------------------------------------------------------
* stab_c.sp   OTA2 and M2 regulation loop gain at b
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_integ.spice
.include ../build/netlists/qc_cbranch.spice

* ------------------------------------------------------------------------------
* Loop at lock
* ------------------------------------------------------------------------------
* vc is held where the loop keeps it, C_SW is parked on VSS (phi_z high) and the
* sequencer starts in its locked state, so b carries only M2, C_B and the sink.
vdd    vdd   0     {vdd}
vvn    vn    0     {vdd/16}
vvc    vc    0     0.6
vpre   vpre  0     0.5
vphis  phi_s 0     0
vrst   rst   0     0
vphic  phi_c 0     0
vphiz  phi_z 0     {vdd}
vcode  fhi   0     {vdd}
iota   ibo   0     5n
iint   ibi   0     1n
vchop  chop  0     0
xota   vn inn gate ibo chop vdd 0 qc_ota
xint   gate b vn vc vcs vpre phi_s rst ibi vdd 0 qc_integ
xcb    b phi_c phi_z 0 0 fhi 0 0 0 fhi 0 vdd 0 qc_cbranch

.nodeset v(xint.m)={vdd} v(xint.mb)=0 v(xint.q)={vdd} v(xint.qb)=0
.nodeset v(xint.arm)=0 v(xint.armb)={vdd}

* loop broken at the OTA inverting input
lbreak b     inn   1e12
cinj   inn   inj   1
vinj   inj   0     dc 0 ac 1

.control
set num_threads=1
op
print v(b) v(gate) v(vn)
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
