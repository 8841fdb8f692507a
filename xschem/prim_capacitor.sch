v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_capacitor.sch  test cell of two MIM arrays
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 80 -200 200 -200 {lab=C1T}
N 200 -200 200 -130 {lab=C1T}
N 200 -70 200 0 {lab=C1B}
N 200 0 80 0 {lab=C1B}
N 400 -200 520 -200 {lab=C2T}
N 400 -200 400 -130 {lab=C2T}
N 400 -70 400 0 {lab=C2B}
N 400 0 520 0 {lab=C2B}
C {devices/iopin.sym} 80 -200 0 1 {name=p1 lab=C1T}
C {devices/iopin.sym} 80 0 0 1 {name=p2 lab=C1B}
C {devices/iopin.sym} 520 -200 0 0 {name=p3 lab=C2T}
C {devices/iopin.sym} 520 0 0 0 {name=p4 lab=C2B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C1 model=cap_mim_m3_1 W=9.84 L=9.84 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 model=cap_mim_m3_1 W=11.02 L=11.02 MF=4 spiceprefix=X}
