v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_ota.sch   chopped five-transistor OTA
* ------------------------------------------------------------------------------} -200 -1400 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -1200 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -1160 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 -1120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -1080 0 0 {name=p4 lab=ib}
C {devices/ipin.sym} -200 -1040 0 0 {name=p5 lab=chop}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=VSS}
T {tail} 0 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -900 0 0 {name=M_bias L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {diode for the ib current, same size as M_tail} 60 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -900 0 0 {name=M_tail L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {one unit of the 1.5-unit tail, about 7.8 nA
from the 5 nA diode; L=8 keeps the
mirror error under 1%} 360 -875 0 0 0.2 0.2 {}
T {input pair} 0 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -680 0 0 {name=M_in1 L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l10 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l12 sig_type=std_logic lab=tail}
T {weak inversion at 3.9 nA; hvt lifts the tail
so the drain clears the mirror at 0.1 V input;
bulk on tail removes the body effect} 60 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -680 0 0 {name=M_in2 L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l13 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l14 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l16 sig_type=std_logic lab=tail}
T {matched to M_in1} 360 -655 0 0 0.2 0.2 {}
T {mirror} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=M_mir1 L=10 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l17 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {nfet_01v8, not lvt: twice the early voltage in
weak inversion. L=10 at 3.9 nA holds the diode
near 0.47 V, the follower gate level at lock, and
its lower r_o lifts the output pole (stab_c)} 60 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=M_mir2 L=10 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l21 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matched to M_mir1} 360 -435 0 0 0.2 0.2 {}
T {input chopper} 700 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -900 0 0 {name=M_ci1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l26 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l27 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {L=1 keeps the off leakage
far below the pair current} 760 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=M_ci2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l30 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l31 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -780 0 0 {name=M_ci3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -810 0 1 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 680 -780 0 0 {name=l34 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 720 -750 0 1 {name=l35 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 720 -780 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -780 0 0 {name=M_ci4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -810 0 1 {name=l37 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 980 -780 0 0 {name=l38 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l39 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {mirror and output chopper} 700 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -580 0 0 {name=M_cm1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -610 0 1 {name=l41 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 680 -580 0 0 {name=l42 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 720 -550 0 1 {name=l43 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 720 -580 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {nA currents, so on-resistance
does not matter; output stays
below 1.1 V, an NMOS passes it} 760 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -580 0 0 {name=M_cm2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=l45 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 980 -580 0 0 {name=l46 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l47 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 -580 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -460 0 0 {name=M_co1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -490 0 1 {name=l49 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 680 -460 0 0 {name=l50 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -460 0 0 {name=M_co2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l53 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l54 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l55 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {chop complement} 1400 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=M_invp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l57 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l58 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {minimum size} 1460 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -780 0 0 {name=M_invn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -810 0 1 {name=l61 sig_type=std_logic lab=chop_b}
C {devices/lab_pin.sym} 1380 -780 0 0 {name=l62 sig_type=std_logic lab=chop}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum size} 1460 -755 0 0 0.2 0.2 {}
T {tail half unit} 1400 -680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -580 0 0 {name=M_tail_hi L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l65 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l66 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {two units in series give the half unit, because
one wider device carries only about 10% more
in weak inversion} 1460 -555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -460 0 0 {name=M_tail_lo L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l70 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 -490 0 1 {name=l71 sig_type=std_logic lab=tail_mid}
C {devices/lab_pin.sym} 1420 -460 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {the larger tail lifts OTA2's output pole about
1.6x, for the B-loop margin with M2 at 3 I_b} 1460 -435 0 0 0.2 0.2 {}
