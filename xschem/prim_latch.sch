v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_latch.sch  test cell of the cross-coupled latch pair
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 320 -260 320 -200 {lab=B}
N 320 -200 320 -100 {lab=B}
N 440 -260 440 -160 {lab=A}
N 440 -160 440 -100 {lab=A}
N 320 -200 480 -200 {lab=B}
N 440 -160 280 -160 {lab=A}
N 280 -230 280 -180 {lab=A}
N 280 -180 280 -160 {lab=A}
N 280 -160 280 -130 {lab=A}
N 480 -230 480 -200 {lab=B}
N 480 -200 480 -180 {lab=B}
N 480 -180 480 -130 {lab=B}
N 100 -180 280 -180 {lab=A}
N 480 -180 660 -180 {lab=B}
N 280 -290 280 -340 {lab=VP}
N 480 -290 480 -340 {lab=VP}
N 100 -340 280 -340 {lab=VP}
N 280 -340 480 -340 {lab=VP}
N 280 -260 150 -260 {lab=VDD}
N 480 -260 610 -260 {lab=VDD}
N 610 -260 610 -400 {lab=VDD}
N 610 -400 660 -400 {lab=VDD}
N 280 -70 280 -20 {lab=VSS}
N 480 -70 480 -20 {lab=VSS}
N 280 -100 150 -100 {lab=VSS}
N 150 -100 150 -20 {lab=VSS}
N 480 -100 610 -100 {lab=VSS}
N 610 -100 610 -20 {lab=VSS}
N 100 -20 150 -20 {lab=VSS}
N 150 -20 280 -20 {lab=VSS}
N 280 -20 480 -20 {lab=VSS}
N 480 -20 610 -20 {lab=VSS}
C {devices/iopin.sym} 100 -180 0 1 {name=p1 lab=A}
C {devices/iopin.sym} 660 -180 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 100 -340 0 1 {name=p3 lab=VP}
C {devices/iopin.sym} 660 -400 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 100 -20 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 1 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 1 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 460 -260 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 150 -260 0 0 {name=l1 sig_type=std_logic lab=VDD}
