v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/preamp.spice} -200 -260 0 0 0.3 0.3 {}
T {bootstrapped-well PMOS pair, each device and each follower in an n-well of its own} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -160 40 0 0 {name=p2 lab=TAP}
C {opin.sym} -160 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -160 120 0 0 {name=p4 lab=OUTM}
C {ipin.sym} -160 160 0 0 {name=p5 lab=VBP}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -160 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT w=30u l=1u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {tail 60 uA, six 10 uA mirror units} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M1 w=20u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=OUTM}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=W1}
T {gm/Id near 8 at 30 uA} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M2 w=20u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=CS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=W2}
T {matched to XM1} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=F1 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=W1}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=W1}
T {five times the pair density keeps the well 0.1 V above the common source} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=F2 w=4u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=TAP}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=W2}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=W2}
T {matched to XF1} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=S1 w=10u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 1 {name=l21 lab=W1}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 380 190 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VDDA}
T {follower 20 uA, two units for a low saturation voltage} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=S2 w=10u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l25 lab=W2}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 740 190 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=VDDA}
T {matched to XS1} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 220 0 0 {name=RM w=0.5u l=26u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l29 lab=OUTM}
C {lab_pin.sym} 1080 250 0 1 {name=l30 lab=VSS}
T {13.7k sets the gain near 4.5} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RP w=0.5u l=26u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 0 470 0 1 {name=l32 lab=VSS}
T {matched to XRM} 40 480 0 0 0.2 0.2 {}
C {ddnwpsub.sym} 360 440 0 0 {name=DW1 w=9u l=12u model=ddnwpsub spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l33 lab=W1}
C {lab_pin.sym} 360 470 0 1 {name=l34 lab=VSS}
T {pair well XM1 to substrate} 400 480 0 0 0.2 0.2 {}
C {ddnwpsub.sym} 720 440 0 0 {name=DF1 w=4u l=5u model=ddnwpsub spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l35 lab=W1}
C {lab_pin.sym} 720 470 0 1 {name=l36 lab=VSS}
T {follower well XF1 to substrate} 760 480 0 0 0.2 0.2 {}
C {ddnwpsub.sym} 1080 440 0 0 {name=DW2 w=9u l=12u model=ddnwpsub spiceprefix=X}
C {lab_pin.sym} 1080 410 0 1 {name=l37 lab=W2}
C {lab_pin.sym} 1080 470 0 1 {name=l38 lab=VSS}
T {pair well XM2 to substrate} 1120 480 0 0 0.2 0.2 {}
C {ddnwpsub.sym} 0 660 0 0 {name=DF2 w=4u l=5u model=ddnwpsub spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l39 lab=W2}
C {lab_pin.sym} 0 690 0 1 {name=l40 lab=VSS}
T {follower well XF2 to substrate} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 660 0 0 {name=CI C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l41 lab=IN}
C {lab_pin.sym} 360 690 0 1 {name=l42 lab=VSS}
T {gate wiring} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 660 0 0 {name=CO1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l43 lab=OUTM}
C {lab_pin.sym} 720 690 0 1 {name=l44 lab=VSS}
T {route to the latch} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 660 0 0 {name=CO2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1080 690 0 1 {name=l46 lab=VSS}
T {route to the latch} 1120 700 0 0 0.2 0.2 {}
