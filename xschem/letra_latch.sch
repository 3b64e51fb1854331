v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-steering PMOS latch, tail switched from the input pair to the cross-coupled pair, resistor loads to VSS} -900 -800 0 0 0.35 0.35 {}
T {tail 240 uA, 24 mirror units,
for a regeneration time
constant near 0.23 ns at slow} 60 -650 0 0 0.2 0.2 {}
T {track switch,
on while CLKL is low} -300 -445 0 1 0.2 0.2 {}
T {latch switch,
on while CLKLB is low} 300 -445 0 0 0.2 0.2 {}
T {W/L 8 at 120 uA keeps G
near 0.7 mS, so the 1 uA
trim unit gives about 1.5 mV,
and loads the preamp lightly} -520 -220 0 1 0.2 0.2 {}
T {matched to XMA1} 520 -220 0 0 0.2 0.2 {}
T {regeneration gm near
0.5 mS at 120 uA} -180 -310 0 1 0.2 0.2 {}
T {matched to XMB1} 180 -310 0 0 0.2 0.2 {}
T {6.5k, 1.56 V
decided swing
at 240 uA} -660 110 0 0 0.2 0.2 {}
T {matched to XRP} 660 110 0 1 0.2 0.2 {}
T {clears the last decision
within the 0.5 ns
equalize pulse} -50 -45 0 1 0.2 0.2 {}
T {clears the preamp
outputs at the
start of track} -50 165 0 1 0.2 0.2 {}
T {input pair} -560 -340 0 0 0.25 0.25 {}
T {cross-coupled pair} 0 -140 0 0 0.25 0.25 {hcenter=true}
N -900 -680 0 -680 {}
N 0 -680 40 -680 {}
N 0 -680 0 -630 {}
N 0 -600 40 -600 {}
N 40 -600 40 -680 {}
N -900 -600 -40 -600 {}
N 0 -570 0 -520 {}
N -240 -520 0 -520 {}
N 0 -520 240 -520 {}
N -240 -520 -240 -490 {}
N 240 -520 240 -490 {}
N -900 -460 -280 -460 {}
N -240 -460 -160 -460 {}
N 280 -460 900 -460 {}
N 240 -460 160 -460 {}
N -240 -430 -240 -380 {}
N -460 -380 -240 -380 {}
N -240 -380 460 -380 {}
N -460 -380 -460 -270 {}
N 460 -380 460 -270 {}
N 240 -430 240 -320 {}
N -140 -320 140 -320 {}
N 140 -320 240 -320 {}
N -140 -320 -140 -270 {}
N 140 -320 140 -270 {}
N -900 -240 -500 -240 {}
N -460 -240 -380 -240 {}
N 500 -240 900 -240 {}
N 460 -240 380 -240 {}
N -140 -240 -220 -240 {}
N 140 -240 220 -240 {}
N -100 -240 -60 -240 {}
N -60 -240 -60 -170 {}
N -60 -170 140 -170 {}
N 100 -240 60 -240 {}
N 60 -240 60 -150 {}
N 60 -150 -140 -150 {}
N -460 -210 -460 -60 {}
N -140 -210 -140 -150 {}
N -140 -150 -140 -60 {}
N 460 -210 460 -60 {}
N 140 -210 140 -170 {}
N 140 -170 140 -60 {}
N -900 -60 -780 -60 {}
N -780 -60 -680 -60 {}
N -680 -60 -460 -60 {}
N -460 -60 -140 -60 {}
N -140 -60 -30 -60 {}
N 30 -60 140 -60 {}
N 140 -60 460 -60 {}
N 460 -60 680 -60 {}
N 680 -60 780 -60 {}
N 780 -60 900 -60 {}
N 0 -60 0 -100 {}
N 0 -20 0 40 {}
N 0 40 0 100 {}
N -30 140 -80 140 {}
N 30 140 80 140 {}
N 0 140 0 240 {}
N -680 -60 -680 10 {}
N 680 -60 680 10 {}
N -680 70 -680 240 {}
N 680 70 680 240 {}
N -900 240 -780 240 {}
N -780 240 -680 240 {}
N -680 240 0 240 {}
N 0 240 680 240 {}
C {ipin.sym} -900 -240 0 0 {name=p1 lab=INM}
C {ipin.sym} 900 -240 0 1 {name=p2 lab=INP}
C {opin.sym} -900 -60 0 1 {name=p3 lab=SP}
C {opin.sym} 900 -60 0 0 {name=p4 lab=SM}
C {ipin.sym} -900 -460 0 0 {name=p5 lab=CLKL}
C {ipin.sym} 900 -460 0 1 {name=p6 lab=CLKLB}
C {ipin.sym} -900 40 0 0 {name=p7 lab=EQU}
C {ipin.sym} -900 -600 0 0 {name=p8 lab=VBP}
C {iopin.sym} -900 -680 0 1 {name=p9 lab=VDDA}
C {iopin.sym} -900 240 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -600 0 0 {name=MT
l=1u
w=120u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 -460 0 0 {name=SA
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -460 0 1 {name=SB
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -480 -240 0 0 {name=MA1
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -240 0 1 {name=MA2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -240 0 1 {name=MB1
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -240 0 0 {name=MB2
l=0.45u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -680 40 0 0 {name=RP
w=1u
l=24.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 680 40 0 1 {name=RM
w=1u
l=24.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 3 0 {name=ES
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 1 0 {name=EI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} -120 -520 0 0 {name=l1 sig_type=std_logic lab=TL}
C {lab_wire.sym} -350 -380 0 0 {name=l2 sig_type=std_logic lab=TA}
C {lab_wire.sym} -40 -320 0 0 {name=l3 sig_type=std_logic lab=TB}
C {lab_pin.sym} -160 -460 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 160 -460 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 -240 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 380 -240 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -220 -240 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 -240 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 -100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 40 0 1 {name=l11 sig_type=std_logic lab=EQU}
C {lab_pin.sym} -80 140 0 0 {name=l12 sig_type=std_logic lab=INM}
C {lab_pin.sym} 80 140 0 1 {name=l13 sig_type=std_logic lab=INP}
