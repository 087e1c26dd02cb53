v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------------------
* qc_integ.sch   charge integrator with sampler and precharge
* ------------------------------------------------------------------------------} -1700 -1500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -1700 -1300 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -1700 -1260 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -1700 -1220 0 0 {name=p3 lab=vn}
C {devices/iopin.sym} -1700 -1180 0 0 {name=p4 lab=vc}
C {devices/opin.sym} -1700 -1140 0 0 {name=p5 lab=vcs}
C {devices/ipin.sym} -1700 -1100 0 0 {name=p6 lab=vpre}
C {devices/ipin.sym} -1700 -1060 0 0 {name=p7 lab=phi_s}
C {devices/ipin.sym} -1700 -1020 0 0 {name=p8 lab=rst}
C {devices/ipin.sym} -1700 -1000 0 0 {name=p12 lab=run}
C {devices/ipin.sym} -1500 -1000 0 0 {name=p13 lab=acq_en}
C {devices/opin.sym} -1500 -960 0 0 {name=p14 lab=slow}
C {devices/opin.sym} -1500 -920 0 0 {name=p15 lab=pre_ok}
C {devices/iopin.sym} -1700 -980 0 0 {name=p9 lab=ib}
C {devices/iopin.sym} -1700 -940 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -1700 -900 0 0 {name=p11 lab=VSS}
T {Bias mirror} -1200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -900 0 0 {name=Mp_in L=10 W=0.5 nf=1 mult=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -870 0 1 {name=l1 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} -1220 -900 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1180 -930 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 -900 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input diode, 0.05 nA a unit; L=10 as in every copy, so
that I_b keeps its ratio to the OTA bias over temperature} -1140 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 -900 0 0 {name=Mpc_in L=0.5 W=2 nf=1 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 -870 0 1 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -800 -900 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -760 -930 0 1 {name=l7 sig_type=std_logic lab=pin}
C {devices/lab_pin.sym} -760 -900 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {wide cascode keeps the short top device saturated (self-cascode)} -720 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -900 0 0 {name=Mp_ref L=10 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -870 0 1 {name=l9 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} -380 -900 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -340 -930 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -900 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {I_b = 0.15 nA into the sink reference, sets the b-loop crossover} -300 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -900 0 0 {name=Mpc_ref L=0.5 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -870 0 1 {name=l13 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 40 -900 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 80 -930 0 1 {name=l15 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 80 -900 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {wide cascode keeps the short top device saturated (self-cascode)} 120 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -900 0 0 {name=Mp_src L=10 W=0.5 nf=1 mult=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -870 0 1 {name=l17 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} 460 -900 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 500 -930 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -900 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {I_b = 0.15 nA into vc, matched to Mp_ref} 540 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -660 0 0 {name=Mpc_src L=0.5 W=2 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -630 0 1 {name=l21 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -1220 -660 0 0 {name=l22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1180 -690 0 1 {name=l23 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} -1180 -660 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {wide cascode keeps the short top device saturated (self-cascode)} -1140 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 -660 0 0 {name=Mp_det L=10 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 -630 0 1 {name=l25 sig_type=std_logic lab=pdet}
C {devices/lab_pin.sym} -800 -660 0 0 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -760 -690 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -760 -660 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {0.05 nA detector load, I_b/3} -720 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -660 0 0 {name=Mpc_det L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -630 0 1 {name=l29 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} -380 -660 0 0 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -340 -690 0 1 {name=l31 sig_type=std_logic lab=pdet}
C {devices/lab_pin.sym} -340 -660 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {wide cascode keeps the short top device saturated (self-cascode)} -300 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -660 0 0 {name=Mp_acq L=10 W=0.5 nf=1 mult=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -630 0 1 {name=l33 sig_type=std_logic lab=acq}
C {devices/lab_pin.sym} 40 -660 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 80 -690 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -660 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {0.3 nA acquisition, 2 x I_b, so that a far start
overshoots by a few percent at most} 120 -635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -660 0 0 {name=Mp_pre L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -630 0 1 {name=l37 sig_type=std_logic lab=pre_s}
C {devices/lab_pin.sym} 460 -660 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 500 -690 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 -660 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {about 30 nA, limits the slew of b during rst} 540 -635 0 0 0.2 0.2 {}
T {Follower and replica-biased sink} -1200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -400 0 0 {name=M2 L=3.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -430 0 1 {name=l41 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} -1220 -400 0 0 {name=l42 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -1180 -370 0 1 {name=l43 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -1180 -400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {weak inversion at I_b, L=3.8 puts gate at the OTA mirror
diode level, as M1 does; least area for that W/L} -1140 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 -400 0 0 {name=M_cas L=3.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 -430 0 1 {name=l45 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -800 -400 0 0 {name=l46 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -760 -370 0 1 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -760 -400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {replica of M2, holds x at b so the V_DS factor cancels} -720 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -400 0 0 {name=M_cas_weak L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -430 0 1 {name=l49 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -380 -400 0 0 {name=l50 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -340 -370 0 1 {name=l51 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -340 -400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {weak diode, keeps ng bounded when gate falls and M_cas is off} -300 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -400 0 0 {name=M_ref L=8 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -430 0 1 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l54 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 80 -370 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {sink reference, three units at I_b} 120 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=M_sink L=8 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l57 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l58 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {four units: I_b for M2 and I_b/3 that M_det
feeds into b whenever M2 conducts} 540 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 -160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} -1200 -190 0 1 {name=l61 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -1200 -130 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {16 x 1.82 pF = 29.1 pF integrator, loop gain
near 0.37 a period at tt and under 0.6 at every corner} -1140 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -780 -160 0 0 {name=C_hold model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} -780 -190 0 1 {name=l63 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -780 -130 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {2 pF hold, 25x below C1} -720 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 -160 0 0 {name=Msw_s L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -190 0 1 {name=l65 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -380 -160 0 0 {name=l66 sig_type=std_logic lab=phi_s}
C {devices/lab_pin.sym} -340 -130 0 1 {name=l67 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -340 -160 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {sampler, its charge nets to zero each period} -300 -135 0 0 0.2 0.2 {}
C {devices/capa.sym} 60 -160 0 0 {name=C_wire_vc value=30f m=1}
C {devices/lab_pin.sym} 60 -190 0 1 {name=l69 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 60 -130 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {estimated wire load} 120 -135 0 0 0.2 0.2 {}
C {devices/capa.sym} 480 -160 0 0 {name=C_wire_vcs value=30f m=1}
C {devices/lab_pin.sym} 480 -190 0 1 {name=l71 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {estimated wire load} 540 -135 0 0 0.2 0.2 {}
C {devices/capa.sym} -1200 80 0 0 {name=C_wire_gate value=20f m=1}
C {devices/lab_pin.sym} -1200 50 0 1 {name=l73 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -1200 110 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {estimated wire load} -1140 105 0 0 0.2 0.2 {}
T {Precharge during the synchronised reset} -1200 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 100 0 0 {name=Mb_tail L=0.25 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 130 0 1 {name=l75 sig_type=std_logic lab=btail0}
C {devices/lab_pin.sym} -1220 100 0 0 {name=l76 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1180 70 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 100 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {short L from the L=10 diode, tens of nA at every corner,
and all of it reaches vc while vc is far below vpre} -1140 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 100 0 0 {name=Mb_en L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 130 0 1 {name=l79 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} -800 100 0 0 {name=l80 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -760 70 0 1 {name=l81 sig_type=std_logic lab=btail0}
C {devices/lab_pin.sym} -760 100 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {tail on only in the reset with run high, when vpre is live} -720 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 100 0 0 {name=Mb_inp L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 130 0 1 {name=l83 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} -380 100 0 0 {name=l84 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -340 70 0 1 {name=l85 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} -340 100 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {vpre sees only a gate} -300 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=Mb_inn L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 130 0 1 {name=l87 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 40 100 0 0 {name=l88 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 80 70 0 1 {name=l89 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 80 100 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {feedback from vc} 120 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=Mb_md L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l91 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 460 100 0 0 {name=l92 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 500 130 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 100 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {pair mirror} 540 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 340 0 0 {name=Mb_mo L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 310 0 1 {name=l95 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -1220 340 0 0 {name=l96 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} -1180 370 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 340 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {pair mirror} -1140 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 340 0 0 {name=M_exc L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 310 0 1 {name=l400 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -800 340 0 0 {name=l401 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -760 370 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 340 0 1 {name=l403 sig_type=std_logic lab=VSS}
T {takes only the pair's excess while vc is below vpre;
above vpre bout falls and nothing reaches vc, so the
precharge pulls up one way and never drags a typed vc down} -720 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 340 0 0 {name=M_exm L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 310 0 1 {name=l404 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -380 340 0 0 {name=l405 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -340 370 0 1 {name=l406 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 340 0 1 {name=l407 sig_type=std_logic lab=VSS}
T {excess copy to the output mirror} -300 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 340 0 0 {name=M_exd L=1 W=1 nf=1 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 310 0 1 {name=l408 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 40 340 0 0 {name=l409 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 80 370 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 340 0 1 {name=l411 sig_type=std_logic lab=VSS}
T {4 x the excess against a third of a tail: done rises
once the excess is under 1/12 of the tail, vc a few mV
below vpre, and the buffer closes the rest before release} 120 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 340 0 0 {name=Mb_off L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 310 0 1 {name=l412 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 460 340 0 0 {name=l413 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} 500 370 0 1 {name=l414 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 340 0 1 {name=l415 sig_type=std_logic lab=VSS}
T {holds the excess mirrors off outside the precharge} 540 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 580 0 0 {name=Mp_pd L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 610 0 1 {name=l416 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -1220 580 0 0 {name=l417 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -1180 550 0 1 {name=l418 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 580 0 1 {name=l419 sig_type=std_logic lab=VDD}
T {output mirror} -1140 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 580 0 0 {name=Mp_po L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 610 0 1 {name=l420 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} -800 580 0 0 {name=l421 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -760 550 0 1 {name=l422 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -760 580 0 1 {name=l423 sig_type=std_logic lab=VDD}
T {output mirror} -720 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 580 0 0 {name=Msw_vc L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 550 0 1 {name=l99 sig_type=std_logic lab=po}
C {devices/lab_pin.sym} -380 580 0 0 {name=l100 sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} -340 610 0 1 {name=l101 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -340 580 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {onto vc only, vcs follows through the sampler closed in
reset; L=2 and an off gate below vc for low leakage} -300 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 580 0 0 {name=Mp_thr L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 610 0 1 {name=l424 sig_type=std_logic lab=thr}
C {devices/lab_pin.sym} 40 580 0 0 {name=l425 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 80 550 0 1 {name=l426 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 580 0 1 {name=l427 sig_type=std_logic lab=VDD}
T {one tail unit, a third of the tail} 120 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 580 0 0 {name=Mp_thren L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 610 0 1 {name=l428 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 460 580 0 0 {name=l429 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} 500 550 0 1 {name=l430 sig_type=std_logic lab=thr}
C {devices/lab_pin.sym} 500 580 0 1 {name=l431 sig_type=std_logic lab=VDD}
T {threshold enable} 540 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1200 1300 0 0 {name=C_done model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -1200 1270 0 1 {name=l476 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} -1200 1330 0 1 {name=l477 sig_type=std_logic lab=VSS}
T {0.2 pF: done rises over a few us, so pre_ok cannot
flash while vpre and the excess are still starting} -1140 1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 820 0 0 {name=M_done_off L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 790 0 1 {name=l432 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} -1220 820 0 0 {name=l433 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -1180 850 0 1 {name=l434 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 820 0 1 {name=l435 sig_type=std_logic lab=VSS}
T {pre_ok low outside the precharge} -1140 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 820 0 0 {name=Minv_donep L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 850 0 1 {name=l436 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} -800 820 0 0 {name=l437 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} -760 790 0 1 {name=l438 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -760 820 0 1 {name=l439 sig_type=std_logic lab=VDD}
T {static gate} -720 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 820 0 0 {name=Minv_donen L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 790 0 1 {name=l440 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} -380 820 0 0 {name=l441 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} -340 850 0 1 {name=l442 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 820 0 1 {name=l443 sig_type=std_logic lab=VSS}
T {static gate} -300 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 820 0 0 {name=Minv_okp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 850 0 1 {name=l444 sig_type=std_logic lab=pre_ok}
C {devices/lab_pin.sym} 40 820 0 0 {name=l445 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 80 790 0 1 {name=l446 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 820 0 1 {name=l447 sig_type=std_logic lab=VDD}
T {drives the logic's input pin} 120 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 820 0 0 {name=Minv_okn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 790 0 1 {name=l448 sig_type=std_logic lab=pre_ok}
C {devices/lab_pin.sym} 460 820 0 0 {name=l449 sig_type=std_logic lab=done_n}
C {devices/lab_pin.sym} 500 850 0 1 {name=l450 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 820 0 1 {name=l451 sig_type=std_logic lab=VSS}
T {drives the logic's input pin} 540 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1060 0 0 {name=Mnd_prepa L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1090 0 1 {name=l452 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -1220 1060 0 0 {name=l453 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1180 1030 0 1 {name=l454 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 1060 0 1 {name=l455 sig_type=std_logic lab=VDD}
T {rst AND run, static gate} -1140 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 1060 0 0 {name=Mnd_prepb L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1090 0 1 {name=l456 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -800 1060 0 0 {name=l457 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -760 1030 0 1 {name=l458 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -760 1060 0 1 {name=l459 sig_type=std_logic lab=VDD}
T {rst AND run, static gate} -720 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 1060 0 0 {name=Mnd_prena L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 1030 0 1 {name=l460 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -380 1060 0 0 {name=l461 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -340 1090 0 1 {name=l462 sig_type=std_logic lab=nd_pre_mid}
C {devices/lab_pin.sym} -340 1060 0 1 {name=l463 sig_type=std_logic lab=VSS}
T {rst AND run, static gate} -300 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1060 0 0 {name=Mnd_prenb L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1030 0 1 {name=l464 sig_type=std_logic lab=nd_pre_mid}
C {devices/lab_pin.sym} 40 1060 0 0 {name=l465 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 80 1090 0 1 {name=l466 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1060 0 1 {name=l467 sig_type=std_logic lab=VSS}
T {rst AND run, static gate} 120 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 1060 0 0 {name=Minv_prep L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1090 0 1 {name=l468 sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 460 1060 0 0 {name=l469 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} 500 1030 0 1 {name=l470 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 1060 0 1 {name=l471 sig_type=std_logic lab=VDD}
T {static gate} 540 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 1300 0 0 {name=Minv_pren L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1270 0 1 {name=l472 sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} -800 1300 0 0 {name=l473 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -760 1330 0 1 {name=l474 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 1300 0 1 {name=l475 sig_type=std_logic lab=VSS}
T {static gate} -720 1325 0 0 0.2 0.2 {}
T {Parking of gate while run is low} -1200 1450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 1540 0 0 {name=Minv_runp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1570 0 1 {name=l155 sig_type=std_logic lab=run_n}
C {devices/lab_pin.sym} -800 1540 0 0 {name=l156 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -760 1510 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -760 1540 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {static gate} -720 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 1540 0 0 {name=Minv_runn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 1510 0 1 {name=l159 sig_type=std_logic lab=run_n}
C {devices/lab_pin.sym} -380 1540 0 0 {name=l160 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -340 1570 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -340 1540 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {static gate} -300 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1540 0 0 {name=M_pre L=3.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1510 0 1 {name=l107 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 40 1540 0 0 {name=l108 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 80 1570 0 1 {name=l109 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 80 1540 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {an M2 unit: it carries the sink current while M2 is
cut from vc, so OTA2 parks gate at its lock level} 120 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 1540 0 0 {name=Msw_pre L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1510 0 1 {name=l111 sig_type=std_logic lab=pre_s}
C {devices/lab_pin.sym} 460 1540 0 0 {name=l112 sig_type=std_logic lab=run_n}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l113 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 500 1540 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {NMOS so pre_d floats up and the switch stays reverse biased} 540 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 1780 0 0 {name=Msw_m2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1750 0 1 {name=l115 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} -1220 1780 0 0 {name=l116 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -1180 1810 0 1 {name=l117 sig_type=std_logic lab=m2h}
C {devices/lab_pin.sym} -1180 1780 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {keeps C1 from dumping into b before the bias runs} -1140 1805 0 0 0.2 0.2 {}
T {Acquisition current and its detector} -1200 2000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 2100 0 0 {name=Msw_acq L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 2070 0 1 {name=l127 sig_type=std_logic lab=acq}
C {devices/lab_pin.sym} -1220 2100 0 0 {name=l128 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} -1180 2130 0 1 {name=l129 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -1180 2100 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {enabled by qc_logic for two output periods at most} -1140 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 2100 0 0 {name=M_det L=1 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 2070 0 1 {name=l131 sig_type=std_logic lab=det_s}
C {devices/lab_pin.sym} -800 2100 0 0 {name=l132 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -760 2130 0 1 {name=l133 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -760 2100 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {W/L 21 x M2 against the I_b/3 load: slow rises only while
M2 carries under about I_b/17 (I_b/8 with equal L, which the
halo implants weaken). Near lock M_det stays pinned at I_b/3,
so the sink at b is still 4/3 I_b. Wider would take the
b-loop margin at ff_hot under 45 degrees} -720 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 2100 0 0 {name=Msw_det L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 2070 0 1 {name=l135 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} -380 2100 0 0 {name=l136 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -340 2130 0 1 {name=l137 sig_type=std_logic lab=det_s}
C {devices/lab_pin.sym} -340 2100 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {detector on from run} -300 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 2100 0 0 {name=Minv_detp L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2130 0 1 {name=l139 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 40 2100 0 0 {name=l140 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} 80 2070 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 2100 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {L=2 limits crowbar current on a slow input} 120 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2100 0 0 {name=Minv_detn L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2070 0 1 {name=l143 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 460 2100 0 0 {name=l144 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} 500 2130 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2100 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {L=2 limits crowbar current on a slow input} 540 2125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 2340 0 0 {name=Minv_slowp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 2370 0 1 {name=l319 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} -1220 2340 0 0 {name=l320 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} -1180 2310 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 2340 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {drives the logic's input pin} -1140 2365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 2340 0 0 {name=Minv_slown L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 2310 0 1 {name=l327 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} -800 2340 0 0 {name=l328 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} -760 2370 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 2340 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {drives the logic's input pin} -720 2365 0 0 0.2 0.2 {}
T {Hold of vc through the reset} -1200 2500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 2600 0 0 {name=Msw_srca L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 2570 0 1 {name=l478 sig_type=std_logic lab=psrc}
C {devices/lab_pin.sym} -1220 2600 0 0 {name=l479 sig_type=std_logic lab=run_n}
C {devices/lab_pin.sym} -1180 2630 0 1 {name=l480 sig_type=std_logic lab=psa}
C {devices/lab_pin.sym} -1180 2600 0 1 {name=l481 sig_type=std_logic lab=VDD}
T {I_b reaches vc only with run high and the reset released.
Cut at the source end of its cascode, so that its drain stays
at vc and dumps nothing into vc at release} -1140 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 2600 0 0 {name=Msw_srcb L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 2570 0 1 {name=l482 sig_type=std_logic lab=psa}
C {devices/lab_pin.sym} -800 2600 0 0 {name=l483 sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} -760 2630 0 1 {name=l484 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} -760 2600 0 1 {name=l485 sig_type=std_logic lab=VDD}
T {off through the reset} -720 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 2600 0 0 {name=Msw_hold L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 2570 0 1 {name=l486 sig_type=std_logic lab=m2h}
C {devices/lab_pin.sym} -380 2600 0 0 {name=l487 sig_type=std_logic lab=pre_en_n}
C {devices/lab_pin.sym} -340 2630 0 1 {name=l488 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -340 2600 0 1 {name=l489 sig_type=std_logic lab=VSS}
T {M2 off vc in the reset, so a typed vc stays put while the
b loop settles; L=2 for low leakage} -300 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 2600 0 0 {name=Msw_pre2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 2570 0 1 {name=l490 sig_type=std_logic lab=pre_s}
C {devices/lab_pin.sym} 40 2600 0 0 {name=l491 sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 80 2630 0 1 {name=l492 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 80 2600 0 1 {name=l493 sig_type=std_logic lab=VSS}
T {M_pre carries the sink through the reset as well, so
gate stays parked at its lock level until M2 takes over} 120 2625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 2600 0 0 {name=Msw_srcg L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2570 0 1 {name=l494 sig_type=std_logic lab=psb}
C {devices/lab_pin.sym} 460 2600 0 0 {name=l495 sig_type=std_logic lab=pre_en}
C {devices/lab_pin.sym} 500 2630 0 1 {name=l496 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2600 0 1 {name=l497 sig_type=std_logic lab=VSS}
T {holds the cascode's source low in the reset, so that the
cut's leakage goes to VSS and the cascode stays off. L=4, as
at L=0.5 its own leakage took 1.3 pA from I_b at 70 C} 540 2625 0 0 0.2 0.2 {}
