v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=in}
L 4 -100 -40 -80 -40 {}
T {IBIAS} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBP dir=out}
L 4 100 -20 80 -20 {}
T {VBP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
L 4 100 0 80 0 {}
T {VBN} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDDA dir=inout}
L 4 -100 -20 -80 -20 {}
T {VDDA} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDL dir=inout}
L 4 -100 0 -80 0 {}
T {VDDL} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {@symname} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
