v {xschem version=3.4.7 file_version=1.2}
K {type=diode
format="@spiceprefix@name @pinlist ddnwpsub w=@w l=@l"
template="name=D1 w=10u l=10u spiceprefix=X"
}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 5 10 5 {}
L 4 -10 -5 10 -5 {}
L 4 0 5 -10 -5 {}
L 4 0 5 10 -5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=NWell dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=bn dir=inout}
T {@name} 15 -15 0 0 0.2 0.2 {}
T {ddnwpsub w=@w l=@l} 15 0 0 0 0.2 0.2 {}
