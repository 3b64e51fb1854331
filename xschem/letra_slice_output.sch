v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clocked PMOS-input sense stage that sets a 1.2 V latch} -760 -780 0 0 0.35 0.35 {}
T {sense tail, on while
CLKSB is low} 100 -545 0 0 0.2 0.2 {}
T {PMOS inputs keep 2.3 V of
gate drive at the 0.8 V common
level of the summing nodes} -220 -385 0 1 0.2 0.2 {}
T {matched to XPA} 220 -385 0 0 0.2 0.2 {}
T {cross-coupled PMOS, no
static current once decided} -270 -235 0 1 0.2 0.2 {}
T {matched to XPC} 270 -235 0 0 0.2 0.2 {}
T {cross-coupled
NMOS} -100 -80 0 0 0.2 0.2 {}
T {matched
to XNA} 100 -80 0 1 0.2 0.2 {}
T {reset during track, so no
decision is carried over} -500 -235 0 1 0.2 0.2 {}
T {reset during track} 500 -235 0 0 0.2 0.2 {}
T {reset during
track} -360 -80 0 1 0.2 0.2 {}
T {reset during
track} 360 -80 0 0 0.2 0.2 {}
T {VDDA gate drive overpowers
the 1.2 V latch in one step} 1290 -130 0 0 0.2 0.2 {}
T {matched to XDS} 710 -130 0 1 0.2 0.2 {}
T {1.2 V latch holds Q
through track} 800 -520 0 1 0.2 0.2 {}
T {matched to XLP1} 1200 -520 0 0 0.2 0.2 {}
T {weak, so that XDS
and XDR win} 890 -270 0 1 0.2 0.2 {}
T {matched to XLN1} 1110 -270 0 0 0.2 0.2 {}
T {output driver, a flip-flop
D input and the route} 1580 -540 0 0 0.2 0.2 {}
T {output driver} 1500 -280 0 0 0.2 0.2 {}
T {sense stage} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {1.2 V latch} 1000 -580 0 0 0.25 0.25 {hcenter=true}
T {RST buffer} 600 60 0 0 0.25 0.25 {}
T {SET buffer} 1160 60 0 0 0.25 0.25 {}
T {one small input, the same
whatever Q holds, so the last
decision does not load SET or
RST unequally} 540 340 0 0 0.2 0.2 {}
T {sized to drive the 4u gate
of XDR} 780 340 0 0 0.2 0.2 {}
T {as the RST buffer} 1100 340 0 0 0.2 0.2 {}
T {drives XDS} 1340 340 0 0 0.2 0.2 {}
N -760 -640 820 -640 {}
N 820 -640 900 -640 {}
N 900 -640 1100 -640 {}
N 1100 -640 1180 -640 {}
N 1180 -640 1480 -640 {}
N 1480 -640 1560 -640 {}
N -760 -600 0 -600 {}
N 0 -600 40 -600 {}
N 0 -600 0 -550 {}
N 0 -520 40 -520 {}
N 40 -520 40 -600 {}
N -760 -520 -40 -520 {}
N 0 -490 0 -460 {}
N -160 -460 0 -460 {}
N 0 -460 160 -460 {}
N -160 -460 -160 -430 {}
N 160 -460 160 -430 {}
N -760 -400 -200 -400 {}
N -160 -400 -80 -400 {}
N 160 -400 80 -400 {}
N 200 -400 260 -400 {}
N -160 -370 -160 -320 {}
N -160 -320 -160 -290 {}
N 160 -370 160 -320 {}
N 160 -320 160 -290 {}
N -440 -320 -160 -320 {}
N 160 -320 440 -320 {}
N -480 -290 -520 -290 {}
N 480 -290 520 -290 {}
N -440 -290 -400 -290 {}
N -400 -290 -400 -240 {}
N -400 -240 -440 -240 {}
N -440 -260 -440 -240 {}
N -440 -240 -440 40 {}
N 440 -290 400 -290 {}
N 400 -290 400 -240 {}
N 400 -240 440 -240 {}
N 440 -260 440 -240 {}
N 440 -240 440 40 {}
N -160 -260 -240 -260 {}
N 160 -260 240 -260 {}
N -160 -230 -160 -190 {}
N -160 -190 -160 -150 {}
N -160 -150 -160 -130 {}
N 160 -230 160 -170 {}
N 160 -170 160 -150 {}
N 160 -150 160 -130 {}
N -120 -260 -120 -170 {}
N -120 -170 -120 -100 {}
N 120 -260 120 -190 {}
N 120 -190 120 -100 {}
N -120 -170 160 -170 {}
N 120 -190 -160 -190 {}
N -300 -150 -160 -150 {}
N 160 -150 300 -150 {}
N -340 -120 -380 -120 {}
N 340 -120 380 -120 {}
N -300 -120 -260 -120 {}
N -260 -120 -260 -70 {}
N -260 -70 -300 -70 {}
N -300 -90 -300 -70 {}
N -300 -70 -300 40 {}
N 300 -120 260 -120 {}
N 260 -120 260 -70 {}
N 260 -70 300 -70 {}
N 300 -90 300 -70 {}
N 300 -70 300 40 {}
N -160 -100 -200 -100 {}
N -200 -100 -200 -50 {}
N -200 -50 -160 -50 {}
N -160 -70 -160 -50 {}
N -160 -50 -160 40 {}
N 160 -100 200 -100 {}
N 200 -100 200 -50 {}
N 200 -50 160 -50 {}
N 160 -70 160 -50 {}
N 160 -50 160 40 {}
N 900 -640 900 -490 {}
N 900 -460 820 -460 {}
N 820 -460 820 -640 {}
N 1100 -640 1100 -490 {}
N 1100 -460 1180 -460 {}
N 1180 -460 1180 -640 {}
N 1480 -640 1480 -490 {}
N 1480 -460 1560 -460 {}
N 1560 -460 1560 -640 {}
N 900 -430 900 -410 {}
N 900 -410 900 -370 {}
N 1100 -430 1100 -390 {}
N 1100 -390 1100 -370 {}
N 940 -460 940 -390 {}
N 940 -390 940 -340 {}
N 1060 -460 1060 -410 {}
N 1060 -410 1060 -340 {}
N 940 -390 1100 -390 {}
N 1060 -410 900 -410 {}
N 720 -410 900 -410 {}
N 720 -410 720 -230 {}
N 1100 -390 1280 -390 {}
N 1280 -390 1400 -390 {}
N 1280 -390 1280 -230 {}
N 900 -340 820 -340 {}
N 820 -340 820 -290 {}
N 820 -290 900 -290 {}
N 900 -310 900 -290 {}
N 900 -290 900 40 {}
N 1100 -340 1180 -340 {}
N 1180 -340 1180 -290 {}
N 1180 -290 1100 -290 {}
N 1100 -310 1100 -290 {}
N 1100 -290 1100 40 {}
N 1440 -460 1400 -460 {}
N 1400 -460 1400 -390 {}
N 1400 -390 1400 -340 {}
N 1400 -340 1440 -340 {}
N 1480 -430 1480 -400 {}
N 1480 -400 1480 -370 {}
N 1480 -400 1640 -400 {}
N 1640 -400 1760 -400 {}
N 1480 -340 1560 -340 {}
N 1560 -340 1560 -290 {}
N 1560 -290 1480 -290 {}
N 1480 -310 1480 -290 {}
N 1480 -290 1480 40 {}
N 680 -200 640 -200 {}
N 720 -200 760 -200 {}
N 760 -200 760 -150 {}
N 760 -150 720 -150 {}
N 720 -170 720 -150 {}
N 720 -150 720 40 {}
N 1320 -200 1360 -200 {}
N 1280 -200 1240 -200 {}
N 1240 -200 1240 -150 {}
N 1240 -150 1280 -150 {}
N 1280 -170 1280 -150 {}
N 1280 -150 1280 40 {}
N -760 40 -440 40 {}
N -440 40 -300 40 {}
N -300 40 -160 40 {}
N -160 40 160 40 {}
N 160 40 300 40 {}
N 300 40 440 40 {}
N 440 40 720 40 {}
N 720 40 900 40 {}
N 900 40 1100 40 {}
N 1100 40 1280 40 {}
N 1280 40 1480 40 {}
N 600 210 640 210 {}
N 640 160 640 210 {}
N 640 210 640 260 {}
N 680 190 680 210 {}
N 680 210 680 230 {}
N 680 130 680 100 {}
N 680 160 710 160 {}
N 710 160 710 100 {}
N 680 290 680 320 {}
N 680 260 710 260 {}
N 710 260 710 320 {}
N 780 160 780 210 {}
N 780 210 780 260 {}
N 820 190 820 210 {}
N 820 210 820 230 {}
N 820 130 820 100 {}
N 820 160 850 160 {}
N 850 160 850 100 {}
N 820 290 820 320 {}
N 820 260 850 260 {}
N 850 260 850 320 {}
N 680 210 780 210 {}
N 820 210 880 210 {}
N 600 100 680 100 {}
N 680 100 710 100 {}
N 710 100 820 100 {}
N 820 100 850 100 {}
N 600 320 680 320 {}
N 680 320 710 320 {}
N 710 320 820 320 {}
N 820 320 850 320 {}
N 1160 210 1200 210 {}
N 1200 160 1200 210 {}
N 1200 210 1200 260 {}
N 1240 190 1240 210 {}
N 1240 210 1240 230 {}
N 1240 130 1240 100 {}
N 1240 160 1270 160 {}
N 1270 160 1270 100 {}
N 1240 290 1240 320 {}
N 1240 260 1270 260 {}
N 1270 260 1270 320 {}
N 1340 160 1340 210 {}
N 1340 210 1340 260 {}
N 1380 190 1380 210 {}
N 1380 210 1380 230 {}
N 1380 130 1380 100 {}
N 1380 160 1410 160 {}
N 1410 160 1410 100 {}
N 1380 290 1380 320 {}
N 1380 260 1410 260 {}
N 1410 260 1410 320 {}
N 1240 210 1340 210 {}
N 1380 210 1440 210 {}
N 1160 100 1240 100 {}
N 1240 100 1270 100 {}
N 1270 100 1380 100 {}
N 1380 100 1410 100 {}
N 1160 320 1240 320 {}
N 1240 320 1270 320 {}
N 1270 320 1380 320 {}
N 1380 320 1410 320 {}
C {ipin.sym} -760 -360 0 0 {name=p1 lab=SP}
C {ipin.sym} -760 -400 0 0 {name=p2 lab=SM}
C {ipin.sym} -760 -520 0 0 {name=p3 lab=CLKSB}
C {opin.sym} 1760 -400 0 0 {name=p4 lab=Q}
C {iopin.sym} -760 -600 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -760 -640 0 1 {name=p6 lab=VDDL}
C {iopin.sym} -760 40 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -520 0 0 {name=PT
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -400 0 0 {name=PA
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -400 0 1 {name=PB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -260 0 1 {name=PC
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -260 0 0 {name=PD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -100 0 1 {name=NA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -100 0 0 {name=NB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -120 0 0 {name=RA
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -120 0 1 {name=RB
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -290 0 0 {name=RX
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -290 0 1 {name=RY
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -200 0 1 {name=DS
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -200 0 0 {name=DR
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -460 0 1 {name=LP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -340 0 1 {name=LN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=LP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -340 0 0 {name=LN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -460 0 0 {name=OP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -340 0 0 {name=ON
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_wire.sym} -80 -460 0 0 {name=l1 sig_type=std_logic lab=T}
C {lab_wire.sym} -240 -320 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_wire.sym} 280 -320 0 0 {name=l3 sig_type=std_logic lab=Y}
C {lab_wire.sym} -230 -150 0 0 {name=l4 sig_type=std_logic lab=SET}
C {lab_wire.sym} 260 -150 0 0 {name=l5 sig_type=std_logic lab=RST}
C {lab_wire.sym} 820 -410 0 0 {name=l6 sig_type=std_logic lab=QL}
C {lab_wire.sym} 1200 -390 0 0 {name=l7 sig_type=std_logic lab=QB}
C {lab_pin.sym} -80 -400 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 -400 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -240 -260 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 240 -260 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 260 -400 0 1 {name=l12 sig_type=std_logic lab=SP}
C {lab_pin.sym} -520 -290 0 0 {name=l13 sig_type=std_logic lab=CLKSB}
C {lab_pin.sym} 520 -290 0 1 {name=l14 sig_type=std_logic lab=CLKSB}
C {lab_pin.sym} -380 -120 0 0 {name=l15 sig_type=std_logic lab=CLKSB}
C {lab_pin.sym} 380 -120 0 1 {name=l16 sig_type=std_logic lab=CLKSB}
C {lab_pin.sym} 640 -200 0 0 {name=l17 sig_type=std_logic lab=RD}
C {lab_pin.sym} 1360 -200 0 1 {name=l18 sig_type=std_logic lab=SD}
C {lab_pin.sym} 600 210 0 0 {name=l_rstb sig_type=std_logic lab=RST}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 160 0 0 {name=BR1P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 260 0 0 {name=BR1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=BR2P
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 260 0 0 {name=BR2N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 880 210 0 1 {name=l_rd sig_type=std_logic lab=RD}
C {lab_wire.sym} 720 210 0 0 {name=l_rstn sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 600 100 0 0 {name=l_vdda600100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 320 0 0 {name=l_vss600320 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 210 0 0 {name=l_setb sig_type=std_logic lab=SET}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 160 0 0 {name=BS1P
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 260 0 0 {name=BS1N
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 160 0 0 {name=BS2P
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 260 0 0 {name=BS2N
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1440 210 0 1 {name=l_sd sig_type=std_logic lab=SD}
C {lab_wire.sym} 1280 210 0 0 {name=l_setn sig_type=std_logic lab=SETN}
C {lab_pin.sym} 1160 100 0 0 {name=l_vdda1160100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1160 320 0 0 {name=l_vss1160320 sig_type=std_logic lab=VSS}
