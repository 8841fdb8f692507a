v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* prim_resistor.sch  test cell of two serpentine resistors
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 200 -1370 200 -1350 {}
N 200 -1290 200 -1270 {}
N 200 -1210 200 -1190 {}
N 200 -1130 200 -1110 {}
N 200 -1050 200 -1030 {}
N 200 -970 200 -950 {}
N 200 -890 200 -870 {}
N 200 -810 200 -790 {}
N 200 -730 200 -710 {}
N 200 -650 200 -630 {}
N 200 -570 200 -550 {}
N 200 -490 200 -470 {}
N 200 -410 200 -390 {}
N 200 -330 200 -310 {}
N 200 -250 200 -230 {}
N 160 -1400 180 -1400 {lab=VSS}
N 160 -1320 180 -1320 {lab=VSS}
N 160 -1240 180 -1240 {lab=VSS}
N 160 -1160 180 -1160 {lab=VSS}
N 160 -1080 180 -1080 {lab=VSS}
N 160 -1000 180 -1000 {lab=VSS}
N 160 -920 180 -920 {lab=VSS}
N 160 -840 180 -840 {lab=VSS}
N 160 -760 180 -760 {lab=VSS}
N 160 -680 180 -680 {lab=VSS}
N 160 -600 180 -600 {lab=VSS}
N 160 -520 180 -520 {lab=VSS}
N 160 -440 180 -440 {lab=VSS}
N 160 -360 180 -360 {lab=VSS}
N 160 -280 180 -280 {lab=VSS}
N 160 -200 180 -200 {lab=VSS}
N 200 -1430 200 -1480 {lab=R1A}
N 80 -1480 200 -1480 {lab=R1A}
N 200 -170 200 -120 {lab=R1B}
N 200 -120 800 -120 {lab=R1B}
N 160 -1400 160 -80 {lab=VSS}
N 80 -80 160 -80 {lab=VSS}
N 500 -1370 500 -1350 {}
N 500 -1290 500 -1270 {}
N 500 -1210 500 -1190 {}
N 500 -1130 500 -1110 {}
N 500 -1050 500 -1030 {}
N 500 -970 500 -950 {}
N 500 -890 500 -870 {}
N 500 -810 500 -790 {}
N 500 -730 500 -710 {}
N 500 -650 500 -630 {}
N 500 -570 500 -550 {}
N 460 -1400 480 -1400 {lab=VSS}
N 460 -1320 480 -1320 {lab=VSS}
N 460 -1240 480 -1240 {lab=VSS}
N 460 -1160 480 -1160 {lab=VSS}
N 460 -1080 480 -1080 {lab=VSS}
N 460 -1000 480 -1000 {lab=VSS}
N 460 -920 480 -920 {lab=VSS}
N 460 -840 480 -840 {lab=VSS}
N 460 -760 480 -760 {lab=VSS}
N 460 -680 480 -680 {lab=VSS}
N 460 -600 480 -600 {lab=VSS}
N 460 -520 480 -520 {lab=VSS}
N 500 -1430 500 -1540 {lab=R2A}
N 80 -1540 500 -1540 {lab=R2A}
N 500 -490 500 -440 {lab=R2B}
N 500 -440 800 -440 {lab=R2B}
N 460 -1400 460 -480 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1400 0 0 {name=R1_01
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1320 0 0 {name=R1_02
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1240 0 0 {name=R1_03
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1160 0 0 {name=R1_04
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1080 0 0 {name=R1_05
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -1000 0 0 {name=R1_06
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -920 0 0 {name=R1_07
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -840 0 0 {name=R1_08
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -760 0 0 {name=R1_09
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -680 0 0 {name=R1_10
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -600 0 0 {name=R1_11
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -520 0 0 {name=R1_12
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -440 0 0 {name=R1_13
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -360 0 0 {name=R1_14
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -280 0 0 {name=R1_15
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -200 0 0 {name=R1_16
L=21.12
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/iopin.sym} 80 -1480 0 1 {name=pR1a lab=R1A}
C {devices/iopin.sym} 800 -120 0 0 {name=pR1b lab=R1B}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -1400 0 0 {name=R2_01
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -1320 0 0 {name=R2_02
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -1240 0 0 {name=R2_03
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -1160 0 0 {name=R2_04
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -1080 0 0 {name=R2_05
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -1000 0 0 {name=R2_06
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -920 0 0 {name=R2_07
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -840 0 0 {name=R2_08
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -760 0 0 {name=R2_09
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -680 0 0 {name=R2_10
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -600 0 0 {name=R2_11
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 -520 0 0 {name=R2_12
L=2.29
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/iopin.sym} 80 -1540 0 1 {name=pR2a lab=R2A}
C {devices/iopin.sym} 800 -440 0 0 {name=pR2b lab=R2B}
C {devices/lab_pin.sym} 460 -480 0 0 {name=lvss sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 80 -80 0 1 {name=pvss lab=VSS}
