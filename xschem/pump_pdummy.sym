v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* pump_pdummy.sym  dummy pump mirror finger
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
B 5 -2.5 77.5 2.5 82.5 {name=S dir=inout}
L 4 0 60 0 80 {}
T {S} 5 44 0 0 0.2 0.2 {}
T {@symname} -40 -80 0 0 0.2 0.2 {}
T {@name} 45 -60 0 0 0.2 0.2 {}
