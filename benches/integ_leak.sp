integ_leak off-state currents of qc_integ at its loop nodes
* ------------------------------------------------------------------------------
* integ_leak.sp   leakage into vc, vcs and b after release
* ------------------------------------------------------------------------------
* qc_integ after release, with the sampler open and the acquisition current
* off. vc, vcs and b are held at their lock levels by sources, and the current
* of every switch that is off at each node is printed, with the junction and
* gate currents that the model gives. Then the same in the reset, with vc 20 mV
* above vpre as in a run started from typed levels. Run at ff_hot for the worst
* case.

.param vdd=1.8
.csparam supply={vdd}
.param vc_level=0.373
.param vn_level={vdd/16}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_integ.spice
.temp 27

vdd    vdd    0  {vdd}
ven    en_s   0  {vdd}
ren    en_s   en 10k
vvn    vn     0  {vn_level}
vb     b      0  {vn_level}
vvc    vc     0  {vc_level}
vvcs   vcs    0  {vc_level}
vpre   vpre   0  {vc_level - 0.02}
vphis  phi_s  0  0
vrst   rst    0  0
vrun   run    0  {vdd}
vacq   acq_en 0  0
vgate  gate   0  0.40
xbias  ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias
xd1    ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2    ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4    ib_vco  ib_vco  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xint   gate b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd 0 qc_integ

.control
set num_threads=1
option gmin=1e-15
op

* ------------------------------------------------------------------------------
* Off switches at each node, source or drain on the node (pA)
* ------------------------------------------------------------------------------

let vc_precharge = 1e12*@m.xint.xmsw_vc.msky130_fd_pr__nfet_01v8[id]
let vc_acquisition = 1e12*@m.xint.xmsw_acq.msky130_fd_pr__nfet_01v8[id]
let vcs_sampler = 1e12*@m.xint.xmsw_s.msky130_fd_pr__nfet_01v8[id]
let b_parking = 1e12*@m.xint.xm_pre.msky130_fd_pr__nfet_01v8[id]
let vc_total = vc_precharge + vc_acquisition - vcs_sampler
print vc_precharge vc_acquisition vcs_sampler b_parking vc_total

* ------------------------------------------------------------------------------
* Junctions of the switches at each node (pA)
* ------------------------------------------------------------------------------
* The I_b source's own drain junction is left out, because the sink reference
* carries the same device at nearly the same bias.

let n = 1e12
let vc_junctions = n*(@m.xint.xmsw_vc.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xmsw_acq.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xmsw_m2.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xmsw_m2.msky130_fd_pr__nfet_01v8[ibd] + @m.xint.xmsw_hold.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xmsw_hold.msky130_fd_pr__nfet_01v8[ibd] + @m.xint.xm2.msky130_fd_pr__nfet_01v8[ibd] + @m.xint.xmsw_s.msky130_fd_pr__nfet_01v8[ibd])
let vcs_junctions = n*@m.xint.xmsw_s.msky130_fd_pr__nfet_01v8[ibs]
let b_junctions = n*(@m.xint.xm_pre.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xm_det.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xm_sink.msky130_fd_pr__nfet_01v8[ibd])
let vc_new = n*(@m.xint.xmsw_vc.msky130_fd_pr__nfet_01v8[ibs] + @m.xint.xmsw_acq.msky130_fd_pr__nfet_01v8[ibs])
print vc_junctions vc_new vcs_junctions b_junctions

* ------------------------------------------------------------------------------
* Into vc through the reset (pA)
* ------------------------------------------------------------------------------
* The I_b source and M2 are cut from vc, so what reaches vc is the precharge
* output, which gives nothing above vpre, and the leakage of the cuts.

alter vrst dc=$&supply
alter vphis dc=$&supply
op
let hold_precharge = 1e12*@m.xint.xmsw_vc.msky130_fd_pr__nfet_01v8[id]
let hold_acquisition = 1e12*@m.xint.xmsw_acq.msky130_fd_pr__nfet_01v8[id]
let hold_m2 = 1e12*@m.xint.xmsw_hold.msky130_fd_pr__nfet_01v8[id]
let hold_source = -1e12*@m.xint.xmpc_src.msky130_fd_pr__pfet_01v8[id]
let hold_total = hold_precharge + hold_acquisition + hold_m2 + hold_source
let hold_mv_per_ms = hold_total/31.1
print hold_precharge hold_acquisition hold_m2 hold_source hold_total hold_mv_per_ms
.endc

.end
