v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* pump_nstack.sch  six nfet_01v8 segments in series, one mirror finger
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 220 -470 220 -500 {lab=D}
N 220 -500 300 -500 {lab=D}
N 220 -10 220 20 {lab=S}
N 220 20 300 20 {lab=S}
N 220 -70 220 -90 {}
N 220 -150 220 -170 {}
N 220 -230 220 -250 {}
N 220 -310 220 -330 {}
N 220 -390 220 -410 {}
N 60 -240 140 -240 {lab=G}
N 140 -40 140 -440 {lab=G}
N 140 -40 180 -40 {lab=G}
N 140 -120 180 -120 {lab=G}
N 140 -200 180 -200 {lab=G}
N 140 -280 180 -280 {lab=G}
N 140 -360 180 -360 {lab=G}
N 140 -440 180 -440 {lab=G}
N 260 -40 260 -440 {lab=B}
N 260 -240 340 -240 {lab=B}
N 220 -40 260 -40 {lab=B}
N 220 -120 260 -120 {lab=B}
N 220 -200 260 -200 {lab=B}
N 220 -280 260 -280 {lab=B}
N 220 -360 260 -360 {lab=B}
N 220 -440 260 -440 {lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M1 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=M2 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=M4 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=M5 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=M6 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} 300 -500 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 60 -240 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 300 20 0 0 {name=p3 lab=S}
C {devices/iopin.sym} 340 -240 0 0 {name=p4 lab=B}
