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
C {devices/lab_pin.sym} -1180 -690 0 1 {name=l23 sig_type=std_logic lab=psrc}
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
C {sky130_fd_pr/pfet_01v8.sym} 60 -660 0 0 {name=Mp_acq L=10 W=0.5 nf=1 mult=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -630 0 1 {name=l33 sig_type=std_logic lab=acq}
C {devices/lab_pin.sym} 40 -660 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 80 -690 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -660 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {1 nA acquisition, about 7 x I_b, input unit geometry} 120 -635 0 0 0.2 0.2 {}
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
T {Precharge during rst} -1200 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 100 0 0 {name=Mb_tail L=0.25 W=1 nf=1 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 130 0 1 {name=l75 sig_type=std_logic lab=btail0}
C {devices/lab_pin.sym} -1220 100 0 0 {name=l76 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -1180 70 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 100 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {about 90 nA, short L, slews C1 to vpre in 0.3 ms} -1140 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -780 100 0 0 {name=Mb_en L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 130 0 1 {name=l79 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} -800 100 0 0 {name=l80 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -760 70 0 1 {name=l81 sig_type=std_logic lab=btail0}
C {devices/lab_pin.sym} -760 100 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {buffer tail on only while the VCO is held off} -720 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 100 0 0 {name=Mb_inp L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 130 0 1 {name=l83 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} -380 100 0 0 {name=l84 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -340 70 0 1 {name=l85 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} -340 100 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {buffer input, vpre sees only a gate} -300 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=Mb_inn L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 130 0 1 {name=l87 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} 40 100 0 0 {name=l88 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 80 70 0 1 {name=l89 sig_type=std_logic lab=btail}
C {devices/lab_pin.sym} 80 100 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {unity feedback from vc} 120 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=Mb_md L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=l91 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 460 100 0 0 {name=l92 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} 500 130 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 100 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {buffer mirror} 540 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 340 0 0 {name=Mb_mo L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 310 0 1 {name=l95 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -1220 340 0 0 {name=l96 sig_type=std_logic lab=bm}
C {devices/lab_pin.sym} -1180 370 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 340 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {buffer mirror} -1140 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 340 0 0 {name=Msw_vc L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 310 0 1 {name=l99 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -800 340 0 0 {name=l100 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -760 370 0 1 {name=l101 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -760 340 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {buffer onto vc, L=2 for low leakage at vc} -720 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -360 340 0 0 {name=Msw_vcs L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 310 0 1 {name=l103 sig_type=std_logic lab=bout}
C {devices/lab_pin.sym} -380 340 0 0 {name=l104 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -340 370 0 1 {name=l105 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -340 340 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {buffer onto vcs, L=2 for low leakage} -300 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 340 0 0 {name=M_pre L=3.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 310 0 1 {name=l107 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 40 340 0 0 {name=l108 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 80 370 0 1 {name=l109 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 80 340 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {an M2 unit: it carries the sink current in precharge,
so OTA2 parks gate at its lock level} 120 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 340 0 0 {name=Msw_pre L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 310 0 1 {name=l111 sig_type=std_logic lab=pre_s}
C {devices/lab_pin.sym} 460 340 0 0 {name=l112 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 500 370 0 1 {name=l113 sig_type=std_logic lab=pre_d}
C {devices/lab_pin.sym} 500 340 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {NMOS so pre_d floats up and the switch stays reverse biased} 540 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 580 0 0 {name=Msw_m2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 550 0 1 {name=l115 sig_type=std_logic lab=m2d}
C {devices/lab_pin.sym} -1220 580 0 0 {name=l116 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -1180 610 0 1 {name=l117 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} -1180 580 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {keeps C1 from dumping into b while vc is precharged} -1140 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 580 0 0 {name=Msw_acq L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 550 0 1 {name=l127 sig_type=std_logic lab=acq}
C {devices/lab_pin.sym} 40 580 0 0 {name=l128 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 80 610 0 1 {name=l129 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 80 580 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {acquisition current whenever M2 carries under I_b/3} 120 605 0 0 0.2 0.2 {}
T {Acquisition detector} -1200 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 600 0 0 {name=M_det L=3.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 570 0 1 {name=l131 sig_type=std_logic lab=det_s}
C {devices/lab_pin.sym} -1220 600 0 0 {name=l132 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} -1180 630 0 1 {name=l133 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -1180 600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {replica of M2; Mp_det pins it at I_b/3 while M2
carries more, so det is high} -1140 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 600 0 0 {name=Msw_det L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 570 0 1 {name=l135 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} -800 600 0 0 {name=l136 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -760 630 0 1 {name=l137 sig_type=std_logic lab=det_s}
C {devices/lab_pin.sym} -760 600 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {M_det runs from the first phi_s after release} -720 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 600 0 0 {name=Minv_detp L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 630 0 1 {name=l139 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} -380 600 0 0 {name=l140 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} -340 570 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 600 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {L=2 limits crowbar current on a slow input} -300 625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 600 0 0 {name=Minv_detn L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 570 0 1 {name=l143 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 40 600 0 0 {name=l144 sig_type=std_logic lab=det_d}
C {devices/lab_pin.sym} 80 630 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 600 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {L=2 limits crowbar current on a slow input} 120 625 0 0 0.2 0.2 {}
T {Acquisition sequencer} -1200 1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 1100 0 0 {name=Minv_rstp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 1130 0 1 {name=l147 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -1220 1100 0 0 {name=l148 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -1180 1070 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1180 1100 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} -1140 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 1100 0 0 {name=Minv_rstn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 1070 0 1 {name=l151 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -800 1100 0 0 {name=l152 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} -760 1130 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 1100 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} -720 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 1100 0 0 {name=Minv_runp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 1130 0 1 {name=l155 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} -380 1100 0 0 {name=l156 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} -340 1070 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 1100 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} -300 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1100 0 0 {name=Minv_runn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 1070 0 1 {name=l159 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 40 1100 0 0 {name=l160 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 80 1130 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 120 1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 3020 0 0 {name=Minv_armp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 3050 0 1 {name=l319 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 40 3020 0 0 {name=l320 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 80 2990 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 3020 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 3045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 3260 0 0 {name=Minv_armn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 3230 0 1 {name=l327 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} -1220 3260 0 0 {name=l328 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} -1180 3290 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1180 3260 0 1 {name=l330 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} -1140 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 3260 0 0 {name=Mnd_acqpa L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 3290 0 1 {name=l339 sig_type=std_logic lab=acq_en_n}
C {devices/lab_pin.sym} 40 3260 0 0 {name=l340 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 80 3230 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 3260 0 1 {name=l342 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 120 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 3260 0 0 {name=Mnd_acqpb L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 3290 0 1 {name=l343 sig_type=std_logic lab=acq_en_n}
C {devices/lab_pin.sym} 460 3260 0 0 {name=l344 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} 500 3230 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 3260 0 1 {name=l346 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} 540 3285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1200 3500 0 0 {name=Mnd_acqna L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 3470 0 1 {name=l347 sig_type=std_logic lab=acq_en_n}
C {devices/lab_pin.sym} -1220 3500 0 0 {name=l348 sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} -1180 3530 0 1 {name=l349 sig_type=std_logic lab=nd_acq_mid}
C {devices/lab_pin.sym} -1180 3500 0 1 {name=l350 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} -1140 3525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 3500 0 0 {name=Mnd_acqnb L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -760 3470 0 1 {name=l351 sig_type=std_logic lab=nd_acq_mid}
C {devices/lab_pin.sym} -800 3500 0 0 {name=l352 sig_type=std_logic lab=rst_n}
C {devices/lab_pin.sym} -760 3530 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -760 3500 0 1 {name=l354 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} -720 3525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 3500 0 0 {name=Minv_acqp L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 3530 0 1 {name=l355 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} -380 3500 0 0 {name=l356 sig_type=std_logic lab=acq_en_n}
C {devices/lab_pin.sym} -340 3470 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 3500 0 1 {name=l358 sig_type=std_logic lab=VDD}
T {static gate, long L for low leakage} -300 3525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 3500 0 0 {name=Minv_acqn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 3470 0 1 {name=l359 sig_type=std_logic lab=acq_en}
C {devices/lab_pin.sym} 40 3500 0 0 {name=l360 sig_type=std_logic lab=acq_en_n}
C {devices/lab_pin.sym} 80 3530 0 1 {name=l361 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 3500 0 1 {name=l362 sig_type=std_logic lab=VSS}
T {static gate, long L for low leakage} 120 3525 0 0 0.2 0.2 {}
