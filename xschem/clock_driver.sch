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
C {ipin.sym} -160 200 0 0 {name=p6 lab=VCAS}
C {iopin.sym} -160 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -160 280 0 0 {name=p8 lab=VDDL}
C {iopin.sym} -160 320 0 0 {name=p9 lab=VSS}
C {level_up.sym} 0 0 0 0 {name=XLU}
C {lab_pin.sym} -100 -50 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 100 -20 0 1 {name=l2 lab=L}
C {lab_pin.sym} 100 0 0 1 {name=l3 lab=LB}
C {lab_pin.sym} -100 -30 0 0 {name=l4 lab=VCAS}
C {lab_pin.sym} -100 -10 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} -100 10 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} -100 30 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=P1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l8 lab=N1}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=LB}
C {lab_pin.sym} 380 -30 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 380 0 0 1 {name=l11 lab=VDDA}
T {latch clock taken from the falling edge of LB, the fast one of the shifter} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=N1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l12 lab=N1}
C {lab_pin.sym} 700 0 0 0 {name=l13 lab=LB}
C {lab_pin.sym} 740 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l15 lab=VSS}
T {first of three stages, fan-out about four each} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=P2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l16 lab=N2}
C {lab_pin.sym} 1060 0 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 1100 -30 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 1100 0 0 1 {name=l19 lab=VDDA}
T {second stage} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=N2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=N2}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=N1}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=VSS}
T {second stage} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 220 0 0 {name=P3 w=32u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 1 {name=l24 lab=CLKL}
C {lab_pin.sym} 340 220 0 0 {name=l25 lab=N2}
C {lab_pin.sym} 380 190 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 380 220 0 1 {name=l27 lab=VDDA}
T {drives fifteen slices and the column, about 0.35 pF} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=N3 w=16u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 1 {name=l28 lab=CLKL}
C {lab_pin.sym} 700 220 0 0 {name=l29 lab=N2}
C {lab_pin.sym} 740 250 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 740 220 0 1 {name=l31 lab=VSS}
T {drives fifteen slices and the column} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=P4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 250 0 1 {name=l32 lab=N3}
C {lab_pin.sym} 1060 220 0 0 {name=l33 lab=L}
C {lab_pin.sym} 1100 190 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 1100 220 0 1 {name=l35 lab=VDDA}
T {complement taken from L through three stages} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=N4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l36 lab=N3}
C {lab_pin.sym} -20 440 0 0 {name=l37 lab=L}
C {lab_pin.sym} 20 470 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 20 440 0 1 {name=l39 lab=VSS}
T {first stage of the complement} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=P13 w=6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l40 lab=N4}
C {lab_pin.sym} 340 440 0 0 {name=l41 lab=N3}
C {lab_pin.sym} 380 410 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 380 440 0 1 {name=l43 lab=VDDA}
T {second stage of the complement} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=N13 w=3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 1 {name=l44 lab=N4}
C {lab_pin.sym} 700 440 0 0 {name=l45 lab=N3}
C {lab_pin.sym} 740 470 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 740 440 0 1 {name=l47 lab=VSS}
T {second stage of the complement} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 440 0 0 {name=P14 w=16u l=0.45u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 470 0 1 {name=l48 lab=CLKLB}
C {lab_pin.sym} 1060 440 0 0 {name=l49 lab=N4}
C {lab_pin.sym} 1100 410 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1100 440 0 1 {name=l51 lab=VDDA}
T {fifteen latch switches and the column} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=N14 w=8u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=CLKLB}
C {lab_pin.sym} -20 660 0 0 {name=l53 lab=N4}
C {lab_pin.sym} 20 690 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 20 660 0 1 {name=l55 lab=VSS}
T {fifteen latch switches and the column} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=P5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l56 lab=D1}
C {lab_pin.sym} 340 660 0 0 {name=l57 lab=CLKL}
C {lab_pin.sym} 380 630 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 380 660 0 1 {name=l59 lab=VDDA}
T {drives the delay RC} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=N5 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 1 {name=l60 lab=D1}
C {lab_pin.sym} 700 660 0 0 {name=l61 lab=CLKL}
C {lab_pin.sym} 740 690 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 740 660 0 1 {name=l63 lab=VSS}
T {drives the delay RC} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 660 0 0 {name=RD w=0.5u l=38u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l64 lab=D1}
C {lab_pin.sym} 1080 690 0 1 {name=l65 lab=D2}
T {20k with XCD sets the 1 ns equalize pulse} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CD w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l66 lab=D2}
C {lab_pin.sym} 0 910 0 1 {name=l67 lab=VSS}
T {72 fF} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 880 0 0 {name=P6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 1 {name=l68 lab=D3}
C {lab_pin.sym} 340 880 0 0 {name=l69 lab=D2}
C {lab_pin.sym} 380 850 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 380 880 0 1 {name=l71 lab=VDDA}
T {squares the slow edge} 400 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=N6 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l72 lab=D3}
C {lab_pin.sym} 700 880 0 0 {name=l73 lab=D2}
C {lab_pin.sym} 740 910 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 740 880 0 1 {name=l75 lab=VSS}
T {squares the slow edge} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 880 0 0 {name=P7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 910 0 1 {name=l76 lab=D4}
C {lab_pin.sym} 1060 880 0 0 {name=l77 lab=D3}
C {lab_pin.sym} 1100 850 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 1100 880 0 1 {name=l79 lab=VDDA}
T {CLKL inverted and late} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=N7 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l80 lab=D4}
C {lab_pin.sym} -20 1100 0 0 {name=l81 lab=D3}
C {lab_pin.sym} 20 1130 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l83 lab=VSS}
T {CLKL inverted and late} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=P8 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1130 0 1 {name=l84 lab=E1}
C {lab_pin.sym} 340 1100 0 0 {name=l85 lab=CLKL}
C {lab_pin.sym} 380 1070 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 380 1100 0 1 {name=l87 lab=VDDA}
T {NOR of CLKL and its late complement} 400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1100 0 0 {name=P9 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1130 0 1 {name=l88 lab=E0}
C {lab_pin.sym} 700 1100 0 0 {name=l89 lab=D4}
C {lab_pin.sym} 740 1070 0 1 {name=l90 lab=E1}
C {lab_pin.sym} 740 1100 0 1 {name=l91 lab=VDDA}
T {NOR series device} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1100 0 0 {name=N8 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 1 {name=l92 lab=E0}
C {lab_pin.sym} 1060 1100 0 0 {name=l93 lab=CLKL}
C {lab_pin.sym} 1100 1130 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1100 1100 0 1 {name=l95 lab=VSS}
T {NOR} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=N9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l96 lab=E0}
C {lab_pin.sym} -20 1320 0 0 {name=l97 lab=D4}
C {lab_pin.sym} 20 1350 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 20 1320 0 1 {name=l99 lab=VSS}
T {NOR} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1320 0 0 {name=P10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1350 0 1 {name=l100 lab=E2}
C {lab_pin.sym} 340 1320 0 0 {name=l101 lab=E0}
C {lab_pin.sym} 380 1290 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 380 1320 0 1 {name=l103 lab=VDDA}
T {equalize buffer} 400 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1320 0 0 {name=N10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 1 {name=l104 lab=E2}
C {lab_pin.sym} 700 1320 0 0 {name=l105 lab=E0}
C {lab_pin.sym} 740 1350 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 740 1320 0 1 {name=l107 lab=VSS}
T {equalize buffer} 760 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1320 0 0 {name=P11 w=12u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1350 0 1 {name=l108 lab=EQU}
C {lab_pin.sym} 1060 1320 0 0 {name=l109 lab=E2}
C {lab_pin.sym} 1100 1290 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 1100 1320 0 1 {name=l111 lab=VDDA}
T {thirty equalize switches and the column} 1120 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=N11 w=6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l112 lab=EQU}
C {lab_pin.sym} -20 1540 0 0 {name=l113 lab=E2}
C {lab_pin.sym} 20 1570 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 20 1540 0 1 {name=l115 lab=VSS}
T {thirty equalize switches and the column} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1540 0 0 {name=P12 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1570 0 1 {name=l116 lab=TRK}
C {lab_pin.sym} 340 1540 0 0 {name=l117 lab=CLKL}
C {lab_pin.sym} 380 1510 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 380 1540 0 1 {name=l119 lab=VDDA}
T {trim connect, follows CLKL by one gate so the trim acts up to the deciding edge} 400 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1540 0 0 {name=N12 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1510 0 1 {name=l120 lab=TRK}
C {lab_pin.sym} 700 1540 0 0 {name=l121 lab=CLKL}
C {lab_pin.sym} 740 1570 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 740 1540 0 1 {name=l123 lab=VSS}
T {thirty trim connect switches and the column} 760 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1540 0 0 {name=CL C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1510 0 1 {name=l124 lab=CLKL}
C {lab_pin.sym} 1080 1570 0 1 {name=l125 lab=VSS}
T {latch clock along the column} 1120 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=CB C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 1 {name=l126 lab=CLKLB}
C {lab_pin.sym} 0 1790 0 1 {name=l127 lab=VSS}
T {complement along the column} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1760 0 0 {name=CE C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1730 0 1 {name=l128 lab=EQU}
C {lab_pin.sym} 360 1790 0 1 {name=l129 lab=VSS}
T {equalize along the column} 400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1760 0 0 {name=CT C=60f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1730 0 1 {name=l130 lab=TRK}
C {lab_pin.sym} 720 1790 0 1 {name=l131 lab=VSS}
T {trim connect along the column} 760 1800 0 0 0.2 0.2 {}
