v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* pump.sym  V_CS charge pump with its loop filter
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
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=in}
L 4 -100 -20 -80 -20 {}
T {IBIAS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=UP dir=in}
L 4 -100 0 -80 0 {}
T {UP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DN dir=in}
L 4 -100 20 -80 20 {}
T {DN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VCS dir=out}
L 4 80 0 100 0 {}
T {VCS} 75 -6 0 1 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
