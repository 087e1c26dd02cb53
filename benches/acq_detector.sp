acq_detector M2 current at which qc_integ asks for the acquisition current
* ------------------------------------------------------------------------------
* acq_detector.sp   slow threshold against M2's current
* ------------------------------------------------------------------------------
* gate is swept up to its lock level with b at V_N, vc held near lock and
* run high, and the M2 current where slow crosses half the supply is printed as
* a share of the source current I_b into vc.

.param vdd=1.8
.param vc_level=0.42
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_integ.spice
.temp 27

vdd    vdd    0  {vdd}
ven    en_s   0  {vdd}
ren    en_s   en 10k
vvn    vn     0  {vdd/16}
vb     b      0  {vdd/16}
vvc    vc     0  {vc_level}
vpre   vpre   0  0.4
vphis  phi_s  0  0
vrst   rst    0  0
vrun   run    0  {vdd}
vacq   acq_en 0  0
vgate  gate   0  0.45
xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias
xd1    ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2    ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4    ib_vco  ib_vco  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint   gate b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd 0 qc_integ

.control
set num_threads=1
option gmin=1e-15
dc vgate 0.2 0.6 1m

meas dc gate_trip when v(slow)=$&supply/2 fall=1

* M2 and the source into vc at the crossing
set trip = $&gate_trip
alter vgate = $trip
op
let i_m2_pa = 1e12*@m.xint.xm2.msky130_fd_pr__nfet_01v8[id]
let i_b_pa = abs(1e12*@m.xint.xmp_src.msky130_fd_pr__pfet_01v8[id])
let ratio = i_b_pa/i_m2_pa
print v(gate) i_m2_pa i_b_pa ratio
.endc

.end
