v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascoded cross-coupled level shifter from VDDL to VDDA} -840 -580 0 0 0.35 0.35 {}
T {complement of the
1.2 V input} -500 -220 0 0 0.2 0.2 {}
T {cross-coupled load,
weak against the
cascoded pull-down} -300 -335 0 1 0.2 0.2 {}
T {matched to XP1} 300 -320 0 0 0.2 0.2 {}
T {cascode holds the lv drain
under VCAS minus a threshold} -260 -65 0 1 0.2 0.2 {}
T {matched to XC1} 260 -65 0 0 0.2 0.2 {}
T {lv input keeps full overdrive
at VDDL = 1.08 V} -260 100 0 1 0.2 0.2 {}
T {matched to XL1} 260 100 0 0 0.2 0.2 {}
T {1.2 V inverter} -680 -370 0 0 0.25 0.25 {}
N -840 -460 -280 -460 {}
N -280 -460 -200 -460 {}
N -200 -460 200 -460 {}
N 200 -460 280 -460 {}
N -840 -400 -560 -400 {}
N -560 -400 -480 -400 {}
N -560 -400 -560 -330 {}
N -560 -300 -480 -300 {}
N -480 -300 -480 -400 {}
N -560 -270 -560 -240 {}
N -560 -240 -560 -210 {}
N -560 -240 -440 -240 {}
N -560 -180 -480 -180 {}
N -480 -180 -480 -120 {}
N -480 -120 -560 -120 {}
N -560 -150 -560 -120 {}
N -560 -120 -560 240 {}
N -840 80 -640 80 {}
N -640 80 -240 80 {}
N -640 80 -640 -180 {}
N -640 -180 -600 -180 {}
N -640 -180 -640 -300 {}
N -640 -300 -600 -300 {}
N -200 -460 -200 -330 {}
N -200 -300 -280 -300 {}
N -280 -300 -280 -460 {}
N 200 -460 200 -330 {}
N 200 -300 280 -300 {}
N 280 -300 280 -460 {}
N -160 -300 -120 -300 {}
N -120 -300 -120 -200 {}
N -120 -200 200 -200 {}
N 160 -300 120 -300 {}
N 120 -300 120 -240 {}
N 120 -240 120 -180 {}
N 120 -180 -200 -180 {}
N 120 -240 840 -240 {}
N 200 -200 840 -200 {}
N -200 -270 -200 -180 {}
N -200 -180 -200 -130 {}
N 200 -270 200 -200 {}
N 200 -200 200 -130 {}
N -160 -100 0 -100 {}
N 0 -100 160 -100 {}
N 0 -100 0 -60 {}
N -200 -100 -280 -100 {}
N 200 -100 280 -100 {}
N -200 -70 -200 50 {}
N 200 -70 200 50 {}
N 240 80 300 80 {}
N -200 80 -120 80 {}
N 200 80 120 80 {}
N -200 110 -200 240 {}
N 200 110 200 240 {}
N -120 80 -120 240 {}
N 120 80 120 240 {}
N -840 240 -560 240 {}
N -560 240 -200 240 {}
N -200 240 -120 240 {}
N -120 240 120 240 {}
N 120 240 200 240 {}
C {ipin.sym} -840 80 0 0 {name=p1 lab=IN}
C {opin.sym} 840 -200 0 0 {name=p2 lab=OUT}
C {opin.sym} 840 -240 0 0 {name=p3 lab=OUTB}
C {ipin.sym} -840 0 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -840 -460 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -840 -400 0 1 {name=p6 lab=VDDL}
C {iopin.sym} -840 240 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -300 0 0 {name=IP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -180 0 0 {name=IN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -300 0 1 {name=P1
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -300 0 0 {name=P2
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -100 0 1 {name=C1
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=C2
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 80 0 0 {name=L1
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 80 0 1 {name=L2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -440 -240 0 1 {name=l1 sig_type=std_logic lab=INB}
C {lab_pin.sym} 300 80 0 1 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 0 -60 0 1 {name=l3 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} -280 -100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -100 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -200 -10 1 0 {name=l6 sig_type=std_logic lab=A1}
C {lab_wire.sym} 200 -10 1 0 {name=l7 sig_type=std_logic lab=A2}
