v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/ladder.spice} -200 -260 0 0 0.3 0.3 {}
T {rppd ladder of sixteen equal segments, VREFN at the bottom} -200 -230 0 0 0.25 0.25 {}
T {typed out by tools/typeout_netlists.py} -200 -205 0 0 0.25 0.25 {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -160 40 0 0 {name=p2 lab=VREFN}
C {opin.sym} -160 80 0 0 {name=p3 lab=TAP1}
C {opin.sym} -160 120 0 0 {name=p4 lab=TAP2}
C {opin.sym} -160 160 0 0 {name=p5 lab=TAP3}
C {opin.sym} -160 200 0 0 {name=p6 lab=TAP4}
C {opin.sym} -160 240 0 0 {name=p7 lab=TAP5}
C {opin.sym} -160 280 0 0 {name=p8 lab=TAP6}
C {opin.sym} -160 320 0 0 {name=p9 lab=TAP7}
C {opin.sym} -160 360 0 0 {name=p10 lab=TAP8}
C {opin.sym} -160 400 0 0 {name=p11 lab=TAP9}
C {opin.sym} -160 440 0 0 {name=p12 lab=TAP10}
C {opin.sym} -160 480 0 0 {name=p13 lab=TAP11}
C {opin.sym} -160 520 0 0 {name=p14 lab=TAP12}
C {opin.sym} -160 560 0 0 {name=p15 lab=TAP13}
C {opin.sym} -160 600 0 0 {name=p16 lab=TAP14}
C {opin.sym} -160 640 0 0 {name=p17 lab=TAP15}
C {iopin.sym} -160 680 0 0 {name=p18 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=TAP1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VREFN}
T {62.4 ohm, wide so that 1 mA stays far below the current limit} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=TAP2}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=TAP1}
T {matched segment} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=TAP3}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=TAP2}
T {matched segment} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R4 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=TAP4}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=TAP3}
T {matched segment} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R5 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l9 lab=TAP5}
C {lab_pin.sym} 0 250 0 1 {name=l10 lab=TAP4}
T {matched segment} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=R6 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 360 190 0 1 {name=l11 lab=TAP6}
C {lab_pin.sym} 360 250 0 1 {name=l12 lab=TAP5}
T {matched segment} 400 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=R7 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 720 190 0 1 {name=l13 lab=TAP7}
C {lab_pin.sym} 720 250 0 1 {name=l14 lab=TAP6}
T {matched segment} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 220 0 0 {name=R8 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 190 0 1 {name=l15 lab=TAP8}
C {lab_pin.sym} 1080 250 0 1 {name=l16 lab=TAP7}
T {matched segment} 1120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=R9 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 410 0 1 {name=l17 lab=TAP9}
C {lab_pin.sym} 0 470 0 1 {name=l18 lab=TAP8}
T {matched segment} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 440 0 0 {name=R10 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 360 410 0 1 {name=l19 lab=TAP10}
C {lab_pin.sym} 360 470 0 1 {name=l20 lab=TAP9}
T {matched segment} 400 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 440 0 0 {name=R11 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l21 lab=TAP11}
C {lab_pin.sym} 720 470 0 1 {name=l22 lab=TAP10}
T {matched segment} 760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 440 0 0 {name=R12 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 410 0 1 {name=l23 lab=TAP12}
C {lab_pin.sym} 1080 470 0 1 {name=l24 lab=TAP11}
T {matched segment} 1120 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R13 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 0 630 0 1 {name=l25 lab=TAP13}
C {lab_pin.sym} 0 690 0 1 {name=l26 lab=TAP12}
T {matched segment} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 660 0 0 {name=R14 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 360 630 0 1 {name=l27 lab=TAP14}
C {lab_pin.sym} 360 690 0 1 {name=l28 lab=TAP13}
T {matched segment} 400 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 660 0 0 {name=R15 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 720 630 0 1 {name=l29 lab=TAP15}
C {lab_pin.sym} 720 690 0 1 {name=l30 lab=TAP14}
T {matched segment} 760 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 660 0 0 {name=R16 w=10u l=2.13u body=VSS b=0 m=1 model=rppd spiceprefix=X}
C {lab_pin.sym} 1080 630 0 1 {name=l31 lab=VREFP}
C {lab_pin.sym} 1080 690 0 1 {name=l32 lab=TAP15}
T {matched segment} 1120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=C1 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l33 lab=TAP1}
C {lab_pin.sym} 0 910 0 1 {name=l34 lab=VSS}
T {tap route to slice 1} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 880 0 0 {name=C2 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 850 0 1 {name=l35 lab=TAP2}
C {lab_pin.sym} 360 910 0 1 {name=l36 lab=VSS}
T {tap route to slice 2} 400 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 880 0 0 {name=C3 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l37 lab=TAP3}
C {lab_pin.sym} 720 910 0 1 {name=l38 lab=VSS}
T {tap route to slice 3} 760 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 880 0 0 {name=C4 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 850 0 1 {name=l39 lab=TAP4}
C {lab_pin.sym} 1080 910 0 1 {name=l40 lab=VSS}
T {tap route to slice 4} 1120 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C5 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l41 lab=TAP5}
C {lab_pin.sym} 0 1130 0 1 {name=l42 lab=VSS}
T {tap route to slice 5} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1100 0 0 {name=C6 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l43 lab=TAP6}
C {lab_pin.sym} 360 1130 0 1 {name=l44 lab=VSS}
T {tap route to slice 6} 400 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1100 0 0 {name=C7 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1070 0 1 {name=l45 lab=TAP7}
C {lab_pin.sym} 720 1130 0 1 {name=l46 lab=VSS}
T {tap route to slice 7} 760 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1100 0 0 {name=C8 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1070 0 1 {name=l47 lab=TAP8}
C {lab_pin.sym} 1080 1130 0 1 {name=l48 lab=VSS}
T {tap route to slice 8} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1320 0 0 {name=C9 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1290 0 1 {name=l49 lab=TAP9}
C {lab_pin.sym} 0 1350 0 1 {name=l50 lab=VSS}
T {tap route to slice 9} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1320 0 0 {name=C10 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1290 0 1 {name=l51 lab=TAP10}
C {lab_pin.sym} 360 1350 0 1 {name=l52 lab=VSS}
T {tap route to slice 10} 400 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1320 0 0 {name=C11 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1290 0 1 {name=l53 lab=TAP11}
C {lab_pin.sym} 720 1350 0 1 {name=l54 lab=VSS}
T {tap route to slice 11} 760 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1320 0 0 {name=C12 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1290 0 1 {name=l55 lab=TAP12}
C {lab_pin.sym} 1080 1350 0 1 {name=l56 lab=VSS}
T {tap route to slice 12} 1120 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1540 0 0 {name=C13 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1510 0 1 {name=l57 lab=TAP13}
C {lab_pin.sym} 0 1570 0 1 {name=l58 lab=VSS}
T {tap route to slice 13} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1540 0 0 {name=C14 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1510 0 1 {name=l59 lab=TAP14}
C {lab_pin.sym} 360 1570 0 1 {name=l60 lab=VSS}
T {tap route to slice 14} 400 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 1540 0 0 {name=C15 C=6f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l61 lab=TAP15}
C {lab_pin.sym} 720 1570 0 1 {name=l62 lab=VSS}
T {tap route to slice 15} 760 1580 0 0 0.2 0.2 {}
