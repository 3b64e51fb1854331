v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/latch.spice} -200 -260 0 0 0.3 0.3 {}
T {current-mode latch, loads to VSS, tail steered between the input and the cross-coupled pair} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -160 40 0 0 {name=p2 lab=INM}
C {opin.sym} -160 80 0 0 {name=p3 lab=SP}
C {opin.sym} -160 120 0 0 {name=p4 lab=SM}
C {ipin.sym} -160 160 0 0 {name=p5 lab=CLKL}
C {ipin.sym} -160 200 0 0 {name=p6 lab=CLKLB}
C {ipin.sym} -160 240 0 0 {name=p7 lab=EQU}
C {ipin.sym} -160 280 0 0 {name=p8 lab=VBP}
C {iopin.sym} -160 320 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -160 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT w=60u l=1u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {tail 120 uA, twelve mirror units} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=SA w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=TA}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=CLKL}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=TL}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VDDA}
T {track switch, on while CLKL is low} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=SB w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=TB}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=CLKLB}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=TL}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=VDDA}
T {latch switch, on while CLKLB is low} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=RB w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=TB}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=CLKLB}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=VSS}
T {empties the cross-coupled tail in track, so the last decision cannot regenerate on} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=MA1 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=SP}
C {lab_pin.sym} -20 220 0 0 {name=l18 lab=INM}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=TA}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VDDA}
T {gm/Id near 4 keeps the 190 mV trim range linear} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=MA2 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 1 {name=l21 lab=SM}
C {lab_pin.sym} 340 220 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 380 190 0 1 {name=l23 lab=TA}
C {lab_pin.sym} 380 220 0 1 {name=l24 lab=VDDA}
T {matched to XMA1} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=MB1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 700 220 0 0 {name=l26 lab=SM}
C {lab_pin.sym} 740 190 0 1 {name=l27 lab=TB}
C {lab_pin.sym} 740 220 0 1 {name=l28 lab=VDDA}
T {regeneration gm about 0.35 mS at 60 uA} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=MB2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l29 lab=SM}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=SP}
C {lab_pin.sym} 1100 190 0 1 {name=l31 lab=TB}
C {lab_pin.sym} 1100 220 0 1 {name=l32 lab=VDDA}
T {matched to XMB1} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=RP w=0.5u l=24.5u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l33 lab=SP}
C {lab_pin.sym} 0 470 0 1 {name=l34 lab=VSS}
T {13k, 1.56 V decided swing at 120 uA} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 440 0 0 {name=RM w=0.5u l=24.5u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l35 lab=SM}
C {lab_pin.sym} 360 470 0 1 {name=l36 lab=VSS}
T {matched to XRP} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=EI w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l37 lab=INP}
C {lab_pin.sym} 700 440 0 0 {name=l38 lab=EQU}
C {lab_pin.sym} 740 470 0 1 {name=l39 lab=INM}
C {lab_pin.sym} 740 440 0 1 {name=l40 lab=VSS}
T {clears the preamp outputs in the first 1 ns of track} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=ES w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 1060 440 0 0 {name=l42 lab=EQU}
C {lab_pin.sym} 1100 470 0 1 {name=l43 lab=SM}
C {lab_pin.sym} 1100 440 0 1 {name=l44 lab=VSS}
T {clears the last decision in the first 1 ns of track} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=CP C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l45 lab=SP}
C {lab_pin.sym} 0 690 0 1 {name=l46 lab=VSS}
T {summing node route to trim_dac and slice_output} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 660 0 0 {name=CM C=8f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l47 lab=SM}
C {lab_pin.sym} 360 690 0 1 {name=l48 lab=VSS}
T {summing node route to trim_dac and slice_output} 400 700 0 0 0.2 0.2 {}
