v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_guard.sch  test cell of a device in its guard ring
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 80 -160 180 -160 {lab=G}
N 220 -190 220 -240 {lab=D}
N 220 -240 380 -240 {lab=D}
N 220 -130 220 -80 {lab=S}
N 220 -80 80 -80 {lab=S}
N 220 -160 330 -160 {lab=VSS}
N 330 -160 330 -20 {lab=VSS}
N 330 -20 380 -20 {lab=VSS}
C {devices/iopin.sym} 380 -240 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 80 -160 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 80 -80 0 1 {name=p3 lab=S}
C {devices/iopin.sym} 380 -20 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M1 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
