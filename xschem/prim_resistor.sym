v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_resistor.sym  symbol of the serpentine resistor test cell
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
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=R1A dir=inout}
L 4 -100 -40 -80 -40 {}
T {R1A} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=R1B dir=inout}
L 4 80 -40 100 -40 {}
T {R1B} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=R2A dir=inout}
L 4 -100 0 -80 0 {}
T {R2A} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=R2B dir=inout}
L 4 80 0 100 0 {}
T {R2B} 75 -6 0 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
