v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=SP dir=inout}
L 4 -100 -120 -80 -120 {}
T {SP} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=SM dir=inout}
L 4 -100 -100 -80 -100 {}
T {SM} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=SIGN dir=in}
L 4 -100 -80 -80 -80 {}
T {SIGN} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=SIGNB dir=in}
L 4 -100 -60 -80 -60 {}
T {SIGNB} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=MAG0 dir=in}
L 4 -100 -40 -80 -40 {}
T {MAG0} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=MAG1 dir=in}
L 4 -100 -20 -80 -20 {}
T {MAG1} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=MAG2 dir=in}
L 4 -100 0 -80 0 {}
T {MAG2} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=MAG3 dir=in}
L 4 -100 20 -80 20 {}
T {MAG3} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=MAG4 dir=in}
L 4 -100 40 -80 40 {}
T {MAG4} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBN dir=in}
L 4 -100 60 -80 60 {}
T {VBN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRK dir=in}
L 4 -100 80 -80 80 {}
T {TRK} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
L 4 -100 100 -80 100 {}
T {VSS} -75 94 0 0 0.2 0.2 {}
T {@symname} 0 -160 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
