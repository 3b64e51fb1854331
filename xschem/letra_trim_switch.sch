v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch from VIN in normal mode, shunt to the slice tap in trim mode} -360 -260 0 0 0.35 0.35 {}
T {small, so little charge on VIN,
and still passes 1.8 V at 3.135 V} 140 -60 0 0 0.2 0.2 {}
T {ties the input to its own tap in trim mode} 140 70 0 0 0.2 0.2 {}
N -360 -160 20 -160 {}
N 20 -160 20 -110 {}
N -360 -80 -20 -80 {}
N 20 -80 120 -80 {}
N 120 -80 120 80 {}
N 20 80 120 80 {}
N 120 80 120 200 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 0 440 0 {}
N -360 80 -20 80 {}
N 20 110 20 140 {}
N -360 140 20 140 {}
N -360 200 120 200 {}
C {ipin.sym} -360 -160 0 0 {name=p1 lab=VIN}
C {ipin.sym} -360 140 0 0 {name=p2 lab=TAP}
C {opin.sym} 440 0 0 0 {name=p3 lab=IN}
C {ipin.sym} -360 80 0 0 {name=p4 lab=TM}
C {ipin.sym} -360 -80 0 0 {name=p5 lab=TMB}
C {iopin.sym} -360 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=SS
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=SH
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
