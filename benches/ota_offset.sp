* qc_ota mismatch offset testbench
* ------------------------------------------------------------------------------
* ota_offset.sp   OTA input offset per chop state
* ------------------------------------------------------------------------------

.param vdd=1.8 vcm=0.175
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_ota.spice
.temp 27

* Mismatch draws follow the seed, so the deck is run once for each seed
.param MC_MM_SWITCH=1
.option seed=1

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------

Vsupply   VDD    0    {vdd}
Ibias     ib     0    5n
Vpos      inp_s  0    {vcm}
Rpos      inp_s  inp  1k
Vneg      inn_s  0    {vcm}
Rneg      inn_s  inn  1k
Vchop     chop_s 0    0
Rchop     chop_s chop 1k

Xota      inp inn out ib chop VDD 0 qc_ota
Cload     out 0 1p

.control
set num_threads=1

* offset is the differential input that puts the output at vout
dc vneg 0.160 0.190 5u
meas dc balance0 find v(inn) when v(out)=0.5
let offset_chop0 = mean(v(inp)) - balance0

let supply = mean(v(VDD))
alter vchop dc = $&supply
dc vneg 0.160 0.190 5u
meas dc balance1 find v(inn) when v(out)=0.5
let offset_chop1 = mean(v(inp)) - balance1

let offset_chopped = (dc1.offset_chop0 + offset_chop1) / 2
echo
echo "qc_ota input offset at out = 0.5 V"
print dc1.offset_chop0 offset_chop1 offset_chopped
.endc

.end
