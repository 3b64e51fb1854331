v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/slice_output.spice} -200 -260 0 0 0.3 0.3 {}
T {clocked differential sense of the summing nodes, NAND set-reset latch on VDDA, step-down inverter on VDDL} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=SP}
C {ipin.sym} -160 40 0 0 {name=p2 lab=SM}
C {ipin.sym} -160 80 0 0 {name=p3 lab=CLKL}
C {opin.sym} -160 120 0 0 {name=p4 lab=Q}
C {iopin.sym} -160 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -160 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=NT w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=T}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKL}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {tail switch, sense current flows only while the outputs fall} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=NA w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=SN}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=SP}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=T}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {gates only on the summing nodes, so no charge is dumped into them} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=NB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=RN}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=SM}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=T}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VSS}
T {matched to XNA} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=PA w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=CLKL}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDDA}
T {precharge during track, so the latch holds} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=PB w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=RN}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=CLKL}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VDDA}
T {precharge during track} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=PC1 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=RN}
C {lab_pin.sym} 380 190 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VDDA}
T {keeps the losing output at VDDA} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=PC2 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l25 lab=RN}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=SN}
C {lab_pin.sym} 740 190 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=VDDA}
T {matched to XPC1} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=P1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l29 lab=QS}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=SN}
C {lab_pin.sym} 1100 190 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=VDDA}
T {set NAND} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=P2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=QS}
C {lab_pin.sym} -20 440 0 0 {name=l34 lab=QR}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=VDDA}
T {set NAND} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=N1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 1 {name=l37 lab=QS}
C {lab_pin.sym} 340 440 0 0 {name=l38 lab=SN}
C {lab_pin.sym} 380 470 0 1 {name=l39 lab=N1}
C {lab_pin.sym} 380 440 0 1 {name=l40 lab=VSS}
T {set NAND} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=N2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 700 440 0 0 {name=l42 lab=QR}
C {lab_pin.sym} 740 470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 740 440 0 1 {name=l44 lab=VSS}
T {set NAND} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=P3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l45 lab=QR}
C {lab_pin.sym} 1060 440 0 0 {name=l46 lab=RN}
C {lab_pin.sym} 1100 410 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1100 440 0 1 {name=l48 lab=VDDA}
T {reset NAND} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=P4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=QR}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=QS}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=VDDA}
T {reset NAND} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=N3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l53 lab=QR}
C {lab_pin.sym} 340 660 0 0 {name=l54 lab=RN}
C {lab_pin.sym} 380 690 0 1 {name=l55 lab=N2}
C {lab_pin.sym} 380 660 0 1 {name=l56 lab=VSS}
T {reset NAND} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=N4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l57 lab=N2}
C {lab_pin.sym} 700 660 0 0 {name=l58 lab=QS}
C {lab_pin.sym} 740 690 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l60 lab=VSS}
T {reset NAND} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=PO w=6u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l61 lab=Q}
C {lab_pin.sym} 1060 660 0 0 {name=l62 lab=QR}
C {lab_pin.sym} 1100 630 0 1 {name=l63 lab=VDDL}
C {lab_pin.sym} 1100 660 0 1 {name=l64 lab=VDDL}
T {only VDDL of gate drive, so wide} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=NO w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=Q}
C {lab_pin.sym} -20 880 0 0 {name=l66 lab=QR}
C {lab_pin.sym} 20 910 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=VSS}
T {full VDDA gate drive} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 880 0 0 {name=CQ C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 850 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 360 910 0 1 {name=l70 lab=VSS}
T {output route to the macro edge} 400 920 0 0 0.2 0.2 {}
