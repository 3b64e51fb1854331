v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped-well PMOS pair, each device and each follower in an n-well of its own} -1120 -640 0 0 0.35 0.35 {}
T {tail 60 uA,
six 10 uA mirror units} 70 -410 0 0 0.2 0.2 {}
T {gm/Id near 8
at 30 uA} -400 -190 0 0 0.2 0.2 {}
T {matched to XM1} 400 -190 0 1 0.2 0.2 {}
T {five times the pair density
keeps the well 0.1 V above
the common source} -790 -310 0 0 0.2 0.2 {}
T {matched to XF1} 790 -310 0 1 0.2 0.2 {}
T {follower 20 uA, two units
for a low saturation voltage} -790 -450 0 0 0.2 0.2 {}
T {matched to XS1} 790 -450 0 1 0.2 0.2 {}
T {13.7k sets the
gain near 4.5} -285 170 0 0 0.2 0.2 {}
T {matched to XRM} 285 170 0 1 0.2 0.2 {}
T {pair well XM1 to substrate,
as drawn: 50.2 um2, 29.2 um} -185 -40 0 0 0.2 0.2 {}
T {follower well XF1 to substrate,
as drawn: 14.0 um2, 16.4 um} -505 -275 0 0 0.2 0.2 {}
T {pair well XM2 to substrate,
as drawn: 50.2 um2, 29.2 um} 185 -40 0 1 0.2 0.2 {}
T {follower well XF2 to substrate,
as drawn: 14.0 um2, 16.4 um} 505 -275 0 1 0.2 0.2 {}
N -1120 -520 -860 -520 {}
N -860 -520 -820 -520 {}
N -820 -520 0 -520 {}
N 0 -520 40 -520 {}
N 40 -520 820 -520 {}
N 820 -520 860 -520 {}
N -1120 360 -1040 360 {}
N -1040 360 -500 360 {}
N -500 360 -300 360 {}
N -300 360 -200 360 {}
N -200 360 200 360 {}
N 200 360 300 360 {}
N 300 360 500 360 {}
N -1120 -420 -960 -420 {}
N -960 -420 -900 -420 {}
N -960 -420 -960 -380 {}
N -960 -380 -40 -380 {}
N 0 -520 0 -410 {}
N 0 -380 40 -380 {}
N 40 -380 40 -520 {}
N 0 -350 0 -260 {}
N -300 -260 0 -260 {}
N 0 -260 300 -260 {}
N -300 -260 -300 -170 {}
N 300 -260 300 -170 {}
N -860 -520 -860 -450 {}
N -860 -420 -820 -420 {}
N -820 -420 -820 -520 {}
N -860 -390 -860 -350 {}
N -860 -350 -860 -310 {}
N -860 -280 -820 -280 {}
N -820 -280 -820 -350 {}
N -860 -350 -820 -350 {}
N -820 -350 -520 -350 {}
N -520 -350 -520 -330 {}
N -860 -250 -860 -220 {}
N -520 -270 -520 -220 {}
N -860 -220 -520 -220 {}
N -520 -220 -480 -220 {}
N 860 -520 860 -450 {}
N 860 -420 820 -420 {}
N 820 -420 820 -520 {}
N 900 -420 960 -420 {}
N 860 -390 860 -350 {}
N 860 -350 860 -310 {}
N 860 -280 820 -280 {}
N 820 -280 820 -350 {}
N 860 -350 820 -350 {}
N 820 -350 520 -350 {}
N 520 -350 520 -330 {}
N 860 -250 860 -220 {}
N 520 -270 520 -220 {}
N 860 -220 520 -220 {}
N 520 -220 480 -220 {}
N -1120 -140 -1040 -140 {}
N -1040 -140 -940 -140 {}
N -940 -140 -340 -140 {}
N -940 -140 -940 -280 {}
N -940 -280 -900 -280 {}
N 1120 -140 940 -140 {}
N 940 -140 340 -140 {}
N 940 -140 940 -280 {}
N 940 -280 900 -280 {}
N -300 -140 -200 -140 {}
N -200 -140 -200 -110 {}
N -200 -50 -200 360 {}
N 300 -140 200 -140 {}
N 200 -140 200 -110 {}
N 200 -50 200 360 {}
N -300 -110 -300 40 {}
N -300 40 -300 90 {}
N -300 150 -300 360 {}
N -1120 40 -500 40 {}
N -500 40 -300 40 {}
N 300 -110 300 40 {}
N 300 40 300 90 {}
N 300 150 300 360 {}
N 300 40 500 40 {}
N 500 40 1120 40 {}
C {ipin.sym} -1120 -140 0 0 {name=p1 lab=IN}
C {ipin.sym} 1120 -140 0 1 {name=p2 lab=TAP}
C {opin.sym} 1120 40 0 0 {name=p3 lab=OUTP}
C {opin.sym} -1120 40 0 1 {name=p4 lab=OUTM}
C {ipin.sym} -1120 -420 0 0 {name=p5 lab=VBP}
C {iopin.sym} -1120 -520 0 1 {name=p6 lab=VDDA}
C {iopin.sym} -1120 360 0 1 {name=p7 lab=VSS}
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
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -280 0 0 {name=F1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -280 0 1 {name=F2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -880 -420 0 0 {name=S1
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -420 0 1 {name=S2
l=1u
w=10u
ng=2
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
C {ddnwpsub.sym} -200 -80 0 0 {name=DW1 w=5.55u l=9.05u spiceprefix=X}
C {ddnwpsub.sym} -520 -300 0 0 {name=DF1 w=2.44u l=5.74u spiceprefix=X}
C {ddnwpsub.sym} 200 -80 0 1 {name=DW2 w=5.55u l=9.05u spiceprefix=X}
C {ddnwpsub.sym} 520 -300 0 1 {name=DF2 w=2.44u l=5.74u spiceprefix=X}
C {lab_pin.sym} 0 -260 0 1 {name=l1 sig_type=std_logic lab=CS}
C {lab_pin.sym} -520 -350 0 1 {name=l2 sig_type=std_logic lab=W1}
C {lab_pin.sym} 520 -350 0 0 {name=l3 sig_type=std_logic lab=W2}
C {lab_pin.sym} -200 -140 0 1 {name=l4 sig_type=std_logic lab=W1}
C {lab_pin.sym} 200 -140 0 0 {name=l5 sig_type=std_logic lab=W2}
C {lab_pin.sym} -480 -220 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -220 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -420 0 1 {name=l8 sig_type=std_logic lab=VBP}
