v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail and trim bias from the bench current} -640 -560 0 0 0.35 0.35 {}
T {input diode for the
20 uA bench current} -560 200 0 0 0.2 0.2 {}
T {20 uA into the
PMOS diode} -190 100 0 0 0.2 0.2 {}
T {two 10 uA units, the
master of every tail} -300 -300 0 1 0.2 0.2 {}
T {16 uA reference, which sets
the 1.5 mV step with the 0.7 mS
from input to summing nodes} 240 -300 0 0 0.2 0.2 {}
T {sixteen trim units
give 1.0 uA each} 240 -80 0 0 0.2 0.2 {}
T {matches the on magnitude
switches at VDDL} 240 60 0 0 0.2 0.2 {}
T {holds the tail
gate-source voltage
under supply ripple} -10 -265 0 0 0.2 0.2 {}
T {quiet trim reference} 515 -60 0 0 0.2 0.2 {}
T {tail bias along
the column} -85 -170 0 0 0.2 0.2 {}
T {trim bias along
the column} 715 -60 0 0 0.2 0.2 {}
N -640 -400 -280 -400 {}
N -280 -400 -240 -400 {}
N -240 -400 -40 -400 {}
N -40 -400 180 -400 {}
N 180 -400 220 -400 {}
N -640 320 -440 320 {}
N -440 320 -400 320 {}
N -400 320 -240 320 {}
N -240 320 -200 320 {}
N -200 320 -100 320 {}
N -100 320 180 320 {}
N 180 320 220 320 {}
N 220 320 500 320 {}
N 500 320 700 320 {}
N -640 60 -400 60 {}
N -400 60 -400 100 {}
N -400 100 -400 130 {}
N -400 100 -320 100 {}
N -320 100 -320 160 {}
N -360 160 -320 160 {}
N -320 160 -280 160 {}
N -400 160 -440 160 {}
N -440 160 -440 320 {}
N -400 190 -400 320 {}
N -240 160 -200 160 {}
N -200 160 -200 320 {}
N -240 190 -240 320 {}
N -240 -400 -240 -310 {}
N -240 -280 -280 -280 {}
N -280 -280 -280 -400 {}
N -240 -250 -240 -220 {}
N -240 -220 -240 130 {}
N -640 -220 -240 -220 {}
N -240 -220 -160 -220 {}
N -160 -220 -160 -280 {}
N -200 -280 -160 -280 {}
N -160 -280 -100 -280 {}
N -100 -280 -40 -280 {}
N -40 -280 140 -280 {}
N -40 -400 -40 -370 {}
N -40 -310 -40 -280 {}
N -100 -280 -100 -250 {}
N -100 -190 -100 320 {}
N 180 -400 180 -310 {}
N 180 -280 220 -280 {}
N 220 -280 220 -400 {}
N 180 -250 180 -180 {}
N 180 -180 180 -120 {}
N 180 -120 180 -90 {}
N 120 -120 180 -120 {}
N 120 -120 120 -60 {}
N 120 -60 140 -60 {}
N 180 -60 220 -60 {}
N 220 -60 220 80 {}
N 180 80 220 80 {}
N 220 80 220 320 {}
N 180 -30 180 20 {}
N 180 20 180 50 {}
N 180 110 180 320 {}
N 140 80 100 80 {}
N 180 -180 500 -180 {}
N 500 -180 700 -180 {}
N 700 -180 860 -180 {}
N 500 -180 500 -150 {}
N 500 -90 500 320 {}
N 700 -180 700 -150 {}
N 700 -90 700 320 {}
C {ipin.sym} -640 60 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -640 -220 0 1 {name=p2 lab=VBP}
C {opin.sym} 860 -180 0 0 {name=p3 lab=VBN}
C {iopin.sym} -640 -400 0 1 {name=p4 lab=VDDA}
C {iopin.sym} -640 -440 0 1 {name=p5 lab=VDDL}
C {iopin.sym} -640 320 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 160 0 1 {name=ND
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 160 0 0 {name=NM
l=2u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -280 0 1 {name=PD
l=1u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -280 0 0 {name=PR
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 -60 0 0 {name=NR
l=2u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 80 0 0 {name=NS
l=0.45u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -40 -340 2 0 {name=CP
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 500 -120 0 0 {name=CN
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -100 -220 0 0 {name=WP model=cparasitic C=100f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 700 -120 0 0 {name=WN model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 180 20 0 1 {name=l1 sig_type=std_logic lab=RS}
C {lab_pin.sym} 100 80 0 0 {name=l2 sig_type=std_logic lab=VDDL}
