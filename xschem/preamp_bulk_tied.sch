v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/preamp_bulk_tied.spice} -200 -260 0 0 0.3 0.3 {}
T {comparison copy of preamp with both pair wells tied to VDDA and no followers} -200 -230 0 0 0.25 0.25 {}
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
T {tail as in preamp} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=M1 w=20u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=OUTM}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=CS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {pair as in preamp, well at VDDA} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M2 w=20u l=0.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=TAP}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=CS}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {matched to XM1} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RM w=0.5u l=26u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l13 lab=OUTM}
C {lab_pin.sym} 1080 30 0 1 {name=l14 lab=VSS}
T {load as in preamp} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RP w=0.5u l=26u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 0 250 0 1 {name=l16 lab=VSS}
T {matched to XRM} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 220 0 0 {name=CI C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 360 250 0 1 {name=l18 lab=VSS}
T {gate wiring as in preamp} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 220 0 0 {name=CO1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l19 lab=OUTM}
C {lab_pin.sym} 720 250 0 1 {name=l20 lab=VSS}
T {route to the latch} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 220 0 0 {name=CO2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1080 250 0 1 {name=l22 lab=VSS}
T {route to the latch} 1120 260 0 0 0.2 0.2 {}
