v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock buffers from the level-shifted CLK to the column clocks} -1300 -1140 0 0 0.35 0.35 {}
T {cascode bias} -1090 -740 0 0 0.25 0.25 {}
T {CLKL path} -380 -1045 0 0 0.25 0.25 {}
T {CLKLB path} -380 -685 0 0 0.25 0.25 {}
T {TRK path} -380 -325 0 0 0.25 0.25 {}
T {CLKSB path} -380 35 0 0 0.25 0.25 {}
T {equalize pulse} -380 395 0 0 0.25 0.25 {}
T {VCAS near 1.74 V, so the
shifter cascodes get 0.6 V
more overdrive than from VDDL} -1080 -650 0 0 0.2 0.2 {}
T {with XRC1, 34 uA
from VDDA} -1090 -390 0 0 0.2 0.2 {}
T {holds VCAS against
the cascode gate kicks} -890 -390 0 0 0.2 0.2 {}
T {LB falls fast at
the deciding edge} -670 -790 0 0 0.2 0.2 {}
T {CLKL path,
first stage} -305 -985 0 0 0.2 0.2 {}
T {fan-out
near 3} -25 -985 0 0 0.2 0.2 {}
T {fifteen track switches
and the column,
about 0.25 pF} 255 -985 0 0 0.2 0.2 {}
T {fifteen track switches
and the column} 255 -835 0 0 0.2 0.2 {}
T {CLKLB and CLKSB
paths, first stage} -305 -625 0 0 0.2 0.2 {}
T {fifteen latch switches
and the column, one
stage fewer than CLKL,
so the latch pair takes
the tail as the track
pair lets go} -25 -625 0 0 0.2 0.2 {}
T {fifteen latch switches
and the column} -25 -475 0 0 0.2 0.2 {}
T {thirty trim connect
switches, opened as the
track switch lets go,
so the trim acts up to
the deciding edge} -305 -265 0 0 0.2 0.2 {}
T {thirty trim connect
switches and the column} -305 -115 0 0 0.2 0.2 {}
T {sense clock, two stages
after the latch clock} -305 95 0 0 0.2 0.2 {}
T {sense clock delay} -305 245 0 0 0.2 0.2 {}
T {sense clock
delay} -25 95 0 0 0.2 0.2 {}
T {fifteen sense stages
and the column} 255 95 0 0 0.2 0.2 {}
T {drives the
delay RC} -305 455 0 0 0.2 0.2 {}
T {10.6k with XCD sets the
equalize pulse near 0.5 ns} -200 470 0 0 0.2 0.2 {}
T {about 25 fF} 10 680 0 0 0.2 0.2 {}
T {squares the
slow edge} 255 455 0 0 0.2 0.2 {}
T {N2 inverted
and late} 535 455 0 0 0.2 0.2 {}
T {NAND} 815 455 0 0 0.2 0.2 {}
T {NAND of N2 and
its late complement} 1015 455 0 0 0.2 0.2 {}
T {NAND series device} 815 600 0 0 0.2 0.2 {}
T {NAND series device} 815 700 0 0 0.2 0.2 {}
T {thirty equalize switches
and the column} 1295 455 0 0 0.2 0.2 {}
T {latch clock along
the column} 1450 -770 0 0 0.2 0.2 {}
T {complement along
the column} 1450 -410 0 0 0.2 0.2 {}
T {trim connect along
the column} 1450 -50 0 0 0.2 0.2 {}
T {sense clock along
the column} 1450 310 0 0 0.2 0.2 {}
T {equalize along
the column} 1450 670 0 0 0.2 0.2 {}
N -1300 -1000 -660 -1000 {}
N -660 -1000 -400 -1000 {}
N -400 -1000 -320 -1000 {}
N -320 -1000 -120 -1000 {}
N -120 -1000 -40 -1000 {}
N -40 -1000 160 -1000 {}
N 160 -1000 240 -1000 {}
N -660 -1000 -660 -960 {}
N -1300 -960 -700 -960 {}
N -1300 -900 -780 -900 {}
N -580 -900 -540 -900 {}
N -580 -860 -480 -860 {}
N -680 -800 -680 820 {}
N -1100 -630 -1100 -680 {}
N -1100 -570 -1100 -520 {}
N -1100 -520 -1100 -470 {}
N -1100 -520 -900 -520 {}
N -900 -520 -900 -470 {}
N -900 -520 -840 -520 {}
N -840 -520 -840 -860 {}
N -840 -860 -780 -860 {}
N -1100 -410 -1100 820 {}
N -900 -410 -900 820 {}
N -400 -1000 -400 -940 {}
N -400 -910 -320 -910 {}
N -320 -910 -320 -1000 {}
N -400 -880 -400 -860 {}
N -400 -860 -400 -840 {}
N -400 -780 -400 -720 {}
N -400 -810 -320 -810 {}
N -320 -810 -320 -720 {}
N -440 -910 -480 -910 {}
N -480 -910 -480 -860 {}
N -480 -860 -480 -810 {}
N -480 -810 -440 -810 {}
N -120 -1000 -120 -940 {}
N -120 -910 -40 -910 {}
N -40 -910 -40 -1000 {}
N -120 -880 -120 -860 {}
N -120 -860 -120 -840 {}
N -120 -780 -120 -720 {}
N -120 -810 -40 -810 {}
N -40 -810 -40 -720 {}
N -160 -910 -200 -910 {}
N -200 -910 -200 -860 {}
N -200 -860 -200 -810 {}
N -200 -810 -160 -810 {}
N 160 -1000 160 -940 {}
N 160 -910 240 -910 {}
N 240 -910 240 -1000 {}
N 160 -880 160 -860 {}
N 160 -860 160 -840 {}
N 160 -780 160 -720 {}
N 160 -810 240 -810 {}
N 240 -810 240 -720 {}
N 120 -910 80 -910 {}
N 80 -910 80 -860 {}
N 80 -860 80 -810 {}
N 80 -810 120 -810 {}
N -400 -860 -200 -860 {}
N -120 -860 80 -860 {}
N 160 -860 1440 -860 {}
N 1440 -860 1560 -860 {}
N 1440 -860 1440 -840 {}
N 1440 -780 1440 -720 {}
N -520 -720 -400 -720 {}
N -400 -720 -320 -720 {}
N -320 -720 -120 -720 {}
N -120 -720 -40 -720 {}
N -40 -720 160 -720 {}
N 160 -720 240 -720 {}
N 240 -720 1440 -720 {}
N -400 -640 -400 -580 {}
N -400 -550 -320 -550 {}
N -320 -550 -320 -640 {}
N -400 -520 -400 -500 {}
N -400 -500 -400 -480 {}
N -400 -420 -400 -360 {}
N -400 -450 -320 -450 {}
N -320 -450 -320 -360 {}
N -440 -550 -480 -550 {}
N -480 -550 -480 -500 {}
N -480 -500 -480 -450 {}
N -480 -450 -440 -450 {}
N -120 -640 -120 -580 {}
N -120 -550 -40 -550 {}
N -40 -550 -40 -640 {}
N -120 -520 -120 -500 {}
N -120 -500 -120 -480 {}
N -120 -420 -120 -360 {}
N -120 -450 -40 -450 {}
N -40 -450 -40 -360 {}
N -160 -550 -200 -550 {}
N -200 -550 -200 -500 {}
N -200 -500 -200 -450 {}
N -200 -450 -160 -450 {}
N -540 -500 -480 -500 {}
N -400 -500 -200 -500 {}
N -120 -500 1440 -500 {}
N 1440 -500 1560 -500 {}
N 1440 -500 1440 -480 {}
N 1440 -420 1440 -360 {}
N -520 -640 -400 -640 {}
N -400 -640 -320 -640 {}
N -320 -640 -120 -640 {}
N -120 -640 -40 -640 {}
N -520 -360 -400 -360 {}
N -400 -360 -320 -360 {}
N -320 -360 -120 -360 {}
N -120 -360 -40 -360 {}
N -40 -360 1440 -360 {}
N -400 -280 -400 -220 {}
N -400 -190 -320 -190 {}
N -320 -190 -320 -280 {}
N -400 -160 -400 -140 {}
N -400 -140 -400 -120 {}
N -400 -60 -400 0 {}
N -400 -90 -320 -90 {}
N -320 -90 -320 0 {}
N -440 -190 -480 -190 {}
N -480 -190 -480 -140 {}
N -480 -140 -480 -90 {}
N -480 -90 -440 -90 {}
N -540 -140 -480 -140 {}
N -400 -140 1440 -140 {}
N 1440 -140 1560 -140 {}
N 1440 -140 1440 -120 {}
N 1440 -60 1440 0 {}
N -520 -280 -400 -280 {}
N -400 -280 -320 -280 {}
N -520 0 -400 0 {}
N -400 0 -320 0 {}
N -320 0 1440 0 {}
N -400 80 -400 140 {}
N -400 170 -320 170 {}
N -320 170 -320 80 {}
N -400 200 -400 220 {}
N -400 220 -400 240 {}
N -400 300 -400 360 {}
N -400 270 -320 270 {}
N -320 270 -320 360 {}
N -440 170 -480 170 {}
N -480 170 -480 220 {}
N -480 220 -480 270 {}
N -480 270 -440 270 {}
N -120 80 -120 140 {}
N -120 170 -40 170 {}
N -40 170 -40 80 {}
N -120 200 -120 220 {}
N -120 220 -120 240 {}
N -120 300 -120 360 {}
N -120 270 -40 270 {}
N -40 270 -40 360 {}
N -160 170 -200 170 {}
N -200 170 -200 220 {}
N -200 220 -200 270 {}
N -200 270 -160 270 {}
N 160 80 160 140 {}
N 160 170 240 170 {}
N 240 170 240 80 {}
N 160 200 160 220 {}
N 160 220 160 240 {}
N 160 300 160 360 {}
N 160 270 240 270 {}
N 240 270 240 360 {}
N 120 170 80 170 {}
N 80 170 80 220 {}
N 80 220 80 270 {}
N 80 270 120 270 {}
N -540 220 -480 220 {}
N -400 220 -200 220 {}
N -120 220 80 220 {}
N 160 220 1440 220 {}
N 1440 220 1560 220 {}
N 1440 220 1440 240 {}
N 1440 300 1440 360 {}
N -520 80 -400 80 {}
N -400 80 -320 80 {}
N -320 80 -120 80 {}
N -120 80 -40 80 {}
N -40 80 160 80 {}
N 160 80 240 80 {}
N -520 360 -400 360 {}
N -400 360 -320 360 {}
N -320 360 -120 360 {}
N -120 360 -40 360 {}
N -40 360 160 360 {}
N 160 360 240 360 {}
N 240 360 1440 360 {}
N -400 440 -400 500 {}
N -400 530 -320 530 {}
N -320 530 -320 440 {}
N -400 560 -400 580 {}
N -400 580 -400 600 {}
N -400 660 -400 820 {}
N -400 630 -320 630 {}
N -320 630 -320 820 {}
N -440 530 -480 530 {}
N -480 530 -480 580 {}
N -480 580 -480 630 {}
N -480 630 -440 630 {}
N -540 580 -480 580 {}
N -400 580 -130 580 {}
N -70 580 0 580 {}
N 0 580 80 580 {}
N 0 580 0 600 {}
N 0 660 0 820 {}
N 160 440 160 500 {}
N 160 530 240 530 {}
N 240 530 240 440 {}
N 160 560 160 580 {}
N 160 580 160 600 {}
N 160 660 160 820 {}
N 160 630 240 630 {}
N 240 630 240 820 {}
N 120 530 80 530 {}
N 80 530 80 580 {}
N 80 580 80 630 {}
N 80 630 120 630 {}
N 160 580 360 580 {}
N 440 440 440 500 {}
N 440 530 520 530 {}
N 520 530 520 440 {}
N 440 560 440 580 {}
N 440 580 440 600 {}
N 440 660 440 820 {}
N 440 630 520 630 {}
N 520 630 520 820 {}
N 400 530 360 530 {}
N 360 530 360 580 {}
N 360 580 360 630 {}
N 360 630 400 630 {}
N 440 580 600 580 {}
N 680 530 600 530 {}
N 600 530 600 580 {}
N 600 580 600 730 {}
N 600 730 680 730 {}
N 680 630 650 630 {}
N 720 440 720 500 {}
N 720 530 800 530 {}
N 800 530 800 440 {}
N 720 560 720 580 {}
N 720 580 720 600 {}
N 720 660 720 700 {}
N 720 760 720 820 {}
N 720 630 800 630 {}
N 720 730 800 730 {}
N 800 630 800 730 {}
N 800 730 800 820 {}
N 720 580 920 580 {}
N 920 580 1120 580 {}
N 920 440 920 500 {}
N 920 530 1000 530 {}
N 1000 530 1000 440 {}
N 920 560 920 580 {}
N 880 530 850 530 {}
N 1200 440 1200 500 {}
N 1200 530 1280 530 {}
N 1280 530 1280 440 {}
N 1200 560 1200 580 {}
N 1200 580 1200 600 {}
N 1200 660 1200 820 {}
N 1200 630 1280 630 {}
N 1280 630 1280 820 {}
N 1160 530 1120 530 {}
N 1120 530 1120 580 {}
N 1120 580 1120 630 {}
N 1120 630 1160 630 {}
N 1200 580 1440 580 {}
N 1440 580 1560 580 {}
N 1440 580 1440 600 {}
N 1440 660 1440 820 {}
N -520 440 -400 440 {}
N -400 440 -320 440 {}
N -320 440 160 440 {}
N 160 440 240 440 {}
N 240 440 440 440 {}
N 440 440 520 440 {}
N 520 440 720 440 {}
N 720 440 800 440 {}
N 800 440 920 440 {}
N 920 440 1000 440 {}
N 1000 440 1200 440 {}
N 1200 440 1280 440 {}
N -1300 820 -1100 820 {}
N -1100 820 -900 820 {}
N -900 820 -680 820 {}
N -680 820 -400 820 {}
N -400 820 -320 820 {}
N -320 820 0 820 {}
N 0 820 160 820 {}
N 160 820 240 820 {}
N 240 820 440 820 {}
N 440 820 520 820 {}
N 520 820 720 820 {}
N 720 820 800 820 {}
N 800 820 1200 820 {}
N 1200 820 1280 820 {}
N 1280 820 1440 820 {}
C {ipin.sym} -1300 -900 0 0 {name=p1 lab=CLK}
C {opin.sym} 1560 -860 0 0 {name=p2 lab=CLKL}
C {opin.sym} 1560 -500 0 0 {name=p3 lab=CLKLB}
C {opin.sym} 1560 220 0 0 {name=p4 lab=CLKSB}
C {opin.sym} 1560 580 0 0 {name=p5 lab=EQU}
C {opin.sym} 1560 -140 0 0 {name=p6 lab=TRK}
C {iopin.sym} -1300 -1000 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -1300 -960 0 1 {name=p8 lab=VDDL}
C {iopin.sym} -1300 820 0 1 {name=p9 lab=VSS}
C {letra_level_up.sym} -680 -880 0 0 {name=XLU}
C {sg13g2_pr/rppd.sym} -1100 -600 0 1 {name=RC1
w=0.5u
l=90u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -1100 -440 0 1 {name=RC2
w=0.5u
l=100u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -900 -440 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -910 0 0 {name=P1
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -810 0 0 {name=N1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -910 0 0 {name=P2
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -810 0 0 {name=N2
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -910 0 0 {name=P3
l=0.45u
w=48u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -810 0 0 {name=N3
l=0.45u
w=24u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -550 0 0 {name=P4
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -450 0 0 {name=N4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 -550 0 0 {name=P5
l=0.45u
w=32u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 -450 0 0 {name=N5
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -190 0 0 {name=P7
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -90 0 0 {name=N7
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 170 0 0 {name=P14
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 270 0 0 {name=N14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -140 170 0 0 {name=P15
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 270 0 0 {name=N15
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 170 0 0 {name=P16
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 270 0 0 {name=N16
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 530 0 0 {name=P8
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 630 0 0 {name=N8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -100 580 3 0 {name=RD
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 0 630 0 0 {name=CD
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 530 0 0 {name=P9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 630 0 0 {name=N9
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 530 0 0 {name=P10
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 630 0 0 {name=N10
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 530 0 0 {name=P11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 530 0 0 {name=P12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 630 0 0 {name=N11
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 730 0 0 {name=N12
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 530 0 0 {name=P13
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 630 0 0 {name=N13
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1440 -810 0 0 {name=CL model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -450 0 0 {name=CB model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 270 0 0 {name=CS model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 630 0 0 {name=CE model=cparasitic C=60f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1440 -90 0 0 {name=CT model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} -1100 -680 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -540 -900 0 1 {name=l2 sig_type=std_logic lab=L}
C {lab_wire.sym} -1000 -520 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {lab_wire.sym} -520 -860 0 0 {name=l4 sig_type=std_logic lab=LB}
C {lab_wire.sym} -300 -860 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_wire.sym} -20 -860 0 0 {name=l6 sig_type=std_logic lab=N2}
C {lab_wire.sym} -300 -500 0 0 {name=l7 sig_type=std_logic lab=M1}
C {lab_wire.sym} -300 220 0 0 {name=l8 sig_type=std_logic lab=S1}
C {lab_wire.sym} -20 220 0 0 {name=l9 sig_type=std_logic lab=S2}
C {lab_wire.sym} -220 580 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_wire.sym} 40 580 0 0 {name=l11 sig_type=std_logic lab=D2}
C {lab_wire.sym} 260 580 0 0 {name=l12 sig_type=std_logic lab=D3}
C {lab_wire.sym} 560 580 0 0 {name=l13 sig_type=std_logic lab=D4}
C {lab_wire.sym} 860 580 0 0 {name=l14 sig_type=std_logic lab=E0}
C {lab_wire.sym} 720 680 1 0 {name=l15 sig_type=std_logic lab=E1}
C {lab_pin.sym} -520 -720 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 -640 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 -360 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 -280 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 80 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -520 360 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 440 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -540 -500 0 0 {name=l24 sig_type=std_logic lab=LB}
C {lab_pin.sym} -540 -140 0 0 {name=l25 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} -540 220 0 0 {name=l26 sig_type=std_logic lab=M1}
C {lab_pin.sym} -540 580 0 0 {name=l27 sig_type=std_logic lab=N2}
C {lab_pin.sym} 650 630 0 0 {name=l28 sig_type=std_logic lab=N2}
C {lab_pin.sym} 850 530 0 0 {name=l29 sig_type=std_logic lab=N2}
