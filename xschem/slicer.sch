v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* slicer.sch  R1C1 pulse slicer, INJP on rising and INJN on falling B
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -40 -760 3560 -760 {}
N -40 0 3560 0 {}
N -40 -330 40 -330 {}
N 100 -420 120 -420 {}
N 100 -240 120 -240 {}
N 100 -450 100 -760 {}
N 100 -210 100 0 {}
N 100 -390 100 -330 {}
N 100 -330 100 -270 {}
N 60 -420 40 -420 {}
N 40 -420 40 -330 {}
N 40 -330 40 -240 {}
N 40 -240 60 -240 {}
N 100 -330 200 -330 {}
N 200 -330 240 -330 {}
N 300 -420 320 -420 {}
N 300 -240 320 -240 {}
N 300 -450 300 -760 {}
N 300 -210 300 0 {}
N 300 -390 300 -330 {}
N 300 -330 300 -270 {}
N 260 -420 240 -420 {}
N 240 -420 240 -330 {}
N 240 -330 240 -240 {}
N 240 -240 260 -240 {}
N 300 -330 400 -330 {}
N 400 -330 400 -520 {}
N 400 -520 400 -690 {}
N 400 -690 520 -690 {}
N 500 -660 460 -660 {}
N 500 -600 460 -600 {}
N 500 -540 460 -540 {}
N 500 -480 460 -480 {}
N 500 -420 460 -420 {}
N 500 -360 460 -360 {}
N 500 -300 460 -300 {}
N 500 -240 460 -240 {}
N 460 -660 460 -600 {}
N 460 -600 460 -540 {}
N 460 -540 460 -480 {}
N 460 -480 460 -420 {}
N 460 -420 460 -360 {}
N 460 -360 460 -300 {}
N 460 -300 460 -240 {}
N 460 -240 460 0 {}
N 520 -150 520 0 {}
N 520 -210 600 -210 {}
N 600 -210 600 -330 {}
N 600 -330 640 -330 {}
N 700 -420 720 -420 {}
N 700 -240 720 -240 {}
N 700 -450 700 -760 {}
N 700 -210 700 0 {}
N 700 -390 700 -330 {}
N 700 -330 700 -270 {}
N 660 -420 640 -420 {}
N 640 -420 640 -330 {}
N 640 -330 640 -240 {}
N 640 -240 660 -240 {}
N 700 -330 800 -330 {}
N 800 -330 840 -330 {}
N 900 -420 920 -420 {}
N 900 -240 920 -240 {}
N 900 -450 900 -760 {}
N 900 -210 900 0 {}
N 900 -390 900 -330 {}
N 900 -330 900 -270 {}
N 860 -420 840 -420 {}
N 840 -420 840 -330 {}
N 840 -330 840 -240 {}
N 840 -240 860 -240 {}
N 900 -330 1000 -330 {}
N 1000 -330 1040 -330 {}
N 1100 -420 1120 -420 {}
N 1100 -240 1120 -240 {}
N 1100 -450 1100 -760 {}
N 1100 -210 1100 0 {}
N 1100 -390 1100 -330 {}
N 1100 -330 1100 -270 {}
N 1060 -420 1040 -420 {}
N 1040 -420 1040 -330 {}
N 1040 -330 1040 -240 {}
N 1040 -240 1060 -240 {}
N 1100 -330 1200 -330 {}
N 1280 -330 1300 -330 {}
N 1360 -420 1380 -420 {}
N 1360 -240 1380 -240 {}
N 1360 -450 1360 -760 {}
N 1360 -210 1360 0 {}
N 1360 -390 1360 -330 {}
N 1360 -330 1360 -270 {}
N 1320 -420 1300 -420 {}
N 1300 -420 1300 -330 {}
N 1300 -330 1300 -240 {}
N 1300 -240 1320 -240 {}
N 1360 -330 1460 -330 {}
N 1460 -330 1500 -330 {}
N 1560 -420 1580 -420 {}
N 1560 -240 1580 -240 {}
N 1560 -450 1560 -760 {}
N 1560 -210 1560 0 {}
N 1560 -390 1560 -330 {}
N 1560 -330 1560 -270 {}
N 1520 -420 1500 -420 {}
N 1500 -420 1500 -330 {}
N 1500 -330 1500 -240 {}
N 1500 -240 1520 -240 {}
N 1560 -330 1660 -330 {}
N 1820 -600 1840 -600 {}
N 2020 -600 2040 -600 {}
N 1820 -460 1840 -460 {}
N 2020 -460 2040 -460 {}
N 1820 -630 1820 -760 {}
N 1820 -570 1820 -530 {}
N 1820 -530 1820 -490 {}
N 1820 -430 1820 -330 {}
N 1820 -330 1820 -270 {}
N 2020 -630 2020 -760 {}
N 2020 -570 2020 -530 {}
N 2020 -530 2020 -490 {}
N 2020 -430 2020 -330 {}
N 2020 -330 2020 -270 {}
N 1820 -530 2020 -530 {}
N 1820 -330 2020 -330 {}
N 2020 -330 2120 -330 {}
N 1820 -240 1840 -240 {}
N 1820 -120 1840 -120 {}
N 2020 -240 2040 -240 {}
N 2020 -120 2040 -120 {}
N 1820 -210 1820 -150 {}
N 1820 -90 1820 0 {}
N 2020 -210 2020 -150 {}
N 2020 -90 2020 0 {}
N 1780 -600 1760 -600 {}
N 1980 -600 1960 -600 {}
N 1780 -460 1760 -460 {}
N 1980 -460 1960 -460 {}
N 1780 -240 1760 -240 {}
N 1780 -120 1760 -120 {}
N 1980 -240 1960 -240 {}
N 1980 -120 1960 -120 {}
N 2260 -460 2280 -460 {}
N 2260 -490 2260 -760 {}
N 2260 -430 2260 -400 {}
N 2220 -460 2200 -460 {}
N 2420 -460 2440 -460 {}
N 2420 -490 2420 -760 {}
N 2420 -430 2420 -400 {}
N 2380 -460 2360 -460 {}
N 2580 -460 2600 -460 {}
N 2580 -490 2580 -760 {}
N 2580 -430 2580 -400 {}
N 2540 -460 2520 -460 {}
N 2260 -400 2420 -400 {}
N 2420 -400 2580 -400 {}
N 2260 -400 2260 -330 {}
N 2260 -330 2260 -300 {}
N 2260 -270 2280 -270 {}
N 2260 -240 2260 -210 {}
N 2220 -270 2200 -270 {}
N 2260 -180 2280 -180 {}
N 2260 -150 2260 -120 {}
N 2220 -180 2200 -180 {}
N 2260 -90 2280 -90 {}
N 2260 -60 2260 0 {}
N 2220 -90 2200 -90 {}
N 2260 -330 2600 -330 {}
N 2600 -330 2620 -330 {}
N 2680 -420 2700 -420 {}
N 2680 -240 2700 -240 {}
N 2680 -450 2680 -760 {}
N 2680 -210 2680 0 {}
N 2680 -390 2680 -330 {}
N 2680 -330 2680 -270 {}
N 2640 -420 2620 -420 {}
N 2620 -420 2620 -330 {}
N 2620 -330 2620 -240 {}
N 2620 -240 2640 -240 {}
N 2680 -330 2780 -330 {}
N 2980 -460 3000 -460 {}
N 2980 -490 2980 -760 {}
N 2980 -430 2980 -400 {}
N 2940 -460 2920 -460 {}
N 3140 -460 3160 -460 {}
N 3140 -490 3140 -760 {}
N 3140 -430 3140 -400 {}
N 3100 -460 3080 -460 {}
N 3300 -460 3320 -460 {}
N 3300 -490 3300 -760 {}
N 3300 -430 3300 -400 {}
N 3260 -460 3240 -460 {}
N 2980 -400 3140 -400 {}
N 3140 -400 3300 -400 {}
N 2980 -400 2980 -330 {}
N 2980 -330 2980 -300 {}
N 2980 -270 3000 -270 {}
N 2980 -240 2980 -210 {}
N 2940 -270 2920 -270 {}
N 2980 -180 3000 -180 {}
N 2980 -150 2980 -120 {}
N 2940 -180 2920 -180 {}
N 2980 -90 3000 -90 {}
N 2980 -60 2980 0 {}
N 2940 -90 2920 -90 {}
N 2980 -330 3320 -330 {}
N 3320 -330 3340 -330 {}
N 3400 -420 3420 -420 {}
N 3400 -240 3420 -240 {}
N 3400 -450 3400 -760 {}
N 3400 -210 3400 0 {}
N 3400 -390 3400 -330 {}
N 3400 -330 3400 -270 {}
N 3360 -420 3340 -420 {}
N 3340 -420 3340 -330 {}
N 3340 -330 3340 -240 {}
N 3340 -240 3360 -240 {}
N 3400 -330 3500 -330 {}
N -40 -60 0 -60 {}
C {devices/iopin.sym} -40 -760 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -40 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -40 -330 0 0 {name=p3 lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 80 -420 0 0 {name=MP1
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
C {devices/lab_pin.sym} 120 -420 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 80 -240 0 0 {name=MN1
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
C {devices/lab_pin.sym} 120 -240 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 -420 0 0 {name=MP2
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
C {devices/lab_pin.sym} 320 -420 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 -240 0 0 {name=MN2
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
C {devices/lab_pin.sym} 320 -240 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l8 sig_type=std_logic lab=BD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -660 0 0 {name=R1
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -600 0 0 {name=R2
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -540 0 0 {name=R3
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -480 0 0 {name=R4
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -420 0 0 {name=R5
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -360 0 0 {name=R6
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -300 0 0 {name=R7
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -240 0 0 {name=R8
L=18.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -180 0 0 {name=C1 model=cap_mim_m3_1 W=3.51 L=3.51 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 600 -210 0 1 {name=l9 sig_type=std_logic lab=RC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -420 0 0 {name=MPT
W=0.62
L=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 -240 0 0 {name=MNT
W=0.42
L=8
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
C {devices/lab_pin.sym} 720 -240 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 -330 0 0 {name=l12 sig_type=std_logic lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} 880 -420 0 0 {name=MP3
W=0.42
L=1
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
C {devices/lab_pin.sym} 920 -420 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -240 0 0 {name=MN3
W=0.42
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
C {devices/lab_pin.sym} 920 -240 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l15 sig_type=std_logic lab=DL}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -420 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -240 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l18 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 1280 -330 0 0 {name=l19 sig_type=std_logic lab=BD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -420 0 0 {name=MP5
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
C {devices/lab_pin.sym} 1380 -420 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -240 0 0 {name=MN5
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
C {devices/lab_pin.sym} 1380 -240 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -330 0 1 {name=l22 sig_type=std_logic lab=BB2}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -420 0 0 {name=MP6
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
C {devices/lab_pin.sym} 1580 -420 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -240 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -330 0 1 {name=l25 sig_type=std_logic lab=BD2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MXP1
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
C {devices/lab_pin.sym} 1840 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MXP2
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
C {devices/lab_pin.sym} 2040 -600 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -460 0 0 {name=MXP3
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
C {devices/lab_pin.sym} 1840 -460 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -460 0 0 {name=MXP4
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
C {devices/lab_pin.sym} 2040 -460 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -240 0 0 {name=MXN1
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
C {devices/lab_pin.sym} 1840 -240 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=MXN2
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
C {devices/lab_pin.sym} 1840 -120 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -240 0 0 {name=MXN3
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
C {devices/lab_pin.sym} 2040 -240 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -120 0 0 {name=MXN4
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
C {devices/lab_pin.sym} 2040 -120 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=l34 sig_type=std_logic lab=BD2}
C {devices/lab_pin.sym} 1960 -600 0 0 {name=l35 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1760 -460 0 0 {name=l36 sig_type=std_logic lab=BB2}
C {devices/lab_pin.sym} 1960 -460 0 0 {name=l37 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 1760 -240 0 0 {name=l38 sig_type=std_logic lab=BD2}
C {devices/lab_pin.sym} 1760 -120 0 0 {name=l39 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1960 -240 0 0 {name=l40 sig_type=std_logic lab=BB2}
C {devices/lab_pin.sym} 1960 -120 0 0 {name=l41 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l42 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -460 0 0 {name=MBP1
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
C {devices/lab_pin.sym} 2280 -460 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 -460 0 0 {name=l44 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -460 0 0 {name=MBP2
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
C {devices/lab_pin.sym} 2440 -460 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2360 -460 0 0 {name=l46 sig_type=std_logic lab=BD2}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -460 0 0 {name=MBP3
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
C {devices/lab_pin.sym} 2600 -460 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -460 0 0 {name=l48 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -270 0 0 {name=MAP1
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
C {devices/lab_pin.sym} 2280 -270 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l50 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -180 0 0 {name=MAP2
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
C {devices/lab_pin.sym} 2280 -180 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -180 0 0 {name=l52 sig_type=std_logic lab=BD2}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -90 0 0 {name=MAP3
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
C {devices/lab_pin.sym} 2280 -90 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 -90 0 0 {name=l54 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/pfet_01v8.sym} 2660 -420 0 0 {name=MOPP
W=0.84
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
C {devices/lab_pin.sym} 2700 -420 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2660 -240 0 0 {name=MOPN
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
C {devices/lab_pin.sym} 2700 -240 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2780 -330 0 0 {name=p57 lab=INJP}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -460 0 0 {name=MBN1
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
C {devices/lab_pin.sym} 3000 -460 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2920 -460 0 0 {name=l59 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -460 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 3160 -460 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3080 -460 0 0 {name=l61 sig_type=std_logic lab=BB2}
C {sky130_fd_pr/pfet_01v8.sym} 3280 -460 0 0 {name=MBN3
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
C {devices/lab_pin.sym} 3320 -460 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3240 -460 0 0 {name=l63 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -270 0 0 {name=MAN1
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
C {devices/lab_pin.sym} 3000 -270 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -270 0 0 {name=l65 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -180 0 0 {name=MAN2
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
C {devices/lab_pin.sym} 3000 -180 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -180 0 0 {name=l67 sig_type=std_logic lab=BB2}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -90 0 0 {name=MAN3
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
C {devices/lab_pin.sym} 3000 -90 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 -90 0 0 {name=l69 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -420 0 0 {name=MONP
W=0.84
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
C {devices/lab_pin.sym} 3420 -420 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -240 0 0 {name=MONN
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
C {devices/lab_pin.sym} 3420 -240 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 3500 -330 0 0 {name=p72 lab=INJN}
C {devices/ipin.sym} -40 -60 0 0 {name=p73 lab=INJ_EN}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l74 sig_type=std_logic lab=INJ_EN}
