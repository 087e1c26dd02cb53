v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_cbranch.sch   switched capacitor branch with frequency trim
* ------------------------------------------------------------------------------} -1700 -1500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1700 -1300 0 0 {name=p1 lab=b}
C {devices/ipin.sym} -1700 -1260 0 0 {name=p2 lab=phi_c}
C {devices/ipin.sym} -1700 -1220 0 0 {name=p3 lab=phi_z}
C {devices/ipin.sym} -1700 -1180 0 0 {name=p4 lab=f0}
C {devices/ipin.sym} -1700 -1140 0 0 {name=p5 lab=f1}
C {devices/ipin.sym} -1700 -1100 0 0 {name=p6 lab=f2}
C {devices/ipin.sym} -1700 -1060 0 0 {name=p7 lab=f3}
C {devices/ipin.sym} -1700 -1020 0 0 {name=p8 lab=f4}
C {devices/ipin.sym} -1700 -980 0 0 {name=p9 lab=f5}
C {devices/ipin.sym} -1700 -940 0 0 {name=p10 lab=f6}
C {devices/ipin.sym} -1700 -900 0 0 {name=p11 lab=f7}
C {devices/iopin.sym} -1700 -860 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -1700 -820 0 0 {name=p13 lab=VSS}
T {Reservoir and base capacitor} -1200 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -800 0 0 {name=C_B model=cap_mim_m3_1 W=30 L=30 MF=66 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -830 0 1 {name=l1 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -1200 -770 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {66 x 1.82 pF = 120 pF, holds b through phi_c and
sets the B-loop crossover with OTA2 and M2} -1140 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -780 -800 0 0 {name=C_base model=cap_mim_m3_1 W=29.43 L=29.43 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -780 -830 0 1 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -780 -770 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {2 x 1.75 pF = 3.50 pF at code 0} -720 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -800 0 0 {name=Msw_c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -830 0 1 {name=l5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -380 -800 0 0 {name=l6 sig_type=std_logic lab=phi_c}
C {devices/lab_pin.sym} -340 -770 0 1 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -340 -800 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum size, channel charge 0.1 percent of the window charge} -300 -775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -800 0 0 {name=Msw_z L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -830 0 1 {name=l9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 40 -800 0 0 {name=l10 sig_type=std_logic lab=phi_z}
C {devices/lab_pin.sym} 80 -770 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -800 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum size, discharges 8.6 pF in under 1 us} 120 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 -800 0 0 {name=C_wire_top value=30f m=1}
C {devices/lab_pin.sym} 480 -830 0 1 {name=l13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 480 -770 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {estimated wire load} 540 -775 0 0 0.2 0.2 {}
C {devices/capa.sym} -1200 -560 0 0 {name=C_wire_b value=50f m=1}
C {devices/lab_pin.sym} -1200 -590 0 1 {name=l15 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -1200 -530 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {estimated wire load} -1140 -535 0 0 0.2 0.2 {}
T {Binary trim units} -1200 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -200 0 0 {name=C_f0 model=cap_mim_m3_1 W=3.01 L=3.01 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -230 0 1 {name=l17 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} -1200 -170 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {1 x 20 fF unit} -1140 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 -200 0 0 {name=Msel0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 -230 0 1 {name=l19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 -200 0 0 {name=l20 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} -760 -170 0 1 {name=l21 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} -760 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -200 0 0 {name=Mgnd0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -230 0 1 {name=l23 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l24 sig_type=std_logic lab=fb0}
C {devices/lab_pin.sym} -340 -170 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -200 0 0 {name=Minv0p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -170 0 1 {name=l27 sig_type=std_logic lab=fb0}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l28 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=Minv0n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l31 sig_type=std_logic lab=fb0}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l32 sig_type=std_logic lab=f0}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 40 0 0 {name=C_f1 model=cap_mim_m3_1 W=3.01 L=3.01 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -1200 10 0 1 {name=l35 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -1200 70 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {2 x 20 fF unit} -1140 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 40 0 0 {name=Msel1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 10 0 1 {name=l37 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 40 0 0 {name=l38 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} -760 70 0 1 {name=l39 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -760 40 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 40 0 0 {name=Mgnd1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 10 0 1 {name=l41 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} -380 40 0 0 {name=l42 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} -340 70 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 40 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 40 0 0 {name=Minv1p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 70 0 1 {name=l45 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 40 40 0 0 {name=l46 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 80 10 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 40 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 40 0 0 {name=Minv1n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 10 0 1 {name=l49 sig_type=std_logic lab=fb1}
C {devices/lab_pin.sym} 460 40 0 0 {name=l50 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 500 70 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 40 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 65 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 280 0 0 {name=C_f2 model=cap_mim_m3_1 W=3.01 L=3.01 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -1200 250 0 1 {name=l53 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} -1200 310 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {4 x 20 fF unit} -1140 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 280 0 0 {name=Msel2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 250 0 1 {name=l55 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 280 0 0 {name=l56 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} -760 310 0 1 {name=l57 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} -760 280 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 280 0 0 {name=Mgnd2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 250 0 1 {name=l59 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} -380 280 0 0 {name=l60 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} -340 310 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 280 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 280 0 0 {name=Minv2p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 310 0 1 {name=l63 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 40 280 0 0 {name=l64 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 80 250 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 280 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 280 0 0 {name=Minv2n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 250 0 1 {name=l67 sig_type=std_logic lab=fb2}
C {devices/lab_pin.sym} 460 280 0 0 {name=l68 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 500 310 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 280 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 520 0 0 {name=C_f3 model=cap_mim_m3_1 W=3.01 L=3.01 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} -1200 490 0 1 {name=l71 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} -1200 550 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {8 x 20 fF unit} -1140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 520 0 0 {name=Msel3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 490 0 1 {name=l73 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 520 0 0 {name=l74 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} -760 550 0 1 {name=l75 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} -760 520 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 520 0 0 {name=Mgnd3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 490 0 1 {name=l77 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} -380 520 0 0 {name=l78 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} -340 550 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 520 0 0 {name=Minv3p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 550 0 1 {name=l81 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 40 520 0 0 {name=l82 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 80 490 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 520 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 520 0 0 {name=Minv3n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 490 0 1 {name=l85 sig_type=std_logic lab=fb3}
C {devices/lab_pin.sym} 460 520 0 0 {name=l86 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 500 550 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 520 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 760 0 0 {name=C_f4 model=cap_mim_m3_1 W=3.01 L=3.01 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} -1200 730 0 1 {name=l89 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} -1200 790 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {16 x 20 fF unit} -1140 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 760 0 0 {name=Msel4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 730 0 1 {name=l91 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 760 0 0 {name=l92 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} -760 790 0 1 {name=l93 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} -760 760 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 760 0 0 {name=Mgnd4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 730 0 1 {name=l95 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} -380 760 0 0 {name=l96 sig_type=std_logic lab=fb4}
C {devices/lab_pin.sym} -340 790 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 760 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 760 0 0 {name=Minv4p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 790 0 1 {name=l99 sig_type=std_logic lab=fb4}
C {devices/lab_pin.sym} 40 760 0 0 {name=l100 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 80 730 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 760 0 1 {name=l102 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 760 0 0 {name=Minv4n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 730 0 1 {name=l103 sig_type=std_logic lab=fb4}
C {devices/lab_pin.sym} 460 760 0 0 {name=l104 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 500 790 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 760 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 785 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 1000 0 0 {name=C_f5 model=cap_mim_m3_1 W=3.01 L=3.01 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} -1200 970 0 1 {name=l107 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} -1200 1030 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {32 x 20 fF unit} -1140 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 1000 0 0 {name=Msel5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 970 0 1 {name=l109 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 1000 0 0 {name=l110 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} -760 1030 0 1 {name=l111 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} -760 1000 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 1000 0 0 {name=Mgnd5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 970 0 1 {name=l113 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} -380 1000 0 0 {name=l114 sig_type=std_logic lab=fb5}
C {devices/lab_pin.sym} -340 1030 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 1000 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1000 0 0 {name=Minv5p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l117 sig_type=std_logic lab=fb5}
C {devices/lab_pin.sym} 40 1000 0 0 {name=l118 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 80 970 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1000 0 0 {name=Minv5n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 1 {name=l121 sig_type=std_logic lab=fb5}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l122 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 1240 0 0 {name=C_f6 model=cap_mim_m3_1 W=3.01 L=3.01 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} -1200 1210 0 1 {name=l125 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} -1200 1270 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {64 x 20 fF unit} -1140 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 1240 0 0 {name=Msel6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1210 0 1 {name=l127 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 1240 0 0 {name=l128 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} -760 1270 0 1 {name=l129 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} -760 1240 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 1240 0 0 {name=Mgnd6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 1210 0 1 {name=l131 sig_type=std_logic lab=u6}
C {devices/lab_pin.sym} -380 1240 0 0 {name=l132 sig_type=std_logic lab=fb6}
C {devices/lab_pin.sym} -340 1270 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 1240 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1240 0 0 {name=Minv6p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1270 0 1 {name=l135 sig_type=std_logic lab=fb6}
C {devices/lab_pin.sym} 40 1240 0 0 {name=l136 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 80 1210 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1240 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1240 0 0 {name=Minv6n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1210 0 1 {name=l139 sig_type=std_logic lab=fb6}
C {devices/lab_pin.sym} 460 1240 0 0 {name=l140 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1240 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 1265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 1480 0 0 {name=C_f7 model=cap_mim_m3_1 W=3.01 L=3.01 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} -1200 1450 0 1 {name=l143 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} -1200 1510 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {128 x 20 fF unit} -1140 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 1480 0 0 {name=Msel7 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1450 0 1 {name=l145 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} -800 1480 0 0 {name=l146 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} -760 1510 0 1 {name=l147 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} -760 1480 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {static select, Ron x C under 2 ns} -720 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 1480 0 0 {name=Mgnd7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 1450 0 1 {name=l149 sig_type=std_logic lab=u7}
C {devices/lab_pin.sym} -380 1480 0 0 {name=l150 sig_type=std_logic lab=fb7}
C {devices/lab_pin.sym} -340 1510 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 1480 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {holds an unselected unit empty} -300 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1480 0 0 {name=Minv7p L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1510 0 1 {name=l153 sig_type=std_logic lab=fb7}
C {devices/lab_pin.sym} 40 1480 0 0 {name=l154 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 80 1450 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 1480 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 1505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1480 0 0 {name=Minv7n L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1450 0 1 {name=l157 sig_type=std_logic lab=fb7}
C {devices/lab_pin.sym} 460 1480 0 0 {name=l158 sig_type=std_logic lab=f7}
C {devices/lab_pin.sym} 500 1510 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 1480 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 540 1505 0 0 0.2 0.2 {}
