v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VIN dir=in}
L 4 -100 -50 -80 -50 {}
T {VIN} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TAP dir=in}
L 4 -100 -30 -80 -30 {}
T {TAP} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IN dir=out}
L 4 100 -10 80 -10 {}
T {IN} 75 -16 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TM dir=in}
L 4 -100 -10 -80 -10 {}
T {TM} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TMB dir=in}
L 4 -100 10 -80 10 {}
T {TMB} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
