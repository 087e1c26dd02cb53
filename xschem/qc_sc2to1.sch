v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_sc2to1.sch   switched-capacitor 2-to-1 divider stage
* ------------------------------------------------------------------------------} -200 -1400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -1160 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 -1120 0 0 {name=p3 lab=phi1}
C {devices/ipin.sym} -200 -1080 0 0 {name=p4 lab=phi2}
C {devices/iopin.sym} -200 -1040 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 -1000 0 0 {name=p6 lab=VSS}
T {phase complements} 0 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=M_i1p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l1 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {minimum size} 60 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M_i1n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=M_i2p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l9 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l10 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {minimum size} 660 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -900 0 0 {name=M_i2n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l13 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l14 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {flying capacitor A (bottom plate toggles out and VSS)} 0 -780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=M_a_inn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l18 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l19 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {transmission gate for the 0.9 to 1.8 V
nodes of the first stage; L=0.5 holds the
off leakage at 70 C below the ratio error} 60 -655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M_a_inp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l21 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l22 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l23 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -680 0 0 {name=M_a_outn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -710 0 1 {name=l25 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 680 -680 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -680 0 0 {name=M_a_outp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l29 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 980 -680 0 0 {name=l30 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1020 -710 0 1 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=M_a_topn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l33 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l34 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=M_a_topp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l37 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l38 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -560 0 0 {name=M_a_gnd L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l41 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l42 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {node near VSS, NMOS alone} 760 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -620 0 0 {name=C_fly_a model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -650 0 1 {name=l45 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 1400 -590 0 1 {name=l46 sig_type=std_logic lab=bot_a}
T {half of C_fly = 1 pF; c1 is the
met3 bottom plate} 1460 -595 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -620 0 0 {name=C_plate_a value=5f m=1}
C {devices/lab_pin.sym} 1600 -650 0 1 {name=l47 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 1600 -590 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {estimated bottom-plate parasitic} 1660 -595 0 0 0.2 0.2 {}
T {flying capacitor B (bottom plate toggles in and out)} 0 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=M_b_inn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l49 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l50 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l51 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 20 -340 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=M_b_inp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l53 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l54 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l55 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -340 0 0 {name=M_b_outn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l57 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l58 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 720 -340 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -340 0 0 {name=M_b_outp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l61 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l62 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=M_b_botn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l65 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l66 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l67 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 0 {name=M_b_botp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l69 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l70 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=M_b_gnd L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l73 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l74 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {node near VSS, NMOS alone} 760 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -280 0 0 {name=C_fly_b model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l77 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 1400 -250 0 1 {name=l78 sig_type=std_logic lab=bot_b}
T {runs in antiphase to C_fly_a with the
plates swapped, so the two bottom-plate
errors cancel and both phases transfer} 1460 -255 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -280 0 0 {name=C_plate_b value=5f m=1}
C {devices/lab_pin.sym} 1600 -310 0 1 {name=l79 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 1600 -250 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {estimated bottom-plate parasitic} 1660 -255 0 0 0.2 0.2 {}
T {output reservoir} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C_out model=cap_mim_m3_1 W=31.5 L=31.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l81 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 30 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {2 pF, bottom plate on VSS
where it does no harm} 60 25 0 0 0.2 0.2 {}
T {charge-cancelling dummies (drain and source on the plate, gate on the inverse phase)} 0 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M_a_ind L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l83 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} -20 240 0 0 {name=l84 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l85 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 20 240 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {half the channel area of an L=0.5
switch, since W cannot go below 0.42} 60 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M_a_topd L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l87 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 280 240 0 0 {name=l88 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 320 270 0 1 {name=l89 sig_type=std_logic lab=top_a}
C {devices/lab_pin.sym} 320 240 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=M_a_outd L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 210 0 1 {name=l91 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 680 240 0 0 {name=l92 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 720 270 0 1 {name=l93 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 720 240 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=M_a_gndd L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 210 0 1 {name=l95 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 980 240 0 0 {name=l96 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l97 sig_type=std_logic lab=bot_a}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M_b_ind L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l99 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} -20 360 0 0 {name=l100 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 20 390 0 1 {name=l101 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 20 360 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M_b_botd L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l103 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 280 360 0 0 {name=l104 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 320 390 0 1 {name=l105 sig_type=std_logic lab=bot_b}
C {devices/lab_pin.sym} 320 360 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M_b_outd L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l107 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 680 360 0 0 {name=l108 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 720 390 0 1 {name=l109 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 720 360 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=M_b_gndd L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l111 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 980 360 0 0 {name=l112 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l113 sig_type=std_logic lab=top_b}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l114 sig_type=std_logic lab=VSS}
