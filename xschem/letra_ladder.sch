v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd ladder of sixteen equal segments, VREFN at the bottom} -560 -2400 0 0 0.35 0.35 {}
T {typed out by xschem/typeout_ladder.py} -560 -2350 0 0 0.25 0.25 {}
T {62.4 ohm, wide so
that 1 mA stays far
below the current limit} -15 -75 0 1 0.2 0.2 {}
T {matched segment} -15 -215 0 1 0.2 0.2 {}
T {matched segment} -15 -355 0 1 0.2 0.2 {}
T {matched segment} -15 -495 0 1 0.2 0.2 {}
T {matched segment} -15 -635 0 1 0.2 0.2 {}
T {matched segment} -15 -775 0 1 0.2 0.2 {}
T {matched segment} -15 -915 0 1 0.2 0.2 {}
T {matched segment} -15 -1055 0 1 0.2 0.2 {}
T {matched segment} -15 -1195 0 1 0.2 0.2 {}
T {matched segment} -15 -1335 0 1 0.2 0.2 {}
T {matched segment} -15 -1475 0 1 0.2 0.2 {}
T {matched segment} -15 -1615 0 1 0.2 0.2 {}
T {matched segment} -15 -1755 0 1 0.2 0.2 {}
T {matched segment} -15 -1895 0 1 0.2 0.2 {}
T {matched segment} -15 -2035 0 1 0.2 0.2 {}
T {matched segment} -15 -2175 0 1 0.2 0.2 {}
T {tap route to slice 1} -220 -115 0 0 0.2 0.2 {}
T {tap route to slice 2} -220 -255 0 0 0.2 0.2 {}
T {tap route to slice 3} -220 -395 0 0 0.2 0.2 {}
T {tap route to slice 4} -220 -535 0 0 0.2 0.2 {}
T {tap route to slice 5} -220 -675 0 0 0.2 0.2 {}
T {tap route to slice 6} -220 -815 0 0 0.2 0.2 {}
T {tap route to slice 7} -220 -955 0 0 0.2 0.2 {}
T {tap route to slice 8} -220 -1095 0 0 0.2 0.2 {}
T {tap route to slice 9} -220 -1235 0 0 0.2 0.2 {}
T {tap route to slice 10} -220 -1375 0 0 0.2 0.2 {}
T {tap route to slice 11} -220 -1515 0 0 0.2 0.2 {}
T {tap route to slice 12} -220 -1655 0 0 0.2 0.2 {}
T {tap route to slice 13} -220 -1795 0 0 0.2 0.2 {}
T {tap route to slice 14} -220 -1935 0 0 0.2 0.2 {}
T {tap route to slice 15} -220 -2075 0 0 0.2 0.2 {}
N 0 -100 0 -120 {}
N 0 -40 0 0 {}
N 0 -240 0 -260 {}
N 0 -180 0 -140 {}
N 0 -380 0 -400 {}
N 0 -320 0 -280 {}
N 0 -520 0 -540 {}
N 0 -460 0 -420 {}
N 0 -660 0 -680 {}
N 0 -600 0 -560 {}
N 0 -800 0 -820 {}
N 0 -740 0 -700 {}
N 0 -940 0 -960 {}
N 0 -880 0 -840 {}
N 0 -1080 0 -1100 {}
N 0 -1020 0 -980 {}
N 0 -1220 0 -1240 {}
N 0 -1160 0 -1120 {}
N 0 -1360 0 -1380 {}
N 0 -1300 0 -1260 {}
N 0 -1500 0 -1520 {}
N 0 -1440 0 -1400 {}
N 0 -1640 0 -1660 {}
N 0 -1580 0 -1540 {}
N 0 -1780 0 -1800 {}
N 0 -1720 0 -1680 {}
N 0 -1920 0 -1940 {}
N 0 -1860 0 -1820 {}
N 0 -2060 0 -2080 {}
N 0 -2000 0 -1960 {}
N 0 -2200 0 -2240 {}
N 0 -2140 0 -2100 {}
N 0 -120 0 -140 {}
N 0 -140 400 -140 {}
N 0 -120 -300 -120 {}
N -300 -60 -480 -60 {}
N 0 -260 0 -280 {}
N 0 -280 400 -280 {}
N 0 -260 -300 -260 {}
N -300 -200 -480 -200 {}
N 0 -400 0 -420 {}
N 0 -420 400 -420 {}
N 0 -400 -300 -400 {}
N -300 -340 -480 -340 {}
N 0 -540 0 -560 {}
N 0 -560 400 -560 {}
N 0 -540 -300 -540 {}
N -300 -480 -480 -480 {}
N 0 -680 0 -700 {}
N 0 -700 400 -700 {}
N 0 -680 -300 -680 {}
N -300 -620 -480 -620 {}
N 0 -820 0 -840 {}
N 0 -840 400 -840 {}
N 0 -820 -300 -820 {}
N -300 -760 -480 -760 {}
N 0 -960 0 -980 {}
N 0 -980 400 -980 {}
N 0 -960 -300 -960 {}
N -300 -900 -480 -900 {}
N 0 -1100 0 -1120 {}
N 0 -1120 400 -1120 {}
N 0 -1100 -300 -1100 {}
N -300 -1040 -480 -1040 {}
N 0 -1240 0 -1260 {}
N 0 -1260 400 -1260 {}
N 0 -1240 -300 -1240 {}
N -300 -1180 -480 -1180 {}
N 0 -1380 0 -1400 {}
N 0 -1400 400 -1400 {}
N 0 -1380 -300 -1380 {}
N -300 -1320 -480 -1320 {}
N 0 -1520 0 -1540 {}
N 0 -1540 400 -1540 {}
N 0 -1520 -300 -1520 {}
N -300 -1460 -480 -1460 {}
N 0 -1660 0 -1680 {}
N 0 -1680 400 -1680 {}
N 0 -1660 -300 -1660 {}
N -300 -1600 -480 -1600 {}
N 0 -1800 0 -1820 {}
N 0 -1820 400 -1820 {}
N 0 -1800 -300 -1800 {}
N -300 -1740 -480 -1740 {}
N 0 -1940 0 -1960 {}
N 0 -1960 400 -1960 {}
N 0 -1940 -300 -1940 {}
N -300 -1880 -480 -1880 {}
N 0 -2080 0 -2100 {}
N 0 -2100 400 -2100 {}
N 0 -2080 -300 -2080 {}
N -300 -2020 -480 -2020 {}
N -480 -2020 -480 -1880 {}
N -480 -1880 -480 -1740 {}
N -480 -1740 -480 -1600 {}
N -480 -1600 -480 -1460 {}
N -480 -1460 -480 -1320 {}
N -480 -1320 -480 -1180 {}
N -480 -1180 -480 -1040 {}
N -480 -1040 -480 -900 {}
N -480 -900 -480 -760 {}
N -480 -760 -480 -620 {}
N -480 -620 -480 -480 {}
N -480 -480 -480 -340 {}
N -480 -340 -480 -200 {}
N -480 -200 -480 -60 {}
N -480 -60 -480 60 {}
N 0 0 400 0 {}
N 0 -2240 400 -2240 {}
N -560 60 -480 60 {}
C {iopin.sym} 400 -2240 0 0 {name=p1 lab=VREFP}
C {iopin.sym} 400 0 0 0 {name=p2 lab=VREFN}
C {opin.sym} 400 -140 0 0 {name=p3 lab=TAP1}
C {opin.sym} 400 -280 0 0 {name=p4 lab=TAP2}
C {opin.sym} 400 -420 0 0 {name=p5 lab=TAP3}
C {opin.sym} 400 -560 0 0 {name=p6 lab=TAP4}
C {opin.sym} 400 -700 0 0 {name=p7 lab=TAP5}
C {opin.sym} 400 -840 0 0 {name=p8 lab=TAP6}
C {opin.sym} 400 -980 0 0 {name=p9 lab=TAP7}
C {opin.sym} 400 -1120 0 0 {name=p10 lab=TAP8}
C {opin.sym} 400 -1260 0 0 {name=p11 lab=TAP9}
C {opin.sym} 400 -1400 0 0 {name=p12 lab=TAP10}
C {opin.sym} 400 -1540 0 0 {name=p13 lab=TAP11}
C {opin.sym} 400 -1680 0 0 {name=p14 lab=TAP12}
C {opin.sym} 400 -1820 0 0 {name=p15 lab=TAP13}
C {opin.sym} 400 -1960 0 0 {name=p16 lab=TAP14}
C {opin.sym} 400 -2100 0 0 {name=p17 lab=TAP15}
C {iopin.sym} -560 60 0 1 {name=p18 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -70 0 0 {name=R1 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -210 0 0 {name=R2 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=R3 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -490 0 0 {name=R4 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -630 0 0 {name=R5 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -770 0 0 {name=R6 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -910 0 0 {name=R7 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1050 0 0 {name=R8 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1190 0 0 {name=R9 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1330 0 0 {name=R10 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1470 0 0 {name=R11 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1610 0 0 {name=R12 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1750 0 0 {name=R13 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1890 0 0 {name=R14 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -2030 0 0 {name=R15 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -2170 0 0 {name=R16 w=10u l=2.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} -300 -90 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -230 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -370 0 0 {name=C3 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -510 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -650 0 0 {name=C5 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -790 0 0 {name=C6 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -930 0 0 {name=C7 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1070 0 0 {name=C8 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1210 0 0 {name=C9 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1350 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1490 0 0 {name=C11 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1630 0 0 {name=C12 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1770 0 0 {name=C13 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -1910 0 0 {name=C14 model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -300 -2050 0 0 {name=C15 model=cparasitic C=6f spiceprefix=X}
