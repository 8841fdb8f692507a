v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* pump_nstack.sym  six nfet_01v8 segments of a mirror finger
* ======================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=D dir=inout}
L 4 0 -80 0 -60 {}
T {D} 5 -58 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
L 4 -60 0 -40 0 {}
T {G} -35 -6 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
L 4 0 60 0 80 {}
T {S} 5 44 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=B dir=inout}
L 4 40 0 60 0 {}
T {B} 35 -6 0 1 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
