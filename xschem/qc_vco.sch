v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------
* qc_vco.sch   current-starved ring VCO with squarer
* ----------------------------------------------------------------------} -1200 -1500 0 0 0.35 0.35 {}
C {devices/ipin.sym} -1150 -1300 0 0 {name=p1 lab=vcs}
C {devices/iopin.sym} -1150 -1260 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -1150 -1220 0 0 {name=p3 lab=en}
C {devices/opin.sym} -1150 -1180 0 0 {name=p4 lab=clk}
C {devices/opin.sym} -1150 -1140 0 0 {name=p5 lab=vpre}
C {devices/iopin.sym} -1150 -1100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -1150 -1060 0 0 {name=p7 lab=VSS}
T {--------------------------------------------------------------
bias and enable
--------------------------------------------------------------} -900 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -1300 0 0 {name=MPIB
L=2
W=0.5
nf=1
mult=2
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -1270 2 0 {name=l_0 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -780 -1330 2 0 {name=l_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 -1300 0 0 {name=l_2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -780 -1300 2 0 {name=l_3 sig_type=std_logic lab=VDD}
T {two units, receives the 1 nA from qc_bias} -720 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1300 0 0 {name=MPFL
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -1270 2 0 {name=l_4 sig_type=std_logic lab=nfloor_on}
C {devices/lab_pin.sym} -380 -1330 2 0 {name=l_5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -1300 0 0 {name=l_6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -380 -1300 2 0 {name=l_7 sig_type=std_logic lab=VDD}
T {one unit, 0.5 nA floor} -320 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -1150 0 0 {name=MPFS
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -1120 2 0 {name=l_8 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -780 -1180 2 0 {name=l_9 sig_type=std_logic lab=nfloor_on}
C {devices/lab_pin.sym} -820 -1150 0 0 {name=l_10 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -1150 2 0 {name=l_11 sig_type=std_logic lab=VDD}
T {switch} -720 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -1150 0 0 {name=MNFD
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -1180 2 0 {name=l_12 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -380 -1120 2 0 {name=l_13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 -1150 0 0 {name=l_14 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -380 -1150 2 0 {name=l_15 sig_type=std_logic lab=VSS}
T {unit of the stage floor devices} -320 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -1000 0 0 {name=MNFH
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -1030 2 0 {name=l_16 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -780 -970 2 0 {name=l_17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 -1000 0 0 {name=l_18 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -1000 2 0 {name=l_19 sig_type=std_logic lab=VSS}
T {floor off while disabled, long L for low leakage} -720 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -1000 0 0 {name=MPPR
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -970 2 0 {name=l_20 sig_type=std_logic lab=vpre_on}
C {devices/lab_pin.sym} -380 -1030 2 0 {name=l_21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -1000 0 0 {name=l_22 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -380 -1000 2 0 {name=l_23 sig_type=std_logic lab=VDD}
T {one unit, 0.5 nA into the replica} -320 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -850 0 0 {name=MPPS
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -820 2 0 {name=l_24 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -780 -880 2 0 {name=l_25 sig_type=std_logic lab=vpre_on}
C {devices/lab_pin.sym} -820 -850 0 0 {name=l_26 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -850 2 0 {name=l_27 sig_type=std_logic lab=VDD}
T {switch} -720 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -850 0 0 {name=MNPR1
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -880 2 0 {name=l_28 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -380 -820 2 0 {name=l_29 sig_type=std_logic lab=vpre_1}
C {devices/lab_pin.sym} -420 -850 0 0 {name=l_30 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -380 -850 2 0 {name=l_31 sig_type=std_logic lab=VSS}
T {three MNS units in series, so one MNS passes 1.5 nA at vpre} -320 -875 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -700 0 0 {name=MNPR2
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -730 2 0 {name=l_32 sig_type=std_logic lab=vpre_1}
C {devices/lab_pin.sym} -780 -670 2 0 {name=l_33 sig_type=std_logic lab=vpre_2}
C {devices/lab_pin.sym} -820 -700 0 0 {name=l_34 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -780 -700 2 0 {name=l_35 sig_type=std_logic lab=VSS}
T {replica unit} -720 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -700 0 0 {name=MNPR3
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -730 2 0 {name=l_36 sig_type=std_logic lab=vpre_2}
C {devices/lab_pin.sym} -380 -670 2 0 {name=l_37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l_38 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -380 -700 2 0 {name=l_39 sig_type=std_logic lab=VSS}
T {replica unit} -320 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -550 0 0 {name=MNPH
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -580 2 0 {name=l_40 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} -780 -520 2 0 {name=l_41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 -550 0 0 {name=l_42 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -550 2 0 {name=l_43 sig_type=std_logic lab=VSS}
T {defined low while disabled, long L for low leakage} -720 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -550 0 0 {name=MPEI
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -520 2 0 {name=l_44 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -380 -580 2 0 {name=l_45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l_46 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -380 -550 2 0 {name=l_47 sig_type=std_logic lab=VDD}
T {static, minimum size} -320 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -400 0 0 {name=MNEI
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -430 2 0 {name=l_48 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 -370 2 0 {name=l_49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 -400 0 0 {name=l_50 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 -400 2 0 {name=l_51 sig_type=std_logic lab=VSS}
T {static, minimum size} -720 -425 0 0 0.2 0.2 {}
T {--------------------------------------------------------------
reference branch
--------------------------------------------------------------} 0 -1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1300 0 0 {name=MPR
L=1
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1270 2 0 {name=l_52 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -1330 2 0 {name=l_53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -1300 0 0 {name=l_54 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -1300 2 0 {name=l_55 sig_type=std_logic lab=VDD}
T {one unit, the stages use two} 180 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -1300 0 0 {name=MPRH
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1270 2 0 {name=l_56 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 -1330 2 0 {name=l_57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -1300 0 0 {name=l_58 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -1300 2 0 {name=l_59 sig_type=std_logic lab=VDD}
T {starve devices off while disabled, long L for low leakage} 580 -1325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1150 0 0 {name=MNRS
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1180 2 0 {name=l_60 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -1120 2 0 {name=l_61 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 80 -1150 0 0 {name=l_62 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -1150 2 0 {name=l_63 sig_type=std_logic lab=VSS}
T {switch} 180 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1150 0 0 {name=MNR1
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1180 2 0 {name=l_64 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 520 -1120 2 0 {name=l_65 sig_type=std_logic lab=nref_vcs}
C {devices/lab_pin.sym} 480 -1150 0 0 {name=l_66 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 520 -1150 2 0 {name=l_67 sig_type=std_logic lab=VSS}
T {two MNS units in series carry half a stage current} 580 -1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1000 0 0 {name=MNR2
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1030 2 0 {name=l_68 sig_type=std_logic lab=nref_vcs}
C {devices/lab_pin.sym} 120 -970 2 0 {name=l_69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -1000 0 0 {name=l_70 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 120 -1000 2 0 {name=l_71 sig_type=std_logic lab=VSS}
T {MNS unit} 180 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -1000 0 0 {name=MNRF1
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -1030 2 0 {name=l_72 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 520 -970 2 0 {name=l_73 sig_type=std_logic lab=nref_floor}
C {devices/lab_pin.sym} 480 -1000 0 0 {name=l_74 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 520 -1000 2 0 {name=l_75 sig_type=std_logic lab=VSS}
T {two MNF units in series} 580 -1025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -850 0 0 {name=MNRF2
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -880 2 0 {name=l_76 sig_type=std_logic lab=nref_floor}
C {devices/lab_pin.sym} 120 -820 2 0 {name=l_77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -850 0 0 {name=l_78 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 120 -850 2 0 {name=l_79 sig_type=std_logic lab=VSS}
T {MNF unit} 180 -875 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -1300 0 0 {name=C_wire_pbias
m=1
value=5f}
C {devices/lab_pin.sym} 900 -1330 2 0 {name=l_80 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 900 -1270 2 0 {name=l_81 sig_type=std_logic lab=VSS}
T {estimated wire load} 940 -1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -1150 0 0 {name=C_wire_vcs
m=1
value=5f}
C {devices/lab_pin.sym} 900 -1180 2 0 {name=l_82 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 900 -1120 2 0 {name=l_83 sig_type=std_logic lab=VSS}
T {estimated wire load} 940 -1160 0 0 0.2 0.2 {}
T {--------------------------------------------------------------
ring
--------------------------------------------------------------} -900 -120 0 0 0.3 0.3 {}
T {Stage 1 is a NAND with en. While en is low every node is held at the
level its own stage would drive, so no stage fights a hold device.} -900 -40 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 100 0 0 {name=MPS1
L=1
W=0.5
nf=1
mult=2
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 130 2 0 {name=l_84 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -780 70 2 0 {name=l_85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 100 0 0 {name=l_86 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -780 100 2 0 {name=l_87 sig_type=std_logic lab=VDD}
T {two MPR units, twice the reference current} -720 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 250 0 0 {name=MPI1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 280 2 0 {name=l_88 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -780 220 2 0 {name=l_89 sig_type=std_logic lab=ps1}
C {devices/lab_pin.sym} -820 250 0 0 {name=l_90 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 250 2 0 {name=l_91 sig_type=std_logic lab=VDD}
T {L sets the node capacitance} -720 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 400 0 0 {name=MNI1
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 370 2 0 {name=l_92 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -780 430 2 0 {name=l_93 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} -820 400 0 0 {name=l_94 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 400 2 0 {name=l_95 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} -720 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 550 0 0 {name=MNE1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 520 2 0 {name=l_96 sig_type=std_logic lab=ne1}
C {devices/lab_pin.sym} -780 580 2 0 {name=l_97 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -820 550 0 0 {name=l_98 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 550 2 0 {name=l_99 sig_type=std_logic lab=VSS}
T {NAND input} -720 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 700 0 0 {name=MNS1
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 670 2 0 {name=l_100 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -780 730 2 0 {name=l_101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 700 0 0 {name=l_102 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -780 700 2 0 {name=l_103 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} -720 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 850 0 0 {name=MNF1
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 820 2 0 {name=l_104 sig_type=std_logic lab=ns1}
C {devices/lab_pin.sym} -780 880 2 0 {name=l_105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 850 0 0 {name=l_106 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -780 850 2 0 {name=l_107 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} -720 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1000 0 0 {name=MPH1
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1030 2 0 {name=l_108 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -780 970 2 0 {name=l_109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 1000 0 0 {name=l_110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -780 1000 2 0 {name=l_111 sig_type=std_logic lab=VDD}
T {hold high while disabled, long L for low leakage} -720 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 100 0 0 {name=MPS2
L=1
W=0.5
nf=1
mult=2
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -330 130 2 0 {name=l_112 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -330 70 2 0 {name=l_113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -370 100 0 0 {name=l_114 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -330 100 2 0 {name=l_115 sig_type=std_logic lab=VDD}
T {two MPR units, twice the reference current} -270 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -350 250 0 0 {name=MPI2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -330 280 2 0 {name=l_116 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -330 220 2 0 {name=l_117 sig_type=std_logic lab=ps2}
C {devices/lab_pin.sym} -370 250 0 0 {name=l_118 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -330 250 2 0 {name=l_119 sig_type=std_logic lab=VDD}
T {L sets the node capacitance} -270 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 400 0 0 {name=MNI2
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -330 370 2 0 {name=l_120 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -330 430 2 0 {name=l_121 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -370 400 0 0 {name=l_122 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -330 400 2 0 {name=l_123 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} -270 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 550 0 0 {name=MNS2
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -330 520 2 0 {name=l_124 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -330 580 2 0 {name=l_125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -370 550 0 0 {name=l_126 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -330 550 2 0 {name=l_127 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} -270 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 700 0 0 {name=MNF2
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -330 670 2 0 {name=l_128 sig_type=std_logic lab=ns2}
C {devices/lab_pin.sym} -330 730 2 0 {name=l_129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -370 700 0 0 {name=l_130 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -330 700 2 0 {name=l_131 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} -270 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -350 850 0 0 {name=MNH2
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -330 820 2 0 {name=l_132 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -330 880 2 0 {name=l_133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -370 850 0 0 {name=l_134 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -330 850 2 0 {name=l_135 sig_type=std_logic lab=VSS}
T {hold low while disabled, long L for low leakage} -270 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPS3
L=1
W=0.5
nf=1
mult=2
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 130 2 0 {name=l_136 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 120 70 2 0 {name=l_137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 100 0 0 {name=l_138 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 100 2 0 {name=l_139 sig_type=std_logic lab=VDD}
T {two MPR units, twice the reference current} 180 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=MPI3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 280 2 0 {name=l_140 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 120 220 2 0 {name=l_141 sig_type=std_logic lab=ps3}
C {devices/lab_pin.sym} 80 250 0 0 {name=l_142 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 120 250 2 0 {name=l_143 sig_type=std_logic lab=VDD}
T {L sets the node capacitance} 180 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNI3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 370 2 0 {name=l_144 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 120 430 2 0 {name=l_145 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 80 400 0 0 {name=l_146 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 120 400 2 0 {name=l_147 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} 180 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 550 0 0 {name=MNS3
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 520 2 0 {name=l_148 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 120 580 2 0 {name=l_149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 550 0 0 {name=l_150 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 120 550 2 0 {name=l_151 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} 180 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=MNF3
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 670 2 0 {name=l_152 sig_type=std_logic lab=ns3}
C {devices/lab_pin.sym} 120 730 2 0 {name=l_153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 700 0 0 {name=l_154 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 120 700 2 0 {name=l_155 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} 180 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 850 0 0 {name=MPH3
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 880 2 0 {name=l_156 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 120 820 2 0 {name=l_157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 850 0 0 {name=l_158 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 850 2 0 {name=l_159 sig_type=std_logic lab=VDD}
T {hold high while disabled, long L for low leakage} 180 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 100 0 0 {name=MPS4
L=1
W=0.5
nf=1
mult=2
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 130 2 0 {name=l_160 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 570 70 2 0 {name=l_161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 530 100 0 0 {name=l_162 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 570 100 2 0 {name=l_163 sig_type=std_logic lab=VDD}
T {two MPR units, twice the reference current} 630 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 250 0 0 {name=MPI4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 280 2 0 {name=l_164 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 570 220 2 0 {name=l_165 sig_type=std_logic lab=ps4}
C {devices/lab_pin.sym} 530 250 0 0 {name=l_166 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 570 250 2 0 {name=l_167 sig_type=std_logic lab=VDD}
T {L sets the node capacitance} 630 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 400 0 0 {name=MNI4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 370 2 0 {name=l_168 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 570 430 2 0 {name=l_169 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 530 400 0 0 {name=l_170 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 570 400 2 0 {name=l_171 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} 630 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 550 0 0 {name=MNS4
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 520 2 0 {name=l_172 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 570 580 2 0 {name=l_173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 530 550 0 0 {name=l_174 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 570 550 2 0 {name=l_175 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} 630 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 700 0 0 {name=MNF4
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 670 2 0 {name=l_176 sig_type=std_logic lab=ns4}
C {devices/lab_pin.sym} 570 730 2 0 {name=l_177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 530 700 0 0 {name=l_178 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 570 700 2 0 {name=l_179 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} 630 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 850 0 0 {name=MNH4
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 820 2 0 {name=l_180 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 570 880 2 0 {name=l_181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 530 850 0 0 {name=l_182 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 570 850 2 0 {name=l_183 sig_type=std_logic lab=VSS}
T {hold low while disabled, long L for low leakage} 630 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MPS5
L=1
W=0.5
nf=1
mult=2
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 2 0 {name=l_184 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l_185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_186 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l_187 sig_type=std_logic lab=VDD}
T {two MPR units, twice the reference current} 1080 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MPI5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 280 2 0 {name=l_188 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1020 220 2 0 {name=l_189 sig_type=std_logic lab=ps5}
C {devices/lab_pin.sym} 980 250 0 0 {name=l_190 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 250 2 0 {name=l_191 sig_type=std_logic lab=VDD}
T {L sets the node capacitance} 1080 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNI5
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l_192 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l_193 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_194 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l_195 sig_type=std_logic lab=VSS}
T {L sets the node capacitance} 1080 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MNS5
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 520 2 0 {name=l_196 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 1020 580 2 0 {name=l_197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 550 0 0 {name=l_198 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1020 550 2 0 {name=l_199 sig_type=std_logic lab=VSS}
T {subthreshold, lock vcs near 0.42 V at tt} 1080 525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=MNF5
L=2
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 670 2 0 {name=l_200 sig_type=std_logic lab=ns5}
C {devices/lab_pin.sym} 1020 730 2 0 {name=l_201 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 700 0 0 {name=l_202 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 1020 700 2 0 {name=l_203 sig_type=std_logic lab=VSS}
T {floor, runs the ring at vcs = 0} 1080 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=MPH5
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 880 2 0 {name=l_204 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1020 820 2 0 {name=l_205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 850 0 0 {name=l_206 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 850 2 0 {name=l_207 sig_type=std_logic lab=VDD}
T {hold high while disabled, long L for low leakage} 1080 825 0 0 0.2 0.2 {}
T {--------------------------------------------------------------
squarer
--------------------------------------------------------------} -900 1280 0 0 0.3 0.3 {}
T {The first two stages are starved at 4 and 32 times the ring current to
limit crowbar current on the slow ring edges. High-Vt PMOS in the last two
stages narrows the input range in which both devices conduct.} -900 1360 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1500 0 0 {name=MPQS1
L=1
W=0.5
nf=1
mult=8
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1530 2 0 {name=l_208 sig_type=std_logic lab=qp1}
C {devices/lab_pin.sym} -780 1470 2 0 {name=l_209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -820 1500 0 0 {name=l_210 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -780 1500 2 0 {name=l_211 sig_type=std_logic lab=VDD}
T {8 MPR units, 4 stage currents} -720 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 1650 0 0 {name=MPQ1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1680 2 0 {name=l_212 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -780 1620 2 0 {name=l_213 sig_type=std_logic lab=qp1}
C {devices/lab_pin.sym} -820 1650 0 0 {name=l_214 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 1650 2 0 {name=l_215 sig_type=std_logic lab=VDD}
T {minimum gate load on o5} -720 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1800 0 0 {name=MNQ1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1770 2 0 {name=l_216 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -780 1830 2 0 {name=l_217 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} -820 1800 0 0 {name=l_218 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} -780 1800 2 0 {name=l_219 sig_type=std_logic lab=VSS}
T {minimum gate load on o5} -720 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 1950 0 0 {name=MNQS1
L=2
W=0.5
nf=1
mult=4
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 1920 2 0 {name=l_220 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} -780 1980 2 0 {name=l_221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 1950 0 0 {name=l_222 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -780 1950 2 0 {name=l_223 sig_type=std_logic lab=VSS}
T {4 MNS units} -720 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 2100 0 0 {name=MNQF1
L=2
W=0.5
nf=1
mult=4
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 2070 2 0 {name=l_224 sig_type=std_logic lab=qn1}
C {devices/lab_pin.sym} -780 2130 2 0 {name=l_225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 2100 0 0 {name=l_226 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -780 2100 2 0 {name=l_227 sig_type=std_logic lab=VSS}
T {4 MNF units} -720 2075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 2250 0 0 {name=MNQH1
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -780 2220 2 0 {name=l_228 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -780 2280 2 0 {name=l_229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 2250 0 0 {name=l_230 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} -780 2250 2 0 {name=l_231 sig_type=std_logic lab=VSS}
T {hold low while disabled, long L for low leakage} -720 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1500 0 0 {name=MPQS2
L=1
W=0.5
nf=1
mult=64
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1530 2 0 {name=l_232 sig_type=std_logic lab=qp2}
C {devices/lab_pin.sym} -280 1470 2 0 {name=l_233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 1500 0 0 {name=l_234 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -280 1500 2 0 {name=l_235 sig_type=std_logic lab=VDD}
T {64 MPR units, 32 stage currents} -220 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1650 0 0 {name=MPQ2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1680 2 0 {name=l_236 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -280 1620 2 0 {name=l_237 sig_type=std_logic lab=qp2}
C {devices/lab_pin.sym} -320 1650 0 0 {name=l_238 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -280 1650 2 0 {name=l_239 sig_type=std_logic lab=VDD}
T {minimum} -220 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1800 0 0 {name=MNQ2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1770 2 0 {name=l_240 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -280 1830 2 0 {name=l_241 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} -320 1800 0 0 {name=l_242 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} -280 1800 2 0 {name=l_243 sig_type=std_logic lab=VSS}
T {minimum} -220 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 1950 0 0 {name=MNQS2
L=2
W=0.5
nf=1
mult=32
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 1920 2 0 {name=l_244 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} -280 1980 2 0 {name=l_245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 1950 0 0 {name=l_246 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} -280 1950 2 0 {name=l_247 sig_type=std_logic lab=VSS}
T {32 MNS units} -220 1925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 2100 0 0 {name=MNQF2
L=2
W=0.5
nf=1
mult=32
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 2070 2 0 {name=l_248 sig_type=std_logic lab=qn2}
C {devices/lab_pin.sym} -280 2130 2 0 {name=l_249 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 2100 0 0 {name=l_250 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} -280 2100 2 0 {name=l_251 sig_type=std_logic lab=VSS}
T {32 MNF units} -220 2075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 2250 0 0 {name=MPQH2
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -280 2280 2 0 {name=l_252 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} -280 2220 2 0 {name=l_253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 2250 0 0 {name=l_254 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -280 2250 2 0 {name=l_255 sig_type=std_logic lab=VDD}
T {hold high while disabled, long L for low leakage} -220 2225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 1500 0 0 {name=MPQ3
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1530 2 0 {name=l_256 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 220 1470 2 0 {name=l_257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l_258 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 220 1500 2 0 {name=l_259 sig_type=std_logic lab=VDD}
T {long L limits crowbar on the 100 ns edge} 280 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1650 0 0 {name=MNQ3
L=1
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1620 2 0 {name=l_260 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 220 1680 2 0 {name=l_261 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l_262 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 220 1650 2 0 {name=l_263 sig_type=std_logic lab=VSS}
T {long L limits crowbar} 280 1625 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1500 0 0 {name=MPQ4
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1530 2 0 {name=l_264 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l_265 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l_266 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 720 1500 2 0 {name=l_267 sig_type=std_logic lab=VDD}
T {drives three flip-flop clocks in about 2 ns} 780 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1650 0 0 {name=MNQ4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 1620 2 0 {name=l_268 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 720 1680 2 0 {name=l_269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 1650 0 0 {name=l_270 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 720 1650 2 0 {name=l_271 sig_type=std_logic lab=VSS}
T {drives three flip-flop clocks} 780 1625 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1850 0 0 {name=C_wire_clk
m=1
value=5f}
C {devices/lab_pin.sym} 700 1820 2 0 {name=l_272 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 700 1880 2 0 {name=l_273 sig_type=std_logic lab=VSS}
T {estimated wire load} 740 1840 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 2000 0 0 {name=C_wire_nfloor
m=1
value=3f}
C {devices/lab_pin.sym} 700 1970 2 0 {name=l_274 sig_type=std_logic lab=nfloor}
C {devices/lab_pin.sym} 700 2030 2 0 {name=l_275 sig_type=std_logic lab=VSS}
T {estimated wire load} 740 1990 0 0 0.2 0.2 {}
