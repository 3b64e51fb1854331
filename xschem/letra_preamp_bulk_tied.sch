v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparison copy of preamp with both pair wells tied to VDDA and no followers} -800 -640 0 0 0.35 0.35 {}
T {tail as in letra_preamp} 70 -400 0 0 0.2 0.2 {}
T {pair as in preamp,
well at VDDA} -520 -190 0 0 0.2 0.2 {}
T {matched to XM1} 520 -190 0 1 0.2 0.2 {}
T {load as in
letra_preamp} -285 170 0 0 0.2 0.2 {}
T {matched to XRM} 285 170 0 1 0.2 0.2 {}
N -800 -520 0 -520 {}
N 0 -520 40 -520 {}
N -800 360 -720 360 {}
N -720 360 -500 360 {}
N -500 360 -300 360 {}
N -300 360 300 360 {}
N 300 360 500 360 {}
N -800 -380 -40 -380 {}
N 0 -520 0 -410 {}
N 0 -380 40 -380 {}
N 40 -380 40 -520 {}
N 0 -350 0 -260 {}
N -300 -260 0 -260 {}
N 0 -260 300 -260 {}
N -300 -260 -300 -170 {}
N 300 -260 300 -170 {}
N -800 -140 -720 -140 {}
N -720 -140 -340 -140 {}
N 800 -140 340 -140 {}
N -300 -140 -240 -140 {}
N 300 -140 240 -140 {}
N -300 -110 -300 40 {}
N -300 40 -300 90 {}
N -300 150 -300 360 {}
N -800 40 -500 40 {}
N -500 40 -300 40 {}
N 300 -110 300 40 {}
N 300 40 300 90 {}
N 300 150 300 360 {}
N 300 40 500 40 {}
N 500 40 800 40 {}
C {ipin.sym} -800 -140 0 0 {name=p1 lab=IN}
C {ipin.sym} 800 -140 0 1 {name=p2 lab=TAP}
C {opin.sym} 800 40 0 0 {name=p3 lab=OUTP}
C {opin.sym} -800 40 0 1 {name=p4 lab=OUTM}
C {ipin.sym} -800 -380 0 0 {name=p5 lab=VBP}
C {iopin.sym} -800 -520 0 1 {name=p6 lab=VDDA}
C {iopin.sym} -800 360 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -380 0 0 {name=MT
l=1u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -140 0 0 {name=M1
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -140 0 1 {name=M2
l=0.5u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -300 120 0 0 {name=RM
w=0.5u
l=26u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 120 0 1 {name=RP
w=0.5u
l=26u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -260 0 1 {name=l1 sig_type=std_logic lab=CS}
C {lab_pin.sym} -240 -140 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 240 -140 0 0 {name=l3 sig_type=std_logic lab=VDDA}
