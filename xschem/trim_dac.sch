v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/trim_dac.spice} -200 -260 0 0 0.3 0.3 {}
T {binary current sinks on the summing nodes, magnitude switched at VSS, sign steered at VDDA levels} -200 -230 0 0 0.25 0.25 {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=SP}
C {iopin.sym} -160 40 0 0 {name=p2 lab=SM}
C {ipin.sym} -160 80 0 0 {name=p3 lab=SIGN}
C {ipin.sym} -160 120 0 0 {name=p4 lab=SIGNB}
C {ipin.sym} -160 160 0 0 {name=p5 lab=MAG0}
C {ipin.sym} -160 200 0 0 {name=p6 lab=MAG1}
C {ipin.sym} -160 240 0 0 {name=p7 lab=MAG2}
C {ipin.sym} -160 280 0 0 {name=p8 lab=MAG3}
C {ipin.sym} -160 320 0 0 {name=p9 lab=MAG4}
C {ipin.sym} -160 360 0 0 {name=p10 lab=VBN}
C {ipin.sym} -160 400 0 0 {name=p11 lab=TRK}
C {iopin.sym} -160 440 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=SP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=SP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SIGN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {sign 1 sinks from SP and raises the threshold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=SM w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=SM}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=SIGNB}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=TT}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {sign 0 sinks from SM and lowers the threshold} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=DP w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=SP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=SIGNB}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=DT}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {dummy sign switch, so both summing nodes carry one sink node} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=DM w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=SM}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=SIGN}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=DT}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {dummy sign switch} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=CT w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=TT}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=TRK}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=TS}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {opens just after the latch clock, so the sink drains never follow a decided node and carry no memory into the next track} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=CD w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=DT}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=TRK}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=TD}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VSS}
T {matching switch on the dummy side} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=KD w=31u l=2u ng=31 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l25 lab=TD}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=VSS}
T {off copy of the sink drains, balances the summing node capacitance} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=K0 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 1 {name=l29 lab=TS}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=S0}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=VSS}
T {one unit, long for matching and low saturation voltage} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=K1 w=2u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=TS}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=S1}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=VSS}
T {two units} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=K2 w=4u l=2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l37 lab=TS}
C {lab_pin.sym} 340 440 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 380 470 0 1 {name=l39 lab=S2}
C {lab_pin.sym} 380 440 0 1 {name=l40 lab=VSS}
T {four units} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=K3 w=8u l=2u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l41 lab=TS}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=VBN}
C {lab_pin.sym} 740 470 0 1 {name=l43 lab=S3}
C {lab_pin.sym} 740 440 0 1 {name=l44 lab=VSS}
T {eight units} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=K4 w=16u l=2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l45 lab=TS}
C {lab_pin.sym} 1060 440 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 1100 470 0 1 {name=l47 lab=S4}
C {lab_pin.sym} 1100 440 0 1 {name=l48 lab=VSS}
T {sixteen units} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=B0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=S0}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=MAG0}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=VSS}
T {switch scaled with its sink, matches the reference branch} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=B1 w=2u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l53 lab=S1}
C {lab_pin.sym} 340 660 0 0 {name=l54 lab=MAG1}
C {lab_pin.sym} 380 690 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 380 660 0 1 {name=l56 lab=VSS}
T {two units} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=B2 w=4u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l57 lab=S2}
C {lab_pin.sym} 700 660 0 0 {name=l58 lab=MAG2}
C {lab_pin.sym} 740 690 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l60 lab=VSS}
T {four units} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=B3 w=8u l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 1 {name=l61 lab=S3}
C {lab_pin.sym} 1060 660 0 0 {name=l62 lab=MAG3}
C {lab_pin.sym} 1100 690 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1100 660 0 1 {name=l64 lab=VSS}
T {eight units} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=B4 w=16u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=S4}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=MAG4}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=VSS}
T {sixteen units} 40 920 0 0 0.2 0.2 {}
