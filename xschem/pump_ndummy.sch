v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* pump_ndummy.sch  six nfet_01v8 dummy segments, all on one net
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 140 -40 140 -440 {lab=S}
N 140 20 140 -40 {lab=S}
N 140 20 300 20 {lab=S}
N 220 -470 220 -10 {lab=S}
N 220 -10 220 20 {lab=S}
N 140 20 220 20 {lab=S}
N 140 -40 180 -40 {lab=S}
N 140 -120 180 -120 {lab=S}
N 140 -200 180 -200 {lab=S}
N 140 -280 180 -280 {lab=S}
N 140 -360 180 -360 {lab=S}
N 140 -440 180 -440 {lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M1 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=M2 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M3 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=M4 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -360 0 0 {name=M5 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=M6 L=10 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} 300 20 0 0 {name=p1 lab=S}
