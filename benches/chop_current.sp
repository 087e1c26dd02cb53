chop_current OTA2 input currents in a running loop
* ------------------------------------------------------------------------------
* chop_current.sp   steady current from B and V_N into OTA2's inputs
* ------------------------------------------------------------------------------

.param vdd=1.8
.param fout=8020
.param tvco={1/(8*fout)} edge=0.3n
.param vc_lock=0.42 vpre_level=0.38
.csparam tstop={35/fout}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_sc2to1.spice
.include ../build/netlists/qc_rbranch.spice
.include ../build/netlists/qc_cbranch.spice
.include ../build/netlists/qc_integ.spice
.include ../spice/qc_refgen.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en_s     0        {vdd}
ren      en_s     en       10k
xbias    ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias
xd4      ib_vco   ib_vco   vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* The VCO clock runs at eight times fout, the corner's lock frequency at the
* nominal codes. gray0, gray1 and the inverse of chop are the counter bits that
* qc_logic decodes; the phases come through the kit cells that drive them.
vgray0   gray0_s  0        pulse(0 {vdd} {1*tvco} {edge} {edge} {2*tvco-edge} {4*tvco})
rgray0   gray0_s  gray0    1k
vnchop   nchop_s  0        pulse({vdd} 0 {2*tvco} {edge} {edge} {2*tvco-edge} {4*tvco})
rnchop   nchop_s  nchop    1k
xphi1    gray0 nchop 0 0 vdd vdd phi1 sky130_fd_sc_hd__and2_1
xphi2    gray0 nchop 0 0 vdd vdd phi2 sky130_fd_sc_hd__nor2_1
xchop    nchop 0 0 vdd vdd chop sky130_fd_sc_hd__clkinv_1

vcount0  count0_s 0        pulse(0 {vdd} {8*tvco} {edge} {edge} {tvco-edge} {8*tvco})
rcount0  count0_s count0   1k
xphir    count0 0 0 vdd vdd phi_r sky130_fd_sc_hd__buf_2
vcount01 count01_s 0       pulse(0 {vdd} {8*tvco} {edge} {edge} {2*tvco-edge} {8*tvco})
rcount01 count01_s count01 1k
xphic    count01 0 0 vdd vdd phi_c sky130_fd_sc_hd__buf_2
vcount36 count36_s 0       pulse(0 {vdd} {3*tvco} {edge} {edge} {4*tvco-edge} {8*tvco})
rcount36 count36_s count36 1k
xphiz    count36 0 0 vdd vdd phi_z sky130_fd_sc_hd__buf_2
vcount7  count7_s 0        pulse(0 {vdd} {7*tvco} {edge} {edge} {tvco-edge} {8*tvco})
rcount7  count7_s count7   1k
xphis    count7 0 0 vdd vdd phi_s sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Loop blocks around A and B
* ------------------------------------------------------------------------------
* V_C is held at its lock level, so the charge that M2 passes does not move the
* operating point; vpre stands below it, as the replica does. C_SW is at the
* nominal code 97. OTA2's inputs reach B and V_N through 0 V ammeters.
xref     vp vn phi1 phi2 vdd 0 qc_refgen
vrst     rst      0        0
vrun     run      0        {vdd}
vvc      vc_s     0        {vc_lock}
rvc      vc_s     vc       10k
vvpre    vpre_s   0        {vpre_level}
rvpre    vpre_s   vpre     100k
vtc0     tc0      0        0
vtc1     tc1      0        {vdd}
vtc2     tc2      0        0
vtc3     tc3      0        {vdd}
vf1      fhi      0        {vdd}

xota1    vp a gate_r ib_ota1 chop vdd 0 qc_ota
xbr      gate_r a b phi_r tc0 tc1 tc2 tc3 rst ib_ota1 vdd 0 qc_rbranch
xcb      b phi_c phi_z fhi 0 0 0 0 fhi fhi 0 vdd 0 qc_cbranch
vam_b    b        b_in     0
vam_n    vn       vn_in    0
xota2    vn_in b_in gate_c ib_ota2 chop vdd 0 qc_ota
vacq     acq_en   0        0
xint     gate_c b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib_integ vdd 0 qc_integ

* chain at its ideal levels, flying capacitors as phi2 left them; detector locked
.ic v(xref.half)={vdd/2} v(xref.quarter)={vdd/4} v(vp)={vdd/8} v(vn)={vdd/16}
.ic v(xref.xhalf.top_a)={vdd/2} v(xref.xhalf.bot_a)=0
.ic v(xref.xhalf.top_b)={vdd/2} v(xref.xhalf.bot_b)={vdd}
.ic v(xref.xquarter.top_a)={vdd/4} v(xref.xquarter.bot_a)=0
.ic v(xref.xquarter.top_b)={vdd/4} v(xref.xquarter.bot_b)={vdd/2}
.ic v(xref.xeighth.top_a)={vdd/8} v(xref.xeighth.bot_a)=0
.ic v(xref.xeighth.top_b)={vdd/8} v(xref.xeighth.bot_b)={vdd/4}
.ic v(xref.xsixteen.top_a)={vdd/16} v(xref.xsixteen.bot_a)=0
.ic v(xref.xsixteen.top_b)={vdd/16} v(xref.xsixteen.bot_b)={vdd/8}
.nodeset v(slow)=0 v(xint.det_d)={vdd/16} v(xint.det)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi_r) v(b) v(vn) i(vam_b) i(vam_n) v(slow) v(gate_c)
tran 0.1u $&tstop
wrdata chop_current.dat v(phi_r) v(b) v(vn) i(vam_b) i(vam_n) v(slow) v(gate_c)
.endc

.end
