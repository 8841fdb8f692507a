v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_capacitor.sym  symbol of the MIM array test cell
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
B 5 -102.5 -42.5 -97.5 -37.5 {name=C1T dir=inout}
L 4 -100 -40 -80 -40 {}
T {C1T} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=C1B dir=inout}
L 4 -100 40 -80 40 {}
T {C1B} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=C2T dir=inout}
L 4 80 -40 100 -40 {}
T {C2T} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=C2B dir=inout}
L 4 80 40 100 40 {}
T {C2B} 75 34 0 1 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
