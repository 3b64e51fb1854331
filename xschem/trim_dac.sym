v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=SP dir=inout}
L 4 -100 -110 -80 -110 {}
T {SP} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=SM dir=inout}
L 4 -100 -90 -80 -90 {}
T {SM} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=SIGN dir=in}
L 4 -100 -70 -80 -70 {}
T {SIGN} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SIGNB dir=in}
L 4 -100 -50 -80 -50 {}
T {SIGNB} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=MAG0 dir=in}
L 4 -100 -30 -80 -30 {}
T {MAG0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=MAG1 dir=in}
L 4 -100 -10 -80 -10 {}
T {MAG1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=MAG2 dir=in}
L 4 -100 10 -80 10 {}
T {MAG2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=MAG3 dir=in}
L 4 -100 30 -80 30 {}
T {MAG3} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=MAG4 dir=in}
L 4 -100 50 -80 50 {}
T {MAG4} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=VBN dir=in}
L 4 -100 70 -80 70 {}
T {VBN} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=VSS dir=inout}
L 4 -100 90 -80 90 {}
T {VSS} -75 84 0 0 0.2 0.2 {}
T {@symname} 0 -150 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
