v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_rbranch.sch   A follower with local loop, switched resistor branch
* ------------------------------------------------------------------------------} -1700 -1500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1700 -1300 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -1700 -1260 0 0 {name=p2 lab=a}
C {devices/iopin.sym} -1700 -1220 0 0 {name=p3 lab=b}
C {devices/ipin.sym} -1700 -1180 0 0 {name=p4 lab=phi_r}
C {devices/ipin.sym} -1700 -1140 0 0 {name=p5 lab=tc0}
C {devices/ipin.sym} -1700 -1100 0 0 {name=p6 lab=tc1}
C {devices/ipin.sym} -1700 -1060 0 0 {name=p7 lab=tc2}
C {devices/ipin.sym} -1700 -1020 0 0 {name=p8 lab=tc3}
C {devices/ipin.sym} -1700 -1000 0 0 {name=p11 lab=rst}
C {devices/ipin.sym} -1700 -1040 0 0 {name=p12 lab=ib}
C {devices/iopin.sym} -1700 -980 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1700 -940 0 0 {name=p10 lab=VSS}
T {Follower and reservoir} -1200 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -800 0 0 {name=M1 L=0.5 W=10 nf=1 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -830 0 1 {name=l1 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} -1220 -800 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -1180 -770 0 1 {name=l3 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -1180 -800 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {same type as M2 and the OTA mirror; 200/0.5 puts gate at
the mirror diode level at the M_src current, and L=1 would
move the OTA errors more with temperature at ss} -1140 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -780 -800 0 0 {name=C_A model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} -780 -830 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -780 -770 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {55 x 1.82 pF = 100 pF, supplies the phi_r pulse} -720 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 -800 0 0 {name=C_comp model=cap_mim_m3_1 W=30 L=30 MF=9 spiceprefix=X}
C {devices/lab_pin.sym} -360 -830 0 1 {name=l7 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -360 -770 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {9 x 1.82 pF sets the OTA1 dominant pole,
well below the local loop at a} -300 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} 60 -800 0 0 {name=C_wire_a value=50f m=1}
C {devices/lab_pin.sym} 60 -830 0 1 {name=l9 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 -770 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {estimated wire load} 120 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 -800 0 0 {name=C_wire_b value=50f m=1}
C {devices/lab_pin.sym} 480 -830 0 1 {name=l11 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 480 -770 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {estimated wire load} 540 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} -1200 -560 0 0 {name=C_wire_gate value=20f m=1}
C {devices/lab_pin.sym} -1200 -590 0 1 {name=l13 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -1200 -530 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {estimated wire load} -1140 -535 0 0 0.2 0.2 {}
T {Local loop at a} 1000 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=M_shift L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l80 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l81 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l82 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {level shift; keeps the M1 drain
capacitance off shunt} 1060 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -800 0 0 {name=M_src[1:0] L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l84 sig_type=std_logic lab=VDD,src}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l85 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l86 sig_type=std_logic lab=src,shunt}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {two in series on the OTA1 bias, about 2.9 nA:
M1 runs at this current, the rest of the load
comes from M_shunt} 1460 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=M_load L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l89 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l90 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {diode load of shunt; takes the M1 current
above M_src and sets the shunt pole} 1860 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=M_shunt L=0.5 W=0.42 nf=1 mult=42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l93 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l94 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {42 x M_load: a sees about 42 g_m(M1), 4 uS;
more fingers cost phase margin at the shunt pole} 2260 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -500 0 0 {name=M_ref[7:0] L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l96 sig_type=std_logic lab=VDD,ref[7:1]}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l97 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l98 sig_type=std_logic lab=ref[7:1],sink_gate}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {eight in series, about 0.85 nA} 1060 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M_mirror L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l100 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l101 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {diode of the sink} 1460 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=M_sink L=8 W=1 nf=1 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l104 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l105 sig_type=std_logic lab=sink_gate}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {5 x M_mirror, 4.3 nA: above M_src, so M_shunt
stays on between windows and a does not ring
from one period to the next} 1860 -475 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -500 0 0 {name=C_wire_shunt value=10f m=1}
C {devices/lab_pin.sym} 2200 -530 0 1 {name=l108 sig_type=std_logic lab=shunt}
C {devices/lab_pin.sym} 2200 -470 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {estimated wire load} 2260 -475 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -500 0 0 {name=C_wire_shift value=5f m=1}
C {devices/lab_pin.sym} 2600 -530 0 1 {name=l110 sig_type=std_logic lab=shift}
C {devices/lab_pin.sym} 2600 -470 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {estimated wire load} 2660 -475 0 0 0.2 0.2 {}
T {R_hp unit array} -1200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} -1200 -200 0 0 {name=R_hp[15:0] W=1.41 L=354.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 -230 0 1 {name=l15 sig_type=std_logic lab=ra,hp[15:1]}
C {devices/lab_pin.sym} -1200 -170 0 1 {name=l16 sig_type=std_logic lab=hp[15:1],rhb}
C {devices/lab_pin.sym} -1220 -200 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {16 x 81.9 kOhm = 1.31 MOhm at 1.41 um, heads 0.27 percent} -1140 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -780 -200 0 0 {name=R_hp_dummy[1:0] W=1.41 L=354.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -800 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {dummies at both ends of the array} -720 -175 0 0 0.2 0.2 {}
C {devices/capa.sym} -360 -200 0 0 {name=C_wire_ra value=20f m=1}
C {devices/lab_pin.sym} -360 -230 0 1 {name=l21 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} -360 -170 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {estimated wire load} -300 -175 0 0 0.2 0.2 {}
C {devices/capa.sym} 60 -200 0 0 {name=C_wire_rhb value=20f m=1}
C {devices/lab_pin.sym} 60 -230 0 1 {name=l23 sig_type=std_logic lab=rhb}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {estimated wire load} 120 -175 0 0 0.2 0.2 {}
T {R_gp with TC trim segments} -1200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_generic_po.sym} -1200 200 0 0 {name=R_gp[49:0] W=1 L=789.4 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -1200 170 0 1 {name=l25 sig_type=std_logic lab=rgt,gp[49:1]}
C {devices/lab_pin.sym} -1200 230 0 1 {name=l26 sig_type=std_logic lab=gp[49:1],s3}
T {50 units of 40.3 kOhm, G_gp/G_hp = 0.65 with all segments shorted} -1140 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -780 200 0 0 {name=R_seg3[7:0] W=1 L=789.4 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -780 170 0 1 {name=l27 sig_type=std_logic lab=s3,g3[7:1]}
C {devices/lab_pin.sym} -780 230 0 1 {name=l28 sig_type=std_logic lab=g3[7:1],s2}
T {8 units} -720 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -360 200 0 0 {name=R_seg2[3:0] W=1 L=789.4 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 170 0 1 {name=l29 sig_type=std_logic lab=s2,g2[3:1]}
C {devices/lab_pin.sym} -360 230 0 1 {name=l30 sig_type=std_logic lab=g2[3:1],s1}
T {4 units} -300 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 60 200 0 0 {name=R_seg1[1:0] W=1 L=789.4 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 170 0 1 {name=l31 sig_type=std_logic lab=s1,g1}
C {devices/lab_pin.sym} 60 230 0 1 {name=l32 sig_type=std_logic lab=g1,s0}
T {2 units} 120 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 480 200 0 0 {name=R_seg0 W=1 L=789.4 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 170 0 1 {name=l33 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 480 230 0 1 {name=l34 sig_type=std_logic lab=rgv}
T {1 unit, about 20 ppm/K a step} 540 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 440 0 0 {name=Mtc3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 410 0 1 {name=l35 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -1220 440 0 0 {name=l36 sig_type=std_logic lab=tc3}
C {devices/lab_pin.sym} -1180 470 0 1 {name=l37 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -1180 440 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {static short, Ron 0.5 percent of a unit} -1140 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 440 0 0 {name=Mtc2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 410 0 1 {name=l39 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -800 440 0 0 {name=l40 sig_type=std_logic lab=tc2}
C {devices/lab_pin.sym} -760 470 0 1 {name=l41 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -760 440 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {static short, Ron 0.5 percent of a unit} -720 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 440 0 0 {name=Mtc1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 410 0 1 {name=l43 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -380 440 0 0 {name=l44 sig_type=std_logic lab=tc1}
C {devices/lab_pin.sym} -340 470 0 1 {name=l45 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} -340 440 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {static short, Ron 0.5 percent of a unit} -300 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 440 0 0 {name=Mtc0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 410 0 1 {name=l47 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 40 440 0 0 {name=l48 sig_type=std_logic lab=tc0}
C {devices/lab_pin.sym} 80 470 0 1 {name=l49 sig_type=std_logic lab=rgv}
C {devices/lab_pin.sym} 80 440 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {static short, Ron 0.5 percent of a unit} 120 465 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 440 0 0 {name=C_wire_rgt value=20f m=1}
C {devices/lab_pin.sym} 480 410 0 1 {name=l51 sig_type=std_logic lab=rgt}
C {devices/lab_pin.sym} 480 470 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {estimated wire load} 540 465 0 0 0.2 0.2 {}
T {Branch switches} -1200 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 800 0 0 {name=Msw_ha L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 770 0 1 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -1220 800 0 0 {name=l54 sig_type=std_logic lab=phi_r}
C {devices/lab_pin.sym} -1180 830 0 1 {name=l55 sig_type=std_logic lab=ra}
C {devices/lab_pin.sym} -1180 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {Ron 0.04 percent of R_hp, small channel charge} -1140 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 800 0 0 {name=Msw_hb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 770 0 1 {name=l57 sig_type=std_logic lab=rhb}
C {devices/lab_pin.sym} -800 800 0 0 {name=l58 sig_type=std_logic lab=phi_r}
C {devices/lab_pin.sym} -760 830 0 1 {name=l59 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -760 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {Ron 0.04 percent of R_hp, small channel charge} -720 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 800 0 0 {name=Msw_gb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 770 0 1 {name=l61 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -380 800 0 0 {name=l62 sig_type=std_logic lab=phi_r}
C {devices/lab_pin.sym} -340 830 0 1 {name=l63 sig_type=std_logic lab=rgt}
C {devices/lab_pin.sym} -340 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {Ron 0.02 percent of R_gp, small channel charge} -300 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 800 0 0 {name=Msw_gv L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 770 0 1 {name=l65 sig_type=std_logic lab=rgv}
C {devices/lab_pin.sym} 40 800 0 0 {name=l66 sig_type=std_logic lab=phi_r}
C {devices/lab_pin.sym} 80 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {Ron 0.02 percent of R_gp} 120 825 0 0 0.2 0.2 {}
T {Reset park} -1200 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1100 0 0 {name=Msw_park1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1070 0 1 {name=l69 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -1220 1100 0 0 {name=l70 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1180 1130 0 1 {name=l71 sig_type=std_logic lab=park_mid}
C {devices/lab_pin.sym} -1180 1100 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {two in series, so that their off leakage
from a stays far below 1 pA at ff_hot} -1140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 1100 0 0 {name=Msw_park2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1070 0 1 {name=l73 sig_type=std_logic lab=park_mid}
C {devices/lab_pin.sym} -800 1100 0 0 {name=l74 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -760 1130 0 1 {name=l75 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} -760 1100 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {Ron under 0.1 percent of R_park} -720 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -360 1100 0 0 {name=R_park[7:0] W=0.35 L=2621 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -360 1070 0 1 {name=l77 sig_type=std_logic lab=park,pk[7:1]}
C {devices/lab_pin.sym} -360 1130 0 1 {name=l78 sig_type=std_logic lab=pk[7:1],VSS}
C {devices/lab_pin.sym} -380 1100 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {8 x 2.62 MOhm = 16 R_hp: V_P/16 R_hp is the mean
R_hp current, so gate_r and a hold their lock levels in rst} -300 1125 0 0 0.2 0.2 {}
