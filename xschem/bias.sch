v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/bias.spice} -200 -260 0 0 0.3 0.3 {}
T {tail and trim bias from the bench current} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -160 40 0 0 {name=p2 lab=VBP}
C {opin.sym} -160 80 0 0 {name=p3 lab=VBN}
C {iopin.sym} -160 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -160 160 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=ND w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input diode for the 20 uA bench current} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=NM w=8u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {20 uA into the PMOS diode} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=PD w=10u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {two 10 uA units, the master of every tail} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=PR w=8u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=VBN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VDDA}
T {16 uA reference, which sets the 1.5 mV step with the 0.7 mS from input to summing nodes} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=NR w=16u l=2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=RS}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
T {sixteen trim units give 1.0 uA each} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=NS w=16u l=0.45u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 1 {name=l21 lab=RS}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=VDDL}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VSS}
T {matches the on magnitude switches at VDDL} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 220 0 0 {name=CP w=20u l=20u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l25 lab=VBP}
C {lab_pin.sym} 720 250 0 1 {name=l26 lab=VDDA}
T {holds the tail gate-source voltage under supply ripple} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 220 0 0 {name=CN w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 1080 250 0 1 {name=l28 lab=VSS}
T {quiet trim reference} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 440 0 0 {name=WP C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 0 470 0 1 {name=l30 lab=VSS}
T {tail bias along the column} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 440 0 0 {name=WN C=100f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l31 lab=VBN}
C {lab_pin.sym} 360 470 0 1 {name=l32 lab=VSS}
T {trim bias along the column} 400 480 0 0 0.2 0.2 {}
