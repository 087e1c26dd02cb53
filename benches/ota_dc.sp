* qc_ota dc testbench
* ------------------------------------------------------------------------------
* ota_dc.sp   OTA gain, gm, offset and output range
* ------------------------------------------------------------------------------

.param vdd=1.8 vcm=0.175
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_ota.spice
.temp 27

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------

Vsupply   VDD     0    {vdd}
Ibias0    ib0     0    5n
Ibias1    ib1     0    5n
Ibias2    ib2     0    5n
Ibias3    ib3     0    5n
Vpos      inp_s   0    {vcm}
Rpos      inp_s   inp  1k
Vneg      inn_s   0    {vcm}
Rneg      inn_s   inn  1k
Vchop0    chop0_s 0    0
Rchop0    chop0_s chop0 1k
Vchop1    chop1_s 0    {vdd}
Rchop1    chop1_s chop1 1k

* ------------------------------------------------------------------------------
* Open output for gain, clamped output for gm, in each chop state
* ------------------------------------------------------------------------------

Xopen0    inp inn out0  ib0 chop0 VDD 0 qc_ota
Cload0    out0  0 1p
Xopen1    inp inn out1  ib1 chop1 VDD 0 qc_ota
Cload1    out1  0 1p
Xclamp0   inp inn outc0 ib2 chop0 VDD 0 qc_ota
Vclamp0   outc0 0 0.78
Xclamp1   inp inn outc1 ib3 chop1 VDD 0 qc_ota
Vclamp1   outc1 0 0.78

.control
set num_threads=1

* the output must sit 0.3 V above the mirror diode
op
let diode = v(xopen0.mirror)
let target = diode + 0.3
print diode v(xopen0.tail) v(out0) v(out1)
set clamp = "$&target"
alter vclamp0 dc = $clamp
alter vclamp1 dc = $clamp

dc vneg 0.145 0.205 10u
let target_vec = v(xopen0.mirror) + 0.3
let diode_vec = v(xopen0.mirror)
let gain0 = -deriv(v(out0))
let gain1 = -deriv(v(out1))
let gm0 = -deriv(i(vclamp0))
let gm1 = -deriv(i(vclamp1))
meas dc bal0   find v(inn) when v(out0)=target_vec
meas dc bal1   find v(inn) when v(out1)=target_vec
meas dc mid0   find v(inn) when v(out0)=diode_vec
meas dc mid1   find v(inn) when v(out1)=diode_vec
meas dc av0    find gain0 when v(out0)=target_vec
meas dc av1    find gain1 when v(out1)=target_vec
meas dc gmc0   find gm0 when i(vclamp0)=0
meas dc gmc1   find gm1 when i(vclamp1)=0
meas dc high0  max v(out0)
meas dc low0   min v(out0)
meas dc high1  max v(out1)
meas dc low1   min v(out1)

let vcm = mean(v(inp))
let diode = mean(diode_vec)
let offset0 = vcm - bal0
let offset1 = vcm - bal1
let offset_mid0 = vcm - mid0
let offset_mid1 = vcm - mid1
let av_db0 = db(av0)
let av_db1 = db(av1)
echo
echo "qc_ota at vcm = 0.175 V, output 0.3 V above the mirror diode"
print diode av0 av1 av_db0 av_db1
print gmc0 gmc1
print offset0 offset1 offset_mid0 offset_mid1
print low0 high0 low1 high1
.endc

.end
