v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* ilro_load.sym  symbol of the stage loads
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
B 5 -102.5 -42.5 -97.5 -37.5 {name=OUTP dir=in}
L 4 -100 -40 -80 -40 {}
T {OUTP} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUTN dir=in}
L 4 -100 -20 -80 -20 {}
T {OUTN} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
L 4 -100 0 -80 0 {}
T {VBP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GP dir=in}
L 4 -100 20 -80 20 {}
T {GP} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GN dir=in}
L 4 -100 40 -80 40 {}
T {GN} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=YP dir=out}
L 4 80 -40 100 -40 {}
T {YP} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=YN dir=out}
L 4 80 -20 100 -20 {}
T {YN} 75 -26 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
