v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_switch.sch  test cell of the NMOS injection switch
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 80 -160 180 -160 {lab=G}
N 180 -160 180 -80 {lab=G}
N 180 -80 380 -80 {lab=G}
N 380 -80 380 -160 {lab=G}
N 220 -190 220 -240 {lab=D}
N 420 -190 420 -240 {lab=D}
N 220 -240 420 -240 {lab=D}
N 420 -240 560 -240 {lab=D}
N 220 -130 220 -100 {lab=VSS}
N 220 -100 220 -40 {lab=VSS}
N 220 -160 330 -160 {lab=VSS}
N 330 -160 330 -100 {lab=VSS}
N 330 -100 220 -100 {lab=VSS}
N 420 -130 420 -100 {lab=VSS}
N 420 -100 420 -40 {lab=VSS}
N 420 -160 530 -160 {lab=VSS}
N 530 -160 530 -100 {lab=VSS}
N 530 -100 420 -100 {lab=VSS}
N 80 -40 220 -40 {lab=VSS}
N 220 -40 420 -40 {lab=VSS}
C {devices/iopin.sym} 560 -240 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 80 -160 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 80 -40 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
