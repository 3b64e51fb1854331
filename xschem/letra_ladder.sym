v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -170 80 -170 {}
L 4 -80 170 80 170 {}
L 4 -80 -170 -80 170 {}
L 4 80 -170 80 170 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VREFP dir=inout}
L 4 -100 -30 -80 -30 {}
T {VREFP} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VREFN dir=inout}
L 4 -100 -10 -80 -10 {}
T {VREFN} -75 -16 0 0 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=TAP1 dir=out}
L 4 100 -150 80 -150 {}
T {TAP1} 75 -156 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=TAP2 dir=out}
L 4 100 -130 80 -130 {}
T {TAP2} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=TAP3 dir=out}
L 4 100 -110 80 -110 {}
T {TAP3} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=TAP4 dir=out}
L 4 100 -90 80 -90 {}
T {TAP4} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=TAP5 dir=out}
L 4 100 -70 80 -70 {}
T {TAP5} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=TAP6 dir=out}
L 4 100 -50 80 -50 {}
T {TAP6} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=TAP7 dir=out}
L 4 100 -30 80 -30 {}
T {TAP7} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=TAP8 dir=out}
L 4 100 -10 80 -10 {}
T {TAP8} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=TAP9 dir=out}
L 4 100 10 80 10 {}
T {TAP9} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=TAP10 dir=out}
L 4 100 30 80 30 {}
T {TAP10} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=TAP11 dir=out}
L 4 100 50 80 50 {}
T {TAP11} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=TAP12 dir=out}
L 4 100 70 80 70 {}
T {TAP12} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=TAP13 dir=out}
L 4 100 90 80 90 {}
T {TAP13} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=TAP14 dir=out}
L 4 100 110 80 110 {}
T {TAP14} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=TAP15 dir=out}
L 4 100 130 80 130 {}
T {TAP15} 75 124 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
L 4 -100 10 -80 10 {}
T {VSS} -75 4 0 0 0.2 0.2 {}
T {@symname} 0 -190 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 175 0 0 0.2 0.2 {hcenter=true}
