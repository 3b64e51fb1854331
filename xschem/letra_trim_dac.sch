v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {binary current sinks on the summing nodes, magnitude switched at VSS, sign steered at VDDA levels} -1400 -680 0 0 0.35 0.35 {}
T {sign 1 sinks from SP
and raises the threshold} -400 -470 0 1 0.2 0.2 {}
T {sign 0 sinks from SM
and lowers the threshold} -40 -470 0 0 0.2 0.2 {}
T {dummy sign switch, so both
summing nodes carry one sink node} 280 -400 0 1 0.2 0.2 {}
T {dummy sign switch} 640 -470 0 0 0.2 0.2 {}
T {opens just after the latch clock, so the sink drains
never follow a decided node and carry no memory
into the next track} -280 -330 0 1 0.2 0.2 {}
T {matching switch
on the dummy side} 560 -290 0 0 0.2 0.2 {}
T {off copy of the sink drains, balances
the summing node capacitance} 520 -130 0 0 0.2 0.2 {}
T {one unit, long
for matching and
low saturation
voltage} -1090 -125 0 0 0.2 0.2 {}
T {two units} -770 -125 0 0 0.2 0.2 {}
T {four units} -450 -125 0 0 0.2 0.2 {}
T {eight units} -130 -125 0 0 0.2 0.2 {}
T {sixteen units} 190 -125 0 0 0.2 0.2 {}
T {switch scaled with
its sink, matches
the reference
branch} -1090 35 0 0 0.2 0.2 {}
T {two units} -770 35 0 0 0.2 0.2 {}
T {four units} -450 35 0 0 0.2 0.2 {}
T {eight units} -130 35 0 0 0.2 0.2 {}
T {sixteen units} 190 35 0 0 0.2 0.2 {}
N -1400 -560 -340 -560 {}
N -340 -560 340 -560 {}
N -340 -560 -340 -450 {}
N 340 -560 340 -450 {}
N -100 -520 580 -520 {}
N 580 -520 800 -520 {}
N -100 -520 -100 -450 {}
N 580 -520 580 -450 {}
N -1400 -420 -380 -420 {}
N -60 -420 120 -420 {}
N 120 -420 300 -420 {}
N 620 -420 660 -420 {}
N -340 -420 -220 -420 {}
N -220 -420 -100 -420 {}
N 340 -420 460 -420 {}
N 460 -420 580 -420 {}
N -340 -390 -340 -340 {}
N -100 -390 -100 -340 {}
N -340 -340 -220 -340 {}
N -220 -340 -100 -340 {}
N -220 -340 -220 -290 {}
N 340 -390 340 -340 {}
N 580 -390 580 -340 {}
N 340 -340 460 -340 {}
N 460 -340 580 -340 {}
N 460 -340 460 -290 {}
N -1400 -260 -260 -260 {}
N -220 -260 -180 -260 {}
N 420 -260 380 -260 {}
N 460 -260 500 -260 {}
N -220 -230 -220 -180 {}
N 460 -230 460 -170 {}
N 460 -170 460 -110 {}
N 460 -50 460 -20 {}
N 460 -20 460 320 {}
N 420 -80 420 -20 {}
N 420 -20 460 -20 {}
N 460 -80 500 -80 {}
N 500 -80 500 -20 {}
N 500 -20 460 -20 {}
N -1180 -180 -860 -180 {}
N -860 -180 -540 -180 {}
N -540 -180 -220 -180 {}
N -220 -180 100 -180 {}
N -1400 -80 -1220 -80 {}
N -1400 80 -1220 80 {}
N -1180 -180 -1180 -110 {}
N -1180 -50 -1180 0 {}
N -1180 0 -1180 50 {}
N -1180 110 -1180 320 {}
N -1180 -80 -1140 -80 {}
N -1140 -80 -1140 80 {}
N -1180 80 -1140 80 {}
N -1140 80 -1140 320 {}
N -860 -180 -860 -110 {}
N -860 -50 -860 0 {}
N -860 0 -860 50 {}
N -860 110 -860 320 {}
N -860 -80 -820 -80 {}
N -820 -80 -820 80 {}
N -860 80 -820 80 {}
N -820 80 -820 320 {}
N -900 -80 -940 -80 {}
N -900 80 -940 80 {}
N -540 -180 -540 -110 {}
N -540 -50 -540 0 {}
N -540 0 -540 50 {}
N -540 110 -540 320 {}
N -540 -80 -500 -80 {}
N -500 -80 -500 80 {}
N -540 80 -500 80 {}
N -500 80 -500 320 {}
N -580 -80 -620 -80 {}
N -580 80 -620 80 {}
N -220 -180 -220 -110 {}
N -220 -50 -220 0 {}
N -220 0 -220 50 {}
N -220 110 -220 320 {}
N -220 -80 -180 -80 {}
N -180 -80 -180 80 {}
N -220 80 -180 80 {}
N -180 80 -180 320 {}
N -260 -80 -300 -80 {}
N -260 80 -300 80 {}
N 100 -180 100 -110 {}
N 100 -50 100 0 {}
N 100 0 100 50 {}
N 100 110 100 320 {}
N 100 -80 140 -80 {}
N 140 -80 140 80 {}
N 100 80 140 80 {}
N 140 80 140 320 {}
N 60 -80 20 -80 {}
N 60 80 20 80 {}
N -1400 320 -1180 320 {}
N -1180 320 -1140 320 {}
N -1140 320 -860 320 {}
N -860 320 -820 320 {}
N -820 320 -540 320 {}
N -540 320 -500 320 {}
N -500 320 -220 320 {}
N -220 320 -180 320 {}
N -180 320 100 320 {}
N 100 320 140 320 {}
N 140 320 460 320 {}
C {iopin.sym} -1400 -560 0 1 {name=p1 lab=SP}
C {iopin.sym} 800 -520 0 0 {name=p2 lab=SM}
C {ipin.sym} -1400 -420 0 0 {name=p3 lab=SIGN}
C {ipin.sym} -1400 -380 0 0 {name=p4 lab=SIGNB}
C {ipin.sym} -1400 80 0 0 {name=p5 lab=MAG0}
C {ipin.sym} -1400 140 0 0 {name=p6 lab=MAG1}
C {ipin.sym} -1400 180 0 0 {name=p7 lab=MAG2}
C {ipin.sym} -1400 220 0 0 {name=p8 lab=MAG3}
C {ipin.sym} -1400 260 0 0 {name=p9 lab=MAG4}
C {ipin.sym} -1400 -80 0 0 {name=p10 lab=VBN}
C {ipin.sym} -1400 -260 0 0 {name=p11 lab=TRK}
C {iopin.sym} -1400 320 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -420 0 0 {name=SP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -420 0 1 {name=SM
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -420 0 0 {name=DP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -420 0 1 {name=DM
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -260 0 0 {name=CT
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -260 0 0 {name=CD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -80 0 0 {name=KD
l=2u
w=31u
ng=31
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -80 0 0 {name=K0
l=2u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -880 -80 0 0 {name=K1
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -80 0 0 {name=K2
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -80 0 0 {name=K3
l=2u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -80 0 0 {name=K4
l=2u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 80 0 0 {name=B0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -880 80 0 0 {name=B1
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 80 0 0 {name=B2
l=0.45u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 80 0 0 {name=B3
l=0.45u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 80 0 0 {name=B4
l=0.45u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 -340 0 1 {name=l1 sig_type=std_logic lab=TT}
C {lab_pin.sym} 460 -340 0 1 {name=l2 sig_type=std_logic lab=DT}
C {lab_pin.sym} -220 -180 0 1 {name=l3 sig_type=std_logic lab=TS}
C {lab_pin.sym} 460 -170 0 1 {name=l4 sig_type=std_logic lab=TD}
C {lab_pin.sym} 120 -420 0 1 {name=l5 sig_type=std_logic lab=SIGNB}
C {lab_pin.sym} 660 -420 0 1 {name=l6 sig_type=std_logic lab=SIGN}
C {lab_pin.sym} 380 -260 0 0 {name=l7 sig_type=std_logic lab=TRK}
C {lab_pin.sym} -220 -420 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -420 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -260 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -260 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 0 0 1 {name=l14 sig_type=std_logic lab=S0}
C {lab_pin.sym} -860 0 0 1 {name=l15 sig_type=std_logic lab=S1}
C {lab_pin.sym} -540 0 0 1 {name=l16 sig_type=std_logic lab=S2}
C {lab_pin.sym} -220 0 0 1 {name=l17 sig_type=std_logic lab=S3}
C {lab_pin.sym} 100 0 0 1 {name=l18 sig_type=std_logic lab=S4}
C {lab_pin.sym} -940 -80 0 0 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -620 -80 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -300 -80 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -80 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -940 80 0 0 {name=l23 sig_type=std_logic lab=MAG1}
C {lab_pin.sym} -620 80 0 0 {name=l24 sig_type=std_logic lab=MAG2}
C {lab_pin.sym} -300 80 0 0 {name=l25 sig_type=std_logic lab=MAG3}
C {lab_pin.sym} 20 80 0 0 {name=l26 sig_type=std_logic lab=MAG4}
