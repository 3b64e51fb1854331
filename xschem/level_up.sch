v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/level_up.spice} -200 -260 0 0 0.3 0.3 {}
T {VDDL to VDDA level shifter, lv inputs under hv cascodes} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {opin.sym} -160 40 0 0 {name=p2 lab=OUT}
C {opin.sym} -160 80 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -160 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -160 160 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDL}
T {complement of the 1.2 V input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=IN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=INB}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {complement of the 1.2 V input} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=L1 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=A1}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {lv input has full overdrive at VDDL = 1.08 V} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=C1 w=6u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=OUTB}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=A1}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {gate at VDDL keeps the lv drain under 0.7 V} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=P1 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=OUTB}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VDDA}
T {weak cross-coupled load} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 220 0 0 {name=L2 w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=A2}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=INB}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VSS}
T {matched to XL1} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=C2 w=6u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=VDDL}
C {lab_pin.sym} 740 250 0 1 {name=l27 lab=A2}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=VSS}
T {matched to XC1} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=P2 w=0.5u l=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=OUTB}
C {lab_pin.sym} 1100 190 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=VDDA}
T {matched to XP1} 1120 260 0 0 0.2 0.2 {}
