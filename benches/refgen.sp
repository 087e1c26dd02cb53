* qc_refgen settling testbench
* ------------------------------------------------------------------------------
* refgen.sp   reference chain ratio and settling after a supply ramp
* ------------------------------------------------------------------------------

.param vdd=1.8 tvco=15.625u edge=5n
.csparam supply={vdd}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_sc2to1.spice
.include ../build/netlists/qc_ota.spice
.include ../spice/qc_refgen.spice
.temp 27

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------

Vsupply   VDD     0       pwl 0 0 100u {vdd}

* phi1 in counts 1 and 5, phi2 in counts 3 and 7, chop in counts 2, 3, 6 and 7
Vphi1     phi1_s  0       pulse 0 {vdd} {1*tvco} {edge} {edge} {tvco-edge} {4*tvco}
Rphi1     phi1_s  phi1    1k
Vphi2     phi2_s  0       pulse 0 {vdd} {3*tvco} {edge} {edge} {tvco-edge} {4*tvco}
Rphi2     phi2_s  phi2    1k
Vchop     chop_s  0       pulse 0 {vdd} {2*tvco} {edge} {edge} {2*tvco-edge} {4*tvco}
Rchop     chop_s  chop    1k

Xref      vp vn phi1 phi2 VDD 0 qc_refgen

* ------------------------------------------------------------------------------
* OTA inputs as loads
* ------------------------------------------------------------------------------

Ibias1    ib1     0       5n
Ibias2    ib2     0       5n
Vfb1      fb1     0       {vdd/8}
Vfb2      fb2     0       {vdd/16}
Xota1     vp fb1 out1 ib1 chop VDD 0 qc_ota
Cout1     out1    0       5p
Xota2     vn fb2 out2 ib2 chop VDD 0 qc_ota
Cout2     out2    0       5p

.control
set num_threads=1
save v(vp) v(vn) v(VDD) v(xref.half) v(xref.quarter)
tran 0.5u 3m

* ratios over the last switching period
let ratio_p = v(vp) / supply
let ratio_n = v(vn) / supply
meas tran vp_ratio avg ratio_p from=2.9375m to=3m
meas tran vn_ratio avg ratio_n from=2.9375m to=3m
let error_p = (vp_ratio * 8 - 1) * 100
let error_n = (vn_ratio * 16 - 1) * 100

* settling of the ripple troughs to 0.1% of their final value
meas tran trough_p min ratio_p from=2.9375m to=3m
meas tran trough_n min ratio_n from=2.9375m to=3m
let low_p = trough_p * 0.999
let low_n = trough_n * 0.999
meas tran settle_n when ratio_n=low_n cross=last
meas tran settle_p when ratio_p=low_p cross=last
echo
echo "qc_refgen after a 100 us supply ramp (errors in %)"
print vp_ratio vn_ratio error_p error_n settle_p settle_n
.endc

.end
