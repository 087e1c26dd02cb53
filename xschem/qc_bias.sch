v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_bias.sch   beta-multiplier nanoamp bias with start-up
* ------------------------------------------------------------------------------} -200 -1400 0 0 0.4 0.4 {}
C {devices/opin.sym} -200 -1200 0 0 {name=p1 lab=ib_ota1}
C {devices/opin.sym} -200 -1160 0 0 {name=p2 lab=ib_ota2}
C {devices/opin.sym} -200 -1120 0 0 {name=p3 lab=ib_integ}
C {devices/opin.sym} -200 -1080 0 0 {name=p4 lab=ib_vco}
C {devices/opin.sym} -200 -1040 0 0 {name=p5 lab=bias_ok}
C {devices/ipin.sym} -200 -1000 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -200 -960 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 -920 0 0 {name=p8 lab=VSS}
T {beta multiplier, K = 4} 0 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=M_ref L=8 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l1 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit device, about 2 nA in weak inversion} 60 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -900 0 0 {name=M_deg L=8 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l5 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l7 sig_type=std_logic lab=deg0}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 times M_ref} 360 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -700 0 0 {name=M_mp1 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l9 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l10 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {L=8 for high output resistance,
holds the core current against VDD} 60 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -700 0 0 {name=M_mp2 L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 1 {name=l13 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l14 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 320 -730 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matched to M_mp1} 360 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -900 0 0 {name=R_B1 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -930 0 1 {name=l17 sig_type=std_logic lab=deg0}
C {devices/lab_pin.sym} 600 -870 0 1 {name=l18 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {R_B = 25 MOhm in eight segments
sets 2 nA per branch} 660 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -900 0 0 {name=R_B2 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l20 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l21 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 700 -900 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 840 -900 0 0 {name=R_B3 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -930 0 1 {name=l23 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 840 -870 0 1 {name=l24 sig_type=std_logic lab=deg3}
C {devices/lab_pin.sym} 820 -900 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 -900 0 0 {name=R_B4 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -930 0 1 {name=l26 sig_type=std_logic lab=deg3}
C {devices/lab_pin.sym} 960 -870 0 1 {name=l27 sig_type=std_logic lab=deg4}
C {devices/lab_pin.sym} 940 -900 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -900 0 0 {name=R_B5 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -930 0 1 {name=l29 sig_type=std_logic lab=deg4}
C {devices/lab_pin.sym} 1080 -870 0 1 {name=l30 sig_type=std_logic lab=deg5}
C {devices/lab_pin.sym} 1060 -900 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -900 0 0 {name=R_B6 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -930 0 1 {name=l32 sig_type=std_logic lab=deg5}
C {devices/lab_pin.sym} 1200 -870 0 1 {name=l33 sig_type=std_logic lab=deg6}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -900 0 0 {name=R_B7 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l35 sig_type=std_logic lab=deg6}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l36 sig_type=std_logic lab=deg7}
C {devices/lab_pin.sym} 1300 -900 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -900 0 0 {name=R_B8 W=0.35 L=3125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -930 0 1 {name=l38 sig_type=std_logic lab=deg7}
C {devices/lab_pin.sym} 1440 -870 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -900 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {enable} 0 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=M_enp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l41 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -460 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {minimum size} 60 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -460 0 0 {name=M_enn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l45 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum size} 360 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -460 0 0 {name=M_offn L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l49 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l50 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {clamps the core off; L=1 for low leakage} 660 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -460 0 0 {name=M_offp L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l53 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l54 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -490 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {clamps the mirror off; L=1 for low leakage} 960 -435 0 0 0.2 0.2 {}
T {start-up} 0 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=M_kick_en L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l57 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l58 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {opens the kick path while en is low} 60 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M_kick L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l61 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l62 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l63 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {L=2 limits the kick to about 0.2 uA} 360 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -240 0 0 {name=M_start_chg L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l65 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l66 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {copy of the core current
turns the kick off} 660 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=M_start_rst L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l69 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l70 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {re-arms the kick while en is low} 960 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -240 0 0 {name=C_start model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l73 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1200 -210 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {0.2 pF holds start low through
the VDD ramp; kick lasts tens of us} 1260 -215 0 0 0.2 0.2 {}
T {bias_ok timer} 0 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M_ok_chg L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l75 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} -20 0 0 0 {name=l76 sig_type=std_logic lab=core_p}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {copy of the core current} 60 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M_ok_rst L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l79 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 280 0 0 0 {name=l80 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {holds bias_ok low while en is low} 360 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M_ok_hold L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l83 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 280 150 0 0 {name=l84 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 320 180 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 150 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {holds the timer until the kick ends,
so the kick current cannot charge it} 360 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -240 0 0 {name=M_startb_p L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l87 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 1480 -240 0 0 {name=l88 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {L=4 limits the crossing current
of the slow start edge} 1560 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=M_startb_n L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l91 sig_type=std_logic lab=start_b}
C {devices/lab_pin.sym} 1780 -240 0 0 {name=l92 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1820 -210 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C_ok model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l95 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 600 30 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {0.4 pF: timer crosses mid-rail about
0.2 ms after the kick ends, long after
the current settles within 10%} 660 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M_okb_p L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l97 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l98 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {L=4 limits the crossing current
of the slow timer edge} 960 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M_okb_n L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l101 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l102 sig_type=std_logic lab=timer}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=M_ok_p L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 180 0 1 {name=l105 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 880 150 0 0 {name=l106 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 920 120 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 150 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {output driver} 960 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M_ok_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l109 sig_type=std_logic lab=bias_ok}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l110 sig_type=std_logic lab=ok_b}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {output driver} 1260 175 0 0 0.2 0.2 {}
T {current outputs} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=M_ota1 L=8 W=4.2 nf=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0.06905 nrs=0.06905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=l113 sig_type=std_logic lab=ib_ota1}
C {devices/lab_pin.sym} -20 380 0 0 {name=l114 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 20 410 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 380 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {5 nA; W trimmed for the higher
V_DS of the consumer diode} 60 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M_ota2 L=8 W=4.2 nf=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0.06905 nrs=0.06905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 1 {name=l117 sig_type=std_logic lab=ib_ota2}
C {devices/lab_pin.sym} 280 380 0 0 {name=l118 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 320 410 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 380 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {5 nA} 360 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=M_integ L=8 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 1 {name=l121 sig_type=std_logic lab=ib_integ}
C {devices/lab_pin.sym} 580 380 0 0 {name=l122 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 620 410 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 380 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {1 nA} 660 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=M_vco L=8 W=1.05 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l125 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 880 380 0 0 {name=l126 sig_type=std_logic lab=core_n}
C {devices/lab_pin.sym} 920 410 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 380 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {1 nA} 960 405 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 560 0 0 {name=C_wire_ib_ota1 value=50f m=1}
C {devices/lab_pin.sym} 0 530 0 1 {name=l129 sig_type=std_logic lab=ib_ota1}
C {devices/lab_pin.sym} 0 590 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {estimated wire load} 60 585 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 560 0 0 {name=C_wire_ib_ota2 value=50f m=1}
C {devices/lab_pin.sym} 300 530 0 1 {name=l131 sig_type=std_logic lab=ib_ota2}
C {devices/lab_pin.sym} 300 590 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {estimated wire load} 360 585 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 560 0 0 {name=C_wire_ib_integ value=50f m=1}
C {devices/lab_pin.sym} 600 530 0 1 {name=l133 sig_type=std_logic lab=ib_integ}
C {devices/lab_pin.sym} 600 590 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {estimated wire load} 660 585 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 560 0 0 {name=C_wire_ib_vco value=50f m=1}
C {devices/lab_pin.sym} 900 530 0 1 {name=l135 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 900 590 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {estimated wire load} 960 585 0 0 0.2 0.2 {}
