v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tools/typeout_xschem.py from xschem/netlists/trim_switch.spice} -200 -260 0 0 0.3 0.3 {}
T {series switch from VIN in normal mode, shunt to the slice tap in trim mode} -200 -230 0 0 0.25 0.25 {}
C {ipin.sym} -160 0 0 0 {name=p1 lab=VIN}
C {ipin.sym} -160 40 0 0 {name=p2 lab=TAP}
C {opin.sym} -160 80 0 0 {name=p3 lab=IN}
C {ipin.sym} -160 120 0 0 {name=p4 lab=TM}
C {ipin.sym} -160 160 0 0 {name=p5 lab=TMB}
C {iopin.sym} -160 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=SS w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TMB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {small, so little charge on VIN, and still passes 1.8 V at 3.135 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=SH w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=TM}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=TAP}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
T {ties the input to its own tap in trim mode} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=CV C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=VSS}
T {tee from the column} 760 40 0 0 0.2 0.2 {}
