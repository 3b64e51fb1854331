v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
L 4 -100 -80 -80 -80 {}
T {INP} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INM dir=in}
L 4 -100 -60 -80 -60 {}
T {INM} -75 -66 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SP dir=out}
L 4 100 -20 80 -20 {}
T {SP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=SM dir=out}
L 4 100 0 80 0 {}
T {SM} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CLKL dir=in}
L 4 -100 -40 -80 -40 {}
T {CLKL} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLKLB dir=in}
L 4 -100 -20 -80 -20 {}
T {CLKLB} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EQU dir=in}
L 4 -100 0 -80 0 {}
T {EQU} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in}
L 4 -100 20 -80 20 {}
T {VBP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDA dir=inout}
L 4 -100 40 -80 40 {}
T {VDDA} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 4 -100 60 -80 60 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
