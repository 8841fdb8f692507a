v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* limiter.sch  AC-coupled IF limiter with replica bias
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -40 -760 4240 -760 {}
N -40 0 4240 0 {}
N -40 -330 70 -330 {}
N 130 -330 180 -330 {}
N 340 -630 340 -760 {}
N 340 -600 360 -600 {}
N 360 -600 360 -630 {}
N 360 -630 340 -630 {}
N 300 -600 280 -600 {}
N 280 -600 280 -680 {}
N 340 -570 340 -510 {}
N 500 -630 500 -760 {}
N 500 -600 520 -600 {}
N 520 -600 520 -630 {}
N 520 -630 500 -630 {}
N 460 -600 440 -600 {}
N 440 -600 440 -680 {}
N 500 -570 500 -510 {}
N 660 -630 660 -760 {}
N 660 -600 680 -600 {}
N 680 -600 680 -630 {}
N 680 -630 660 -630 {}
N 620 -600 600 -600 {}
N 600 -600 600 -680 {}
N 660 -570 660 -510 {}
N 820 -630 820 -760 {}
N 820 -600 840 -600 {}
N 840 -600 840 -630 {}
N 840 -630 820 -630 {}
N 780 -600 760 -600 {}
N 760 -600 760 -680 {}
N 820 -570 820 -510 {}
N 280 -680 440 -680 {}
N 440 -680 600 -680 {}
N 600 -680 760 -680 {}
N 340 -510 500 -510 {}
N 500 -510 660 -510 {}
N 660 -510 820 -510 {}
N -40 -680 280 -680 {}
N 820 -210 820 0 {}
N 820 -240 840 -240 {}
N 840 -240 840 -210 {}
N 840 -210 820 -210 {}
N 820 -510 820 -330 {}
N 820 -330 820 -300 {}
N 820 -300 820 -270 {}
N 780 -240 760 -240 {}
N 760 -240 760 -300 {}
N 760 -300 820 -300 {}
N 1100 -360 1140 -360 {}
N 1180 -360 1140 -360 {}
N 1100 -420 1140 -420 {}
N 1180 -420 1140 -420 {}
N 1100 -480 1140 -480 {}
N 1180 -480 1140 -480 {}
N 1100 -540 1140 -540 {}
N 1180 -540 1140 -540 {}
N 1100 -600 1140 -600 {}
N 1180 -600 1140 -600 {}
N 1100 -660 1140 -660 {}
N 1180 -660 1140 -660 {}
N 1140 -660 1140 -600 {}
N 1140 -600 1140 -540 {}
N 1140 -540 1140 -480 {}
N 1140 -480 1140 -420 {}
N 1140 -420 1140 -360 {}
N 1140 -360 1140 0 {}
N 1080 -690 1200 -690 {}
N 1200 -330 1500 -330 {}
N 1520 -360 1560 -360 {}
N 1600 -360 1560 -360 {}
N 1520 -420 1560 -420 {}
N 1600 -420 1560 -420 {}
N 1520 -480 1560 -480 {}
N 1600 -480 1560 -480 {}
N 1520 -540 1560 -540 {}
N 1600 -540 1560 -540 {}
N 1520 -600 1560 -600 {}
N 1600 -600 1560 -600 {}
N 1520 -660 1560 -660 {}
N 1600 -660 1560 -660 {}
N 1560 -660 1560 -600 {}
N 1560 -600 1560 -540 {}
N 1560 -540 1560 -480 {}
N 1560 -480 1560 -420 {}
N 1560 -420 1560 -360 {}
N 1560 -360 1560 0 {}
N 1500 -690 1620 -690 {}
N 1620 -330 1920 -330 {}
N 1940 -360 1980 -360 {}
N 2020 -360 1980 -360 {}
N 1940 -420 1980 -420 {}
N 2020 -420 1980 -420 {}
N 1940 -480 1980 -480 {}
N 2020 -480 1980 -480 {}
N 1940 -540 1980 -540 {}
N 2020 -540 1980 -540 {}
N 1940 -600 1980 -600 {}
N 2020 -600 1980 -600 {}
N 1940 -660 1980 -660 {}
N 2020 -660 1980 -660 {}
N 1980 -660 1980 -600 {}
N 1980 -600 1980 -540 {}
N 1980 -540 1980 -480 {}
N 1980 -480 1980 -420 {}
N 1980 -420 1980 -360 {}
N 1980 -360 1980 0 {}
N 1920 -690 2040 -690 {}
N 820 -330 880 -330 {}
N 880 -330 1080 -330 {}
N 2340 -630 2340 -760 {}
N 2340 -600 2360 -600 {}
N 2360 -600 2360 -630 {}
N 2360 -630 2340 -630 {}
N 2300 -600 2280 -600 {}
N 2280 -600 2280 -680 {}
N 2340 -570 2340 -510 {}
N 2500 -630 2500 -760 {}
N 2500 -600 2520 -600 {}
N 2520 -600 2520 -630 {}
N 2520 -630 2500 -630 {}
N 2460 -600 2440 -600 {}
N 2440 -600 2440 -680 {}
N 2500 -570 2500 -510 {}
N 2660 -630 2660 -760 {}
N 2660 -600 2680 -600 {}
N 2680 -600 2680 -630 {}
N 2680 -630 2660 -630 {}
N 2620 -600 2600 -600 {}
N 2600 -600 2600 -680 {}
N 2660 -570 2660 -510 {}
N 2820 -630 2820 -760 {}
N 2820 -600 2840 -600 {}
N 2840 -600 2840 -630 {}
N 2840 -630 2820 -630 {}
N 2780 -600 2760 -600 {}
N 2760 -600 2760 -680 {}
N 2820 -570 2820 -510 {}
N 2280 -680 2440 -680 {}
N 2440 -680 2600 -680 {}
N 2600 -680 2760 -680 {}
N 2340 -510 2500 -510 {}
N 2500 -510 2660 -510 {}
N 2660 -510 2820 -510 {}
N 2280 -680 2260 -680 {}
N 2340 -210 2340 0 {}
N 2340 -240 2360 -240 {}
N 2360 -240 2360 -210 {}
N 2360 -210 2340 -210 {}
N 2340 -510 2340 -330 {}
N 2340 -330 2340 -270 {}
N 2040 -330 2100 -330 {}
N 2100 -330 2260 -330 {}
N 2260 -330 2260 -240 {}
N 2260 -240 2300 -240 {}
N 3020 -630 3020 -760 {}
N 3020 -600 3040 -600 {}
N 3040 -600 3040 -630 {}
N 3040 -630 3020 -630 {}
N 2980 -600 2960 -600 {}
N 2960 -600 2960 -680 {}
N 3020 -570 3020 -510 {}
N 3020 -510 3180 -510 {}
N 2960 -680 2940 -680 {}
N 3180 -510 3180 -480 {}
N 3180 -480 3180 -450 {}
N 3180 -420 3220 -420 {}
N 3220 -420 3220 -760 {}
N 3180 -210 3180 0 {}
N 3180 -240 3200 -240 {}
N 3200 -240 3200 -210 {}
N 3200 -210 3180 -210 {}
N 3140 -420 3120 -420 {}
N 3120 -420 3120 -330 {}
N 3120 -330 3120 -240 {}
N 3120 -240 3140 -240 {}
N 2340 -330 2400 -330 {}
N 2400 -330 3120 -330 {}
N 3180 -390 3180 -330 {}
N 3180 -330 3180 -270 {}
N 3380 -630 3380 -760 {}
N 3380 -600 3400 -600 {}
N 3400 -600 3400 -630 {}
N 3400 -630 3380 -630 {}
N 3340 -600 3320 -600 {}
N 3320 -600 3320 -680 {}
N 3380 -570 3380 -510 {}
N 3540 -630 3540 -760 {}
N 3540 -600 3560 -600 {}
N 3560 -600 3560 -630 {}
N 3560 -630 3540 -630 {}
N 3500 -600 3480 -600 {}
N 3480 -600 3480 -680 {}
N 3540 -570 3540 -510 {}
N 3320 -680 3480 -680 {}
N 3380 -510 3540 -510 {}
N 3540 -510 3700 -510 {}
N 3320 -680 3300 -680 {}
N 3700 -510 3700 -480 {}
N 3700 -480 3700 -450 {}
N 3700 -420 3740 -420 {}
N 3740 -420 3740 -760 {}
N 3700 -210 3700 0 {}
N 3700 -240 3720 -240 {}
N 3720 -240 3720 -210 {}
N 3720 -210 3700 -210 {}
N 3660 -420 3640 -420 {}
N 3640 -420 3640 -330 {}
N 3640 -330 3640 -240 {}
N 3640 -240 3660 -240 {}
N 3180 -330 3240 -330 {}
N 3240 -330 3640 -330 {}
N 3700 -390 3700 -330 {}
N 3700 -330 3700 -270 {}
N 3900 -630 3900 -760 {}
N 3900 -600 3920 -600 {}
N 3920 -600 3920 -630 {}
N 3920 -630 3900 -630 {}
N 3860 -600 3840 -600 {}
N 3840 -600 3840 -680 {}
N 3900 -570 3900 -510 {}
N 3840 -680 3820 -680 {}
N 3900 -510 3900 -480 {}
N 3900 -480 3900 -450 {}
N 3900 -420 3940 -420 {}
N 3940 -420 3940 -760 {}
N 3900 -210 3900 0 {}
N 3900 -240 3920 -240 {}
N 3920 -240 3920 -210 {}
N 3920 -210 3900 -210 {}
N 3860 -420 3840 -420 {}
N 3840 -420 3840 -330 {}
N 3840 -330 3840 -240 {}
N 3840 -240 3860 -240 {}
N 3700 -330 3760 -330 {}
N 3760 -330 3840 -330 {}
N 3900 -390 3900 -330 {}
N 3900 -330 3900 -270 {}
N 4100 -450 4100 -760 {}
N 4100 -420 4120 -420 {}
N 4120 -420 4120 -450 {}
N 4120 -450 4100 -450 {}
N 4100 -210 4100 0 {}
N 4100 -240 4120 -240 {}
N 4120 -240 4120 -210 {}
N 4120 -210 4100 -210 {}
N 4060 -420 4040 -420 {}
N 4040 -420 4040 -330 {}
N 4040 -330 4040 -240 {}
N 4040 -240 4060 -240 {}
N 3900 -330 3960 -330 {}
N 3960 -330 4040 -330 {}
N 4100 -390 4100 -330 {}
N 4100 -330 4100 -270 {}
N 4100 -330 4200 -330 {}
C {devices/ipin.sym} -40 -330 0 0 {name=p1 lab=IF_IN}
C {devices/ipin.sym} -40 -680 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} 4200 -330 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -40 -760 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -40 0 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -330 1 0 {name=C0 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 180 -330 0 1 {name=l6 sig_type=std_logic lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 0 {name=MPR1
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 480 -600 0 0 {name=MPR2
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=MPR3
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=MPR4
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=MR
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -360 0 1 {name=R1
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -420 0 1 {name=R2
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -480 0 1 {name=R3
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -540 0 1 {name=R4
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -600 0 1 {name=R5
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1080 -660 0 1 {name=R6
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -660 2 1 {name=R7
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -600 2 1 {name=R8
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -540 2 1 {name=R9
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -480 2 1 {name=R10
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -420 2 1 {name=R11
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -360 2 1 {name=R12
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -360 0 1 {name=R13
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -420 0 1 {name=R14
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -480 0 1 {name=R15
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -540 0 1 {name=R16
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -600 0 1 {name=R17
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -660 0 1 {name=R18
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1620 -660 2 1 {name=R19
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1620 -600 2 1 {name=R20
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1620 -540 2 1 {name=R21
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1620 -480 2 1 {name=R22
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1620 -420 2 1 {name=R23
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1620 -360 2 1 {name=R24
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 -360 0 1 {name=R25
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 -420 0 1 {name=R26
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 -480 0 1 {name=R27
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 -540 0 1 {name=R28
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 -600 0 1 {name=R29
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1920 -660 0 1 {name=R30
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 -660 2 1 {name=R31
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 -600 2 1 {name=R32
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 -540 2 1 {name=R33
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 -480 2 1 {name=R34
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 -420 2 1 {name=R35
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2040 -360 2 1 {name=R36
L=18.86
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 880 -330 0 0 {name=l7 sig_type=std_logic lab=VREP}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -600 0 0 {name=MP11
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -600 0 0 {name=MP12
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -600 0 0 {name=MP13
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -600 0 0 {name=MP14
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -680 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -240 0 0 {name=M1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 2100 -330 0 0 {name=l9 sig_type=std_logic lab=IN}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MP21
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2940 -680 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -420 0 0 {name=MS2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 3180 -480 3 0 {name=l11 sig_type=std_logic lab=P2}
C {sky130_fd_pr/nfet_01v8.sym} 3160 -240 0 0 {name=M2
W=0.55
L=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 2400 -330 0 0 {name=l12 sig_type=std_logic lab=X1}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -600 0 0 {name=MP31
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3520 -600 0 0 {name=MP32
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3300 -680 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -420 0 0 {name=MS3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 3700 -480 3 0 {name=l14 sig_type=std_logic lab=P3}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -240 0 0 {name=M3
W=0.42
L=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 3240 -330 0 0 {name=l15 sig_type=std_logic lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -600 0 0 {name=MP41
W=1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3820 -680 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 3880 -420 0 0 {name=MS4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 3900 -480 3 0 {name=l17 sig_type=std_logic lab=P4}
C {sky130_fd_pr/nfet_01v8.sym} 3880 -240 0 0 {name=M4
W=0.42
L=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 3760 -330 0 0 {name=l18 sig_type=std_logic lab=X3}
C {sky130_fd_pr/pfet_01v8.sym} 4080 -420 0 0 {name=MBP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -240 0 0 {name=MBN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 3960 -330 0 0 {name=l19 sig_type=std_logic lab=X4}
