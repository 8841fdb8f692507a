v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -240 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 -200 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 40 -160 0 0 {name=p3 lab=VP}
C {devices/iopin.sym} 40 -120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 40 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=VP}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l5 lab=A}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=VP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=B}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l13 lab=B}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l16 lab=VSS}
