v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -160 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 40 -120 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l1 lab=D}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 -160 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l5 lab=D}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l8 lab=VSS}
