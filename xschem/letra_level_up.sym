v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
L 4 -100 -20 -80 -20 {}
T {IN} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
L 4 100 -20 80 -20 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTB dir=out}
L 4 100 20 80 20 {}
T {OUTB} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCAS dir=in}
L 4 -100 20 -80 20 {}
T {VCAS} -75 14 0 0 0.2 0.2 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VDDA dir=inout}
L 4 20 -80 20 -60 {}
T {VDDA} 20 -55 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDL dir=inout}
L 4 -20 -80 -20 -60 {}
T {VDDL} -20 -55 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 10 65 0 0 0.2 0.2 {}
