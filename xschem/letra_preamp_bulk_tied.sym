v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IN dir=in}
L 4 -100 -50 -80 -50 {}
T {IN} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TAP dir=in}
L 4 -100 -30 -80 -30 {}
T {TAP} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
L 4 100 -20 80 -20 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTM dir=out}
L 4 100 0 80 0 {}
T {OUTM} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VBP dir=in}
L 4 -100 -10 -80 -10 {}
T {VBP} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDA dir=inout}
L 4 -100 10 -80 10 {}
T {VDDA} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
