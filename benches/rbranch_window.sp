rbranch_window A against a longer phi_r window
* ------------------------------------------------------------------------------
* rbranch_window.sp   A's period mean against a 5% longer phi_r window
* ------------------------------------------------------------------------------

.param vdd=1.8
.param tvco=15.625u edge=0.3n
.param stretch=0.05 longer=1
.param nstep=16
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_bias.spice
.include ../build/netlists/qc_ota.spice
.include ../build/netlists/qc_sc2to1.spice
.include ../build/netlists/qc_rbranch.spice
.include ../spice/qc_refgen.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd      vdd      0        {vdd}
ven      en_s     0        {vdd}
ren      en_s     en       10k
xbias    ib_ota1 ib_ota2 ib_integ ib_vco bias_ok en vdd 0 qc_bias

* the other mirror outputs into the diodes that they feed in the timer
xd2      ib_ota2  ib_ota2  vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3      ib_integ ib_integ vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20
xd4      ib_vco   ib_vco   vdd vdd sky130_fd_pr__pfet_01v8_hvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* VCO at 64 kHz. gray0 and the inverse of chop as qc_logic's flip-flops give them,
* decoded by the kit cells that qc_logic uses. phi_r is count 0; a
* second pulse starts at its falling edge from output period nstep on and stretches
* it by 5% of a VCO period, with the output period unchanged.
vgray0   gray0_s  0        pulse(0 {vdd} {1*tvco} {edge} {edge} {2*tvco-edge} {4*tvco})
rgray0   gray0_s  gray0    1k
vnchop   nchop_s  0        pulse({vdd} 0 {2*tvco} {edge} {edge} {2*tvco-edge} {4*tvco})
rnchop   nchop_s  nchop    1k
xphi1    gray0 nchop 0 0 vdd vdd phi1 sky130_fd_sc_hd__and2_1
xphi2    gray0 nchop 0 0 vdd vdd phi2 sky130_fd_sc_hd__nor2_1
xchop    nchop 0 0 vdd vdd chop sky130_fd_sc_hd__clkinv_1

vcount0  count0_s 0        pulse(0 {vdd} {8*tvco} {edge} {edge} {tvco-edge} {8*tvco})
vlonger  longer_s count0_s pulse(0 {longer*vdd} {nstep*8*tvco+tvco} {edge} {edge} {stretch*tvco-edge} {8*tvco})
rcount0  longer_s count0   1k
xphir    count0 0 0 vdd vdd phi_r sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* References, B and the branch
* ------------------------------------------------------------------------------
* B stands on V_N through 10 kOhm and C_B, in place of the B loop. rst parks A on
* its mean load until count 4 of the first output period, as the logic releases it.
xref     vp vn phi1 phi2 vdd 0 qc_refgen
vvn      vn_s     0        {vdd/16}
rvn      vn_s     b        10k
xcb      b        0        sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
vrst     rst_s    0        pwl(0 {vdd} {4*tvco} {vdd} {4*tvco+edge} 0)
rrst     rst_s    rst      1k
vtc0     tc0      0        0
vtc1     tc1      0        {vdd}
vtc2     tc2      0        0
vtc3     tc3      0        {vdd}
xota     vp a gate_r ib_ota1 chop vdd 0 qc_ota
xbr      gate_r a b phi_r tc0 tc1 tc2 tc3 rst ib_ota1 vdd 0 qc_rbranch

* chain at its ideal levels, flying capacitors as phi2 left them
.ic v(xref.half)={vdd/2} v(xref.quarter)={vdd/4} v(vp)={vdd/8} v(vn)={vdd/16}
.ic v(xref.xhalf.top_a)={vdd/2} v(xref.xhalf.bot_a)=0
.ic v(xref.xhalf.top_b)={vdd/2} v(xref.xhalf.bot_b)={vdd}
.ic v(xref.xquarter.top_a)={vdd/4} v(xref.xquarter.bot_a)=0
.ic v(xref.xquarter.top_b)={vdd/4} v(xref.xquarter.bot_b)={vdd/2}
.ic v(xref.xeighth.top_a)={vdd/8} v(xref.xeighth.bot_a)=0
.ic v(xref.xeighth.top_b)={vdd/8} v(xref.xeighth.bot_b)={vdd/4}
.ic v(xref.xsixteen.top_a)={vdd/16} v(xref.xsixteen.bot_a)=0
.ic v(xref.xsixteen.top_b)={vdd/16} v(xref.xsixteen.bot_b)={vdd/8}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a) v(vp) v(phi_r) v(xbr.shunt)

* same phases without and with the longer window; the difference of A's period
* means is the move, free of OTA1's own settling
alterparam longer = 0
reset
tran 0.1u 3.25m
wrdata rbranch_window_ref.dat v(a) v(vp) v(phi_r) v(xbr.shunt)

alterparam longer = 1
reset
tran 0.1u 3.25m
wrdata rbranch_window_step.dat v(a) v(vp) v(phi_r) v(xbr.shunt)
.endc

.end
