v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* slicer.sym  symbol of the R1C1 pulse slicer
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
B 5 -102.5 -22.5 -97.5 -17.5 {name=B dir=in}
L 4 -100 -20 -80 -20 {}
T {B} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INJ_EN dir=in}
L 4 -100 20 -80 20 {}
T {INJ_EN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=INJP dir=out}
L 4 80 -20 100 -20 {}
T {INJP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=INJN dir=out}
L 4 80 20 100 20 {}
T {INJN} 75 14 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
