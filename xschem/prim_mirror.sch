v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_mirror.sch  test cell of the interdigitated current mirror
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 60 -240 500 -240 {}
N 100 -240 100 -90 {}
N 100 -90 1580 -90 {}
N 640 -240 1620 -240 {}
N 1620 -240 1860 -240 {}
N 60 -40 1760 -40 {}
N 220 -130 220 -40 {}
N 220 -160 250 -160 {}
N 180 -160 180 -210 {}
N 180 -210 220 -210 {}
N 220 -190 220 -210 {}
N 220 -210 250 -210 {}
N 250 -210 250 -110 {}
N 250 -110 220 -110 {}
N 360 -130 360 -40 {}
N 360 -160 390 -160 {}
N 390 -160 390 -110 {}
N 390 -110 360 -110 {}
N 320 -160 320 -90 {}
N 360 -190 360 -240 {}
N 500 -130 500 -40 {}
N 500 -160 530 -160 {}
N 530 -160 530 -110 {}
N 530 -110 500 -110 {}
N 460 -160 460 -90 {}
N 500 -190 500 -240 {}
N 640 -130 640 -40 {}
N 640 -160 670 -160 {}
N 670 -160 670 -110 {}
N 670 -110 640 -110 {}
N 600 -160 600 -90 {}
N 640 -190 640 -240 {}
N 780 -130 780 -40 {}
N 780 -160 810 -160 {}
N 810 -160 810 -110 {}
N 810 -110 780 -110 {}
N 740 -160 740 -90 {}
N 780 -190 780 -240 {}
N 920 -130 920 -40 {}
N 920 -160 950 -160 {}
N 950 -160 950 -110 {}
N 950 -110 920 -110 {}
N 880 -160 880 -90 {}
N 920 -190 920 -240 {}
N 1060 -130 1060 -40 {}
N 1060 -160 1090 -160 {}
N 1090 -160 1090 -110 {}
N 1090 -110 1060 -110 {}
N 1020 -160 1020 -90 {}
N 1060 -190 1060 -240 {}
N 1200 -130 1200 -40 {}
N 1200 -160 1230 -160 {}
N 1230 -160 1230 -110 {}
N 1230 -110 1200 -110 {}
N 1160 -160 1160 -90 {}
N 1200 -190 1200 -240 {}
N 1340 -130 1340 -40 {}
N 1340 -160 1370 -160 {}
N 1370 -160 1370 -110 {}
N 1370 -110 1340 -110 {}
N 1300 -160 1300 -90 {}
N 1340 -190 1340 -240 {}
N 1480 -130 1480 -40 {}
N 1480 -160 1510 -160 {}
N 1510 -160 1510 -110 {}
N 1510 -110 1480 -110 {}
N 1440 -160 1440 -90 {}
N 1480 -190 1480 -240 {}
N 1620 -130 1620 -40 {}
N 1620 -160 1650 -160 {}
N 1650 -160 1650 -110 {}
N 1650 -110 1620 -110 {}
N 1580 -160 1580 -90 {}
N 1620 -190 1620 -240 {}
N 1760 -130 1760 -40 {}
N 1760 -160 1790 -160 {}
N 1720 -160 1720 -210 {}
N 1720 -210 1760 -210 {}
N 1760 -190 1760 -210 {}
N 1760 -210 1790 -210 {}
N 1790 -210 1790 -110 {}
N 1790 -110 1760 -110 {}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 1860 -240 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 60 -40 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MD1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 0 {name=MA1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=MA2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -160 0 0 {name=MB1 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=MB2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MB3 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -160 0 0 {name=MB4 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -160 0 0 {name=MB5 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -160 0 0 {name=MB6 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -160 0 0 {name=MB7 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=MB8 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -160 0 0 {name=MD2 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
