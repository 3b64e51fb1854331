v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/clock_driver.spice} -200 -260 0 0 0.3 0.3 {}
T {CLK to the VDDA latch clocks, with the equalize pulse at the start of track} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=CLK}
C {opin.sym} -160 40 0 0 {name=p2 lab=CLKL}
C {opin.sym} -160 80 0 0 {name=p3 lab=CLKLB}
C {opin.sym} -160 120 0 0 {name=p4 lab=EQU}
C {opin.sym} -160 160 0 0 {name=p5 lab=TRK}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -160 240 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -160 280 0 0 {name=p8 lab=VSS}
C {level_up.sym} 0 0 0 0 {name=XLU}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 100 -20 0 1 {name=l2 lab=L}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=LB}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} -100 0 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} -100 20 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=P1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=N1}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=L}
C {lab_pin.sym} 380 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=VDDA}
T {first buffer stage, light load on the shifter} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=N1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=L}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l14 lab=VSS}
T {first buffer stage} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=P2 w=24u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=CLKL}
C {lab_pin.sym} 1060 0 0 0 {name=l16 lab=N1}
C {lab_pin.sym} 1100 -30 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 1100 0 0 1 {name=l18 lab=VDDA}
T {drives fifteen slices and the column, about 0.35 pF} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N2 w=12u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=CLKL}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=N1}
C {lab_pin.sym} 20 250 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=VSS}
T {drives fifteen slices and the column} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=P3 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 1 {name=l23 lab=N2}
C {lab_pin.sym} 340 220 0 0 {name=l24 lab=LB}
C {lab_pin.sym} 380 190 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 380 220 0 1 {name=l26 lab=VDDA}
T {first buffer stage of the complement} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=N3 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l27 lab=N2}
C {lab_pin.sym} 700 220 0 0 {name=l28 lab=LB}
C {lab_pin.sym} 740 250 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l30 lab=VSS}
T {first buffer stage of the complement} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=P4 w=16u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l31 lab=CLKLB}
C {lab_pin.sym} 1060 220 0 0 {name=l32 lab=N2}
C {lab_pin.sym} 1100 190 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1100 220 0 1 {name=l34 lab=VDDA}
T {fifteen latch switches and the column} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=N4 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l35 lab=CLKLB}
C {lab_pin.sym} -20 440 0 0 {name=l36 lab=N2}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l38 lab=VSS}
T {fifteen latch switches and the column} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=P5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l39 lab=D1}
C {lab_pin.sym} 340 440 0 0 {name=l40 lab=CLKL}
C {lab_pin.sym} 380 410 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 380 440 0 1 {name=l42 lab=VDDA}
T {drives the delay RC} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=N5 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l43 lab=D1}
C {lab_pin.sym} 700 440 0 0 {name=l44 lab=CLKL}
C {lab_pin.sym} 740 470 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 740 440 0 1 {name=l46 lab=VSS}
T {drives the delay RC} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 440 0 0 {name=RD w=0.5u l=38u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 410 0 1 {name=l47 lab=D1}
C {lab_pin.sym} 1080 470 0 1 {name=l48 lab=D2}
T {20k with XCD sets the 1 ns equalize pulse} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CD w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l49 lab=D2}
C {lab_pin.sym} 0 690 0 1 {name=l50 lab=VSS}
T {72 fF} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=P6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l51 lab=D3}
C {lab_pin.sym} 340 660 0 0 {name=l52 lab=D2}
C {lab_pin.sym} 380 630 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 380 660 0 1 {name=l54 lab=VDDA}
T {squares the slow edge} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=N6 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l55 lab=D3}
C {lab_pin.sym} 700 660 0 0 {name=l56 lab=D2}
C {lab_pin.sym} 740 690 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l58 lab=VSS}
T {squares the slow edge} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=P7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l59 lab=D4}
C {lab_pin.sym} 1060 660 0 0 {name=l60 lab=D3}
C {lab_pin.sym} 1100 630 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1100 660 0 1 {name=l62 lab=VDDA}
T {CLKL inverted and late} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=N7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l63 lab=D4}
C {lab_pin.sym} -20 880 0 0 {name=l64 lab=D3}
C {lab_pin.sym} 20 910 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l66 lab=VSS}
T {CLKL inverted and late} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 880 0 0 {name=P8 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l67 lab=E1}
C {lab_pin.sym} 340 880 0 0 {name=l68 lab=CLKL}
C {lab_pin.sym} 380 850 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 380 880 0 1 {name=l70 lab=VDDA}
T {NOR of CLKL and its late complement} 400 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 880 0 0 {name=P9 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 910 0 1 {name=l71 lab=E0}
C {lab_pin.sym} 700 880 0 0 {name=l72 lab=D4}
C {lab_pin.sym} 740 850 0 1 {name=l73 lab=E1}
C {lab_pin.sym} 740 880 0 1 {name=l74 lab=VDDA}
T {NOR series device} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=N8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 1 {name=l75 lab=E0}
C {lab_pin.sym} 1060 880 0 0 {name=l76 lab=CLKL}
C {lab_pin.sym} 1100 910 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1100 880 0 1 {name=l78 lab=VSS}
T {NOR} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=N9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l79 lab=E0}
C {lab_pin.sym} -20 1100 0 0 {name=l80 lab=D4}
C {lab_pin.sym} 20 1130 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l82 lab=VSS}
T {NOR} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=P10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1130 0 1 {name=l83 lab=E2}
C {lab_pin.sym} 340 1100 0 0 {name=l84 lab=E0}
C {lab_pin.sym} 380 1070 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 380 1100 0 1 {name=l86 lab=VDDA}
T {equalize buffer} 400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1100 0 0 {name=N10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1070 0 1 {name=l87 lab=E2}
C {lab_pin.sym} 700 1100 0 0 {name=l88 lab=E0}
C {lab_pin.sym} 740 1130 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 740 1100 0 1 {name=l90 lab=VSS}
T {equalize buffer} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1100 0 0 {name=P11 w=12u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1130 0 1 {name=l91 lab=EQU}
C {lab_pin.sym} 1060 1100 0 0 {name=l92 lab=E2}
C {lab_pin.sym} 1100 1070 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1100 1100 0 1 {name=l94 lab=VDDA}
T {thirty equalize switches and the column} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=N11 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l95 lab=EQU}
C {lab_pin.sym} -20 1320 0 0 {name=l96 lab=E2}
C {lab_pin.sym} 20 1350 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l98 lab=VSS}
T {thirty equalize switches and the column} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1320 0 0 {name=P12 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1350 0 1 {name=l99 lab=TRK}
C {lab_pin.sym} 340 1320 0 0 {name=l100 lab=CLKL}
C {lab_pin.sym} 380 1290 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 380 1320 0 1 {name=l102 lab=VDDA}
T {trim connect, follows CLKL by one gate so the trim acts up to the deciding edge} 400 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1320 0 0 {name=N12 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l103 lab=TRK}
C {lab_pin.sym} 700 1320 0 0 {name=l104 lab=CLKL}
C {lab_pin.sym} 740 1350 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 740 1320 0 1 {name=l106 lab=VSS}
T {thirty trim connect switches and the column} 760 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1320 0 0 {name=CL C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1290 0 1 {name=l107 lab=CLKL}
C {lab_pin.sym} 1080 1350 0 1 {name=l108 lab=VSS}
T {latch clock along the column} 1120 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=CB C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l109 lab=CLKLB}
C {lab_pin.sym} 0 1570 0 1 {name=l110 lab=VSS}
T {complement along the column} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1540 0 0 {name=CE C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1510 0 1 {name=l111 lab=EQU}
C {lab_pin.sym} 360 1570 0 1 {name=l112 lab=VSS}
T {equalize along the column} 400 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1540 0 0 {name=CT C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l113 lab=TRK}
C {lab_pin.sym} 720 1570 0 1 {name=l114 lab=VSS}
T {trim connect along the column} 760 1580 0 0 0.2 0.2 {}
