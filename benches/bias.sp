* qc_bias start-up testbench
* ------------------------------------------------------------------------------
* bias.sp   bias start-up from a supply ramp
* ------------------------------------------------------------------------------

.param vdd=1.8
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------

Vsupply   VDD      0        pwl 0 0 100u {vdd}
Vcore     VDD      VDD_bias 0
Ren       VDD      en       100k

Xbias     ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en VDD_bias 0 qc_bias
Cok       bias_ok  0        20f

* ------------------------------------------------------------------------------
* Consumer diodes
* ------------------------------------------------------------------------------

Vib       load1    ib_ota1  0
Xload1    load1    load1    VDD VDD sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload2    ib_ota2  ib_ota2  VDD VDD sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload3    ib_integ ib_integ VDD VDD sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload4    ib_vco   ib_vco   VDD VDD sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save i(vib) i(vcore) v(bias_ok) v(ib_ota2) v(ib_integ) v(ib_vco) @m.xload2.msky130_fd_pr__pfet_01v8_hvt[id] @m.xload3.msky130_fd_pr__pfet_01v8_hvt[id] @m.xload4.msky130_fd_pr__pfet_01v8_hvt[id]
tran 1u 2m

set wr_singlescale
set wr_vecnames
wrdata bias.dat i(vib)

* settling of the ib_ota1 current and bias_ok
meas tran ib_final  avg i(vib) from=1.9m to=2m
let band_low = 0.9 * ib_final
let band_high = 1.1 * ib_final
meas tran cross_low  when i(vib)=band_low cross=last
meas tran cross_high when i(vib)=band_high cross=last
meas tran ok_time    when v(bias_ok)=0.9 rise=1
meas tran ib_peak    max i(vib)

* standing currents
meas tran ib_ota2  avg @m.xload2.msky130_fd_pr__pfet_01v8_hvt[id] from=1.9m to=2m
meas tran ib_integ avg @m.xload3.msky130_fd_pr__pfet_01v8_hvt[id] from=1.9m to=2m
meas tran ib_vco   avg @m.xload4.msky130_fd_pr__pfet_01v8_hvt[id] from=1.9m to=2m
meas tran core     avg i(vcore) from=1.9m to=2m
let core_power = core * supply
echo
echo "qc_bias settling (within 10% after the last band crossing)"
print ib_final ib_ota2 ib_integ ib_vco core core_power cross_low cross_high ok_time ib_peak
.endc

.end
