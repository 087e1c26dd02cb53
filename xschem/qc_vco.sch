v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_vco.sch   current-starved ring VCO with squarer
* ------------------------------------------------------------------------------} -1200 -1500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1200 -1300 0 0 {name=p1 lab=vcs}
C {devices/iopin.sym} -1200 -1260 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -1200 -1220 0 0 {name=p3 lab=en}
C {devices/opin.sym} -1200 -1180 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -1200 -1140 0 0 {name=p5 lab=vpre}
C {devices/iopin.sym} -1200 -1100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1200 -1060 0 0 {name=p7 lab=VSS}
T {bias and enable} -800 -1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -1300 0 0 {name=MPIB L=2 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -1270 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -820 -1300 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -780 -1330 0 1 {name=l3 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -780 -1300 0 1 {name=l4 sig_type=std_logic lab=vddf}
T {two units, receives the 1 nA from qc_bias} -740 -1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1300 0 0 {name=MPFL L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -1270 0 1 {name=l5 sig_type=std_logic lab=nfloor_on}
C {devices/lab_pin.sym} -420 -1300 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -380 -1330 0 1 {name=l7 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -380 -1300 0 1 {name=l8 sig_type=std_logic lab=vddf}
T {one unit, 0.5 nA floor} -340 -1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -1150 0 0 {name=MPFS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -1120 0 1 {name=l9 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -820 -1150 0 0 {name=l10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -1180 0 1 {name=l11 sig_type=std_logic lab=nfloor_on}
C {devices/lab_pin.sym} -780 -1150 0 1 {name=l12 sig_type=std_logic lab=vddf}
T {switch} -740 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -1150 0 0 {name=MNFD L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -1180 0 1 {name=l13 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -420 -1150 0 0 {name=l14 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -380 -1120 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -1150 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit of the stage floor devices} -340 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -1000 0 0 {name=MNFH L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -1030 0 1 {name=l17 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -820 -1000 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -970 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 -1000 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {floor off while disabled, long L for low leakage} -740 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MPPR L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -970 0 1 {name=l21 sig_type=std_logic lab=vpre_mid}
C {devices/lab_pin.sym} -420 -1000 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -380 -1030 0 1 {name=l23 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -380 -1000 0 1 {name=l24 sig_type=std_logic lab=vddf}
T {MPPR to MPPR4, four MPI-sized units in series, 1.6 nA at tt;
the short L lowers their threshold against the L = 2 diode MPIB
more at ff and hot, so the replica current grows 2.8 times from
ss_cold to ff_hot where qc_bias grows 1.6 times} -340 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -850 0 0 {name=MPPS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -820 0 1 {name=l25 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -820 -850 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -880 0 1 {name=l27 sig_type=std_logic lab=vpre_on}
C {devices/lab_pin.sym} -780 -850 0 1 {name=l28 sig_type=std_logic lab=vddf}
T {switch, long L: at L = 0.15 it leaked 1.2 nA
into MNPH at ff_hot while disabled} -740 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -850 0 0 {name=MNPR1 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -880 0 1 {name=l29 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -420 -850 0 0 {name=l30 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -380 -820 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -850 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one MNS unit, so that the ring's MNS pair at vcs = vpre runs near
0.9 of lock. The lock current outgrows qc_bias toward ff_hot (lock
follows 1 / R_SW C_SW, the ring's charge per period follows vddf and
the corner), and the short-L source above makes up most of that} -340 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -700 0 0 {name=MPPR3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -730 0 1 {name=l33 sig_type=std_logic lab=vpre_mid2}
C {devices/lab_pin.sym} -820 -700 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -780 -670 0 1 {name=l35 sig_type=std_logic lab=vpre_mid3}
C {devices/lab_pin.sym} -780 -700 0 1 {name=l36 sig_type=std_logic lab=vddf}
T {replica current unit} -740 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=MPPR4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l37 sig_type=std_logic lab=vpre_mid3}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l39 sig_type=std_logic lab=vpre_on}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l40 sig_type=std_logic lab=vddf}
T {replica current unit} -340 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -550 0 0 {name=MNPH L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -580 0 1 {name=l41 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -820 -550 0 0 {name=l42 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -520 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 -550 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {defined low while disabled, long L for low leakage} -740 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -550 0 0 {name=MPEI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l45 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -580 0 1 {name=l47 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l48 sig_type=std_logic lab=vddf}
T {static, minimum size} -340 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -400 0 0 {name=MNEI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -430 0 1 {name=l49 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 -370 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {static, minimum size} -740 -375 0 0 0.2 0.2 {}
T {reference branch} 100 -1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1300 0 0 {name=MPR L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1270 0 1 {name=l53 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -1300 0 0 {name=l54 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -1330 0 1 {name=l55 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 120 -1300 0 1 {name=l56 sig_type=std_logic lab=vddf}
T {one unit, the stages use two} 160 -1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1300 0 0 {name=MPRH L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1270 0 1 {name=l57 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 480 -1300 0 0 {name=l58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -1330 0 1 {name=l59 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 520 -1300 0 1 {name=l60 sig_type=std_logic lab=vddf}
T {starve devices off while disabled, long L for low leakage} 560 -1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1150 0 0 {name=MNRS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1180 0 1 {name=l61 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -1150 0 0 {name=l62 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -1120 0 1 {name=l63 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 120 -1150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {switch} 160 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1150 0 0 {name=MNR1 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1180 0 1 {name=l65 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 480 -1150 0 0 {name=l66 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 520 -1120 0 1 {name=l67 sig_type=std_logic lab=nref_vcs}
C {devices/lab_pin.sym} 520 -1150 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {two MNS units in series carry half a stage current} 560 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1000 0 0 {name=MNR2 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -1030 0 1 {name=l69 sig_type=std_logic lab=nref_vcs}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l70 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {MNS unit} 160 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=MNRF1 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -1030 0 1 {name=l73 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l74 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 520 -970 0 1 {name=l75 sig_type=std_logic lab=nref_floor}
C {devices/lab_pin.sym} 520 -1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {two MNF units in series} 560 -975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -850 0 0 {name=MNRF2 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -880 0 1 {name=l77 sig_type=std_logic lab=nref_floor}
C {devices/lab_pin.sym} 80 -850 0 0 {name=l78 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 120 -820 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -850 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MNF unit} 160 -825 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -1300 0 0 {name=C_wire_pbias value=5f m=1}
C {devices/lab_pin.sym} 900 -1330 0 1 {name=l81 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 900 -1270 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {estimated wire load} 960 -1275 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -1150 0 0 {name=C_wire_vcs value=5f m=1}
C {devices/lab_pin.sym} 900 -1180 0 1 {name=l83 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 900 -1120 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {estimated wire load} 960 -1125 0 0 0.2 0.2 {}
T {supply filter} 1300 -1400 0 0 0.4 0.4 {}
T {At fixed vcs the ring runs about 20% fast at 1.62 V against 1.8 V, so everything but
the last two squarer stages runs from vddf. R_F C_F = 100 us at tt (75 to 130 us over
the res and cap corners) leaves about 0.5 mV of a 20 mV, 100 kHz square ripple. The
ring, squarer and replica draw 4 to 37 nA through R_F, a drop of 16 to 111 mV.} 1300 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1200 0 0 {name=R_F1 W=0.35 L=880 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -1230 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -1170 0 1 {name=l278 sig_type=std_logic lab=vddf_1}
C {devices/lab_pin.sym} 1280 -1200 0 0 {name=l279 sig_type=std_logic lab=VSS}
T {R_F = 3.5 MOhm in four
segments of 0.88 MOhm} 1360 -1205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -1050 0 0 {name=R_F2 W=0.35 L=880 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -1080 0 1 {name=l280 sig_type=std_logic lab=vddf_1}
C {devices/lab_pin.sym} 1300 -1020 0 1 {name=l281 sig_type=std_logic lab=vddf_2}
C {devices/lab_pin.sym} 1280 -1050 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {segment} 1360 -1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -900 0 0 {name=R_F3 W=0.35 L=880 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -930 0 1 {name=l283 sig_type=std_logic lab=vddf_2}
C {devices/lab_pin.sym} 1300 -870 0 1 {name=l284 sig_type=std_logic lab=vddf_3}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l285 sig_type=std_logic lab=VSS}
T {segment} 1360 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -750 0 0 {name=R_F4 W=0.35 L=880 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -780 0 1 {name=l286 sig_type=std_logic lab=vddf_3}
C {devices/lab_pin.sym} 1300 -720 0 1 {name=l287 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1280 -750 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {segment} 1360 -755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C_F model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l289 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l290 sig_type=std_logic lab=VSS}
T {C_F = 29 pF, 14400 um2; also carries
the ring's edge current} 1360 -605 0 0 0.2 0.2 {}
T {replica extension} 1700 -1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1200 0 0 {name=MPPR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -1170 0 1 {name=l291 sig_type=std_logic lab=vpre_mid2}
C {devices/lab_pin.sym} 1680 -1200 0 0 {name=l292 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1720 -1230 0 1 {name=l293 sig_type=std_logic lab=vpre_mid}
C {devices/lab_pin.sym} 1720 -1200 0 1 {name=l294 sig_type=std_logic lab=vddf}
T {replica current unit} 1760 -1175 0 0 0.2 0.2 {}
T {ring} -800 -100 0 0 0.4 0.4 {}
T {Stage 1 is a NAND with en. While en is low every node is held at the
level its own stage would drive, so no stage fights a hold device.} -800 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 100 0 0 {name=MPS1 L=1 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 130 0 1 {name=l85 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -820 100 0 0 {name=l86 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -780 70 0 1 {name=l87 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -780 100 0 1 {name=l88 sig_type=std_logic lab=vddf}
T {two MPR units, twice the reference current} -740 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 250 0 0 {name=MPI1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 280 0 1 {name=l89 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -820 250 0 0 {name=l90 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 220 0 1 {name=l91 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -780 250 0 1 {name=l92 sig_type=std_logic lab=vddf}
T {L sets the node capacitance} -740 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 400 0 0 {name=MNI1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 370 0 1 {name=l93 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -820 400 0 0 {name=l94 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 430 0 1 {name=l95 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} -780 400 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} -740 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 550 0 0 {name=MNE1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 520 0 1 {name=l97 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} -820 550 0 0 {name=l98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 580 0 1 {name=l99 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -780 550 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {NAND input} -740 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 700 0 0 {name=MNS1 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 670 0 1 {name=l101 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -820 700 0 0 {name=l102 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -780 730 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 700 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} -740 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 850 0 0 {name=MNF1 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 820 0 1 {name=l105 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -820 850 0 0 {name=l106 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -780 880 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 850 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} -740 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1000 0 0 {name=MPH1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1030 0 1 {name=l109 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -820 1000 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 970 0 1 {name=l111 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -780 1000 0 1 {name=l112 sig_type=std_logic lab=vddf}
T {hold high while disabled, long L for low leakage} -740 1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 100 0 0 {name=MPS2 L=1 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 130 0 1 {name=l113 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -370 100 0 0 {name=l114 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -330 70 0 1 {name=l115 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -330 100 0 1 {name=l116 sig_type=std_logic lab=vddf}
T {two MPR units, twice the reference current} -290 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 250 0 0 {name=MPI2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 280 0 1 {name=l117 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -370 250 0 0 {name=l118 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -330 220 0 1 {name=l119 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -330 250 0 1 {name=l120 sig_type=std_logic lab=vddf}
T {L sets the node capacitance} -290 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 400 0 0 {name=MNI2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 370 0 1 {name=l121 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -370 400 0 0 {name=l122 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -330 430 0 1 {name=l123 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -330 400 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} -290 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 550 0 0 {name=MNS2 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 520 0 1 {name=l125 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -370 550 0 0 {name=l126 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -330 580 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -330 550 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} -290 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 700 0 0 {name=MNF2 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 670 0 1 {name=l129 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -370 700 0 0 {name=l130 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -330 730 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -330 700 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} -290 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 850 0 0 {name=MNH2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -330 820 0 1 {name=l133 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -370 850 0 0 {name=l134 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -330 880 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -330 850 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {hold low while disabled, long L for low leakage} -290 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPS3 L=1 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l137 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 80 100 0 0 {name=l138 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 70 0 1 {name=l139 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 120 100 0 1 {name=l140 sig_type=std_logic lab=vddf}
T {two MPR units, twice the reference current} 160 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MPI3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 280 0 1 {name=l141 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 80 250 0 0 {name=l142 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 120 220 0 1 {name=l143 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 120 250 0 1 {name=l144 sig_type=std_logic lab=vddf}
T {L sets the node capacitance} 160 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNI3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l145 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 80 400 0 0 {name=l146 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 120 430 0 1 {name=l147 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 120 400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} 160 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 550 0 0 {name=MNS3 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 520 0 1 {name=l149 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 80 550 0 0 {name=l150 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 120 580 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 550 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} 160 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MNF3 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 1 {name=l153 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 80 700 0 0 {name=l154 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 120 730 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 700 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} 160 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 850 0 0 {name=MPH3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 880 0 1 {name=l157 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 80 850 0 0 {name=l158 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 820 0 1 {name=l159 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 120 850 0 1 {name=l160 sig_type=std_logic lab=vddf}
T {hold high while disabled, long L for low leakage} 160 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 100 0 0 {name=MPS4 L=1 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 130 0 1 {name=l161 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 530 100 0 0 {name=l162 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 570 70 0 1 {name=l163 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 570 100 0 1 {name=l164 sig_type=std_logic lab=vddf}
T {two MPR units, twice the reference current} 610 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 250 0 0 {name=MPI4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 280 0 1 {name=l165 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 530 250 0 0 {name=l166 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 570 220 0 1 {name=l167 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 570 250 0 1 {name=l168 sig_type=std_logic lab=vddf}
T {L sets the node capacitance} 610 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 400 0 0 {name=MNI4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 370 0 1 {name=l169 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 530 400 0 0 {name=l170 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 570 430 0 1 {name=l171 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 570 400 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} 610 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 550 0 0 {name=MNS4 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 520 0 1 {name=l173 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 530 550 0 0 {name=l174 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 570 580 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 550 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} 610 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 700 0 0 {name=MNF4 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 670 0 1 {name=l177 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 530 700 0 0 {name=l178 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 570 730 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 700 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} 610 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 850 0 0 {name=MNH4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 820 0 1 {name=l181 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 530 850 0 0 {name=l182 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 570 880 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 850 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {hold low while disabled, long L for low leakage} 610 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPS5 L=1 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l185 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 980 100 0 0 {name=l186 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l187 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l188 sig_type=std_logic lab=vddf}
T {two MPR units, twice the reference current} 1060 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MPI5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l189 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 980 250 0 0 {name=l190 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l191 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l192 sig_type=std_logic lab=vddf}
T {L sets the node capacitance} 1060 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNI5 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l193 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 980 400 0 0 {name=l194 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l195 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} 1060 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MNS5 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l197 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 980 550 0 0 {name=l198 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} 1060 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNF5 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l201 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 980 700 0 0 {name=l202 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} 1060 725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=MPH5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 880 0 1 {name=l205 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 980 850 0 0 {name=l206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l207 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} 1020 850 0 1 {name=l208 sig_type=std_logic lab=vddf}
T {hold high while disabled, long L for low leakage} 1060 875 0 0 0.2 0.2 {}
T {squarer} -800 1300 0 0 0.4 0.4 {}
T {The first two stages are starved at 4 and 32 times the ring current to
limit crowbar current on the slow ring edges. High-Vt PMOS in the last two
stages narrows the input range in which both devices conduct.} -800 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1500 0 0 {name=MPQS1 L=1 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1530 0 1 {name=l209 sig_type=std_logic lab=qp1}
C {devices/lab_pin.sym} -820 1500 0 0 {name=l210 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -780 1470 0 1 {name=l211 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -780 1500 0 1 {name=l212 sig_type=std_logic lab=vddf}
T {8 MPR units, 4 stage currents} -740 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1650 0 0 {name=MPQ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1680 0 1 {name=l213 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -820 1650 0 0 {name=l214 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 1620 0 1 {name=l215 sig_type=std_logic lab=qp1}
C {devices/lab_pin.sym} -780 1650 0 1 {name=l216 sig_type=std_logic lab=vddf}
T {minimum gate load on o5} -740 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1800 0 0 {name=MNQ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1770 0 1 {name=l217 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -820 1800 0 0 {name=l218 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 1830 0 1 {name=l219 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} -780 1800 0 1 {name=l220 sig_type=std_logic lab=VSS}
T {minimum gate load on o5} -740 1825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1950 0 0 {name=MNQS1 L=2 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 1920 0 1 {name=l221 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} -820 1950 0 0 {name=l222 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -780 1980 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 1950 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {4 MNS units} -740 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 2100 0 0 {name=MNQF1 L=2 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 2070 0 1 {name=l225 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} -820 2100 0 0 {name=l226 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -780 2130 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 2100 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {4 MNF units} -740 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 2250 0 0 {name=MNQH1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 2220 0 1 {name=l229 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -820 2250 0 0 {name=l230 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 2280 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -780 2250 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {hold low while disabled, long L for low leakage} -740 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1500 0 0 {name=MPQS2 L=1 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1530 0 1 {name=l233 sig_type=std_logic lab=qp2}
C {devices/lab_pin.sym} -320 1500 0 0 {name=l234 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -280 1470 0 1 {name=l235 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -280 1500 0 1 {name=l236 sig_type=std_logic lab=vddf}
T {64 MPR units, 32 stage currents} -240 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1650 0 0 {name=MPQ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1680 0 1 {name=l237 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -320 1650 0 0 {name=l238 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -280 1620 0 1 {name=l239 sig_type=std_logic lab=qp2}
C {devices/lab_pin.sym} -280 1650 0 1 {name=l240 sig_type=std_logic lab=vddf}
T {minimum} -240 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1800 0 0 {name=MNQ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1770 0 1 {name=l241 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -320 1800 0 0 {name=l242 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -280 1830 0 1 {name=l243 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} -280 1800 0 1 {name=l244 sig_type=std_logic lab=VSS}
T {minimum} -240 1825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1950 0 0 {name=MNQS2 L=2 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 1920 0 1 {name=l245 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} -320 1950 0 0 {name=l246 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -280 1980 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 1950 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {32 MNS units} -240 1975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 2100 0 0 {name=MNQF2 L=2 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 2070 0 1 {name=l249 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} -320 2100 0 0 {name=l250 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -280 2130 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 2100 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {32 MNF units} -240 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 2250 0 0 {name=MPQH2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 2280 0 1 {name=l253 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -320 2250 0 0 {name=l254 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 2220 0 1 {name=l255 sig_type=std_logic lab=vddf}
C {devices/lab_pin.sym} -280 2250 0 1 {name=l256 sig_type=std_logic lab=vddf}
T {hold high while disabled, long L for low leakage} -240 2275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1500 0 0 {name=MPQ3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l257 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l258 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {on raw VDD with MPQ4 so that clk swings to the logic's rail;
hvt keeps it off with q2 high at the filter drop below VDD;
long L limits crowbar on the 100 ns edge} 260 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1650 0 0 {name=MNQ3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1620 0 1 {name=l261 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l262 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {long L limits crowbar} 260 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1500 0 0 {name=MPQ4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l265 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l266 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l268 sig_type=std_logic lab=VDD}
T {on raw VDD; drives three flip-flop clocks in about 2 ns} 760 1525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1650 0 0 {name=MNQ4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1620 0 1 {name=l269 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l270 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 720 1680 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1650 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {drives three flip-flop clocks} 760 1675 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1850 0 0 {name=C_wire_clk value=5f m=1}
C {devices/lab_pin.sym} 700 1820 0 1 {name=l273 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 700 1880 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {estimated wire load} 760 1875 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2000 0 0 {name=C_wire_nfloor value=3f m=1}
C {devices/lab_pin.sym} 700 1970 0 1 {name=l275 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 700 2030 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {estimated wire load} 760 2025 0 0 0.2 0.2 {}
