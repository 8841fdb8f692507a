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
N -40 -760 3220 -760 {}
N -40 0 3220 0 {}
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
N 1480 -600 1500 -600 {}
N 1680 -600 1700 -600 {}
N 1480 -460 1500 -460 {}
N 1680 -460 1700 -460 {}
N 1480 -630 1480 -760 {}
N 1480 -570 1480 -530 {}
N 1480 -530 1480 -490 {}
N 1480 -430 1480 -330 {}
N 1480 -330 1480 -270 {}
N 1680 -630 1680 -760 {}
N 1680 -570 1680 -530 {}
N 1680 -530 1680 -490 {}
N 1680 -430 1680 -330 {}
N 1680 -330 1680 -270 {}
N 1480 -530 1680 -530 {}
N 1480 -330 1680 -330 {}
N 1680 -330 1780 -330 {}
N 1480 -240 1500 -240 {}
N 1480 -120 1500 -120 {}
N 1680 -240 1700 -240 {}
N 1680 -120 1700 -120 {}
N 1480 -210 1480 -150 {}
N 1480 -90 1480 0 {}
N 1680 -210 1680 -150 {}
N 1680 -90 1680 0 {}
N 1440 -600 1420 -600 {}
N 1640 -600 1620 -600 {}
N 1440 -460 1420 -460 {}
N 1640 -460 1620 -460 {}
N 1440 -240 1420 -240 {}
N 1440 -120 1420 -120 {}
N 1640 -240 1620 -240 {}
N 1640 -120 1620 -120 {}
N 1920 -460 1940 -460 {}
N 1920 -490 1920 -760 {}
N 1920 -430 1920 -400 {}
N 1880 -460 1860 -460 {}
N 2080 -460 2100 -460 {}
N 2080 -490 2080 -760 {}
N 2080 -430 2080 -400 {}
N 2040 -460 2020 -460 {}
N 2240 -460 2260 -460 {}
N 2240 -490 2240 -760 {}
N 2240 -430 2240 -400 {}
N 2200 -460 2180 -460 {}
N 1920 -400 2080 -400 {}
N 2080 -400 2240 -400 {}
N 1920 -400 1920 -330 {}
N 1920 -330 1920 -300 {}
N 1920 -270 1940 -270 {}
N 1920 -240 1920 -210 {}
N 1880 -270 1860 -270 {}
N 1920 -180 1940 -180 {}
N 1920 -150 1920 -120 {}
N 1880 -180 1860 -180 {}
N 1920 -90 1940 -90 {}
N 1920 -60 1920 0 {}
N 1880 -90 1860 -90 {}
N 1920 -330 2260 -330 {}
N 2260 -330 2280 -330 {}
N 2340 -420 2360 -420 {}
N 2340 -240 2360 -240 {}
N 2340 -450 2340 -760 {}
N 2340 -210 2340 0 {}
N 2340 -390 2340 -330 {}
N 2340 -330 2340 -270 {}
N 2300 -420 2280 -420 {}
N 2280 -420 2280 -330 {}
N 2280 -330 2280 -240 {}
N 2280 -240 2300 -240 {}
N 2340 -330 2440 -330 {}
N 2640 -460 2660 -460 {}
N 2640 -490 2640 -760 {}
N 2640 -430 2640 -400 {}
N 2600 -460 2580 -460 {}
N 2800 -460 2820 -460 {}
N 2800 -490 2800 -760 {}
N 2800 -430 2800 -400 {}
N 2760 -460 2740 -460 {}
N 2960 -460 2980 -460 {}
N 2960 -490 2960 -760 {}
N 2960 -430 2960 -400 {}
N 2920 -460 2900 -460 {}
N 2640 -400 2800 -400 {}
N 2800 -400 2960 -400 {}
N 2640 -400 2640 -330 {}
N 2640 -330 2640 -300 {}
N 2640 -270 2660 -270 {}
N 2640 -240 2640 -210 {}
N 2600 -270 2580 -270 {}
N 2640 -180 2660 -180 {}
N 2640 -150 2640 -120 {}
N 2600 -180 2580 -180 {}
N 2640 -90 2660 -90 {}
N 2640 -60 2640 0 {}
N 2600 -90 2580 -90 {}
N 2640 -330 2980 -330 {}
N 2980 -330 3000 -330 {}
N 3060 -420 3080 -420 {}
N 3060 -240 3080 -240 {}
N 3060 -450 3060 -760 {}
N 3060 -210 3060 0 {}
N 3060 -390 3060 -330 {}
N 3060 -330 3060 -270 {}
N 3020 -420 3000 -420 {}
N 3000 -420 3000 -330 {}
N 3000 -330 3000 -240 {}
N 3000 -240 3020 -240 {}
N 3060 -330 3160 -330 {}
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
C {devices/lab_pin.sym} 200 -330 0 1 {name=l6 sig_type=std_logic lab=BB}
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
C {devices/lab_pin.sym} 320 -420 0 1 {name=l7 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 320 -240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l9 sig_type=std_logic lab=BD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -660 0 0 {name=R1
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -600 0 0 {name=R2
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -540 0 0 {name=R3
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -480 0 0 {name=R4
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -420 0 0 {name=R5
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -360 0 0 {name=R6
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -300 0 0 {name=R7
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -240 0 0 {name=R8
L=16
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -180 0 0 {name=C1 model=cap_mim_m3_1 W=2.58 L=2.58 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 600 -210 0 1 {name=l10 sig_type=std_logic lab=RC}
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
C {devices/lab_pin.sym} 720 -420 0 1 {name=l11 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 720 -240 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 800 -330 0 0 {name=l13 sig_type=std_logic lab=DN}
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
C {devices/lab_pin.sym} 920 -420 0 1 {name=l14 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 920 -240 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l16 sig_type=std_logic lab=DL}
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
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l17 sig_type=std_logic lab=VDD}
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
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l19 sig_type=std_logic lab=DN2}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -600 0 0 {name=MXP1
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
C {devices/lab_pin.sym} 1500 -600 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -600 0 0 {name=MXP2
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
C {devices/lab_pin.sym} 1700 -600 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -460 0 0 {name=MXP3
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
C {devices/lab_pin.sym} 1500 -460 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -460 0 0 {name=MXP4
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
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -240 0 0 {name=MXN1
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
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -120 0 0 {name=MXN2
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
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -240 0 0 {name=MXN3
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
C {devices/lab_pin.sym} 1700 -240 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -120 0 0 {name=MXN4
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
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l28 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 1620 -600 0 0 {name=l29 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1420 -460 0 0 {name=l30 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=l31 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l32 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} 1420 -120 0 0 {name=l33 sig_type=std_logic lab=DL}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l34 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l35 sig_type=std_logic lab=DN2}
C {devices/lab_pin.sym} 1780 -330 0 1 {name=l36 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -460 0 0 {name=MBP1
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
C {devices/lab_pin.sym} 1940 -460 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1860 -460 0 0 {name=l38 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -460 0 0 {name=MBP2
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
C {devices/lab_pin.sym} 2100 -460 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 -460 0 0 {name=l40 sig_type=std_logic lab=BD}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -460 0 0 {name=MBP3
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
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l42 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -270 0 0 {name=MAP1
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
C {devices/lab_pin.sym} 1940 -270 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -270 0 0 {name=l44 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -180 0 0 {name=MAP2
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
C {devices/lab_pin.sym} 1940 -180 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -180 0 0 {name=l46 sig_type=std_logic lab=BD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -90 0 0 {name=MAP3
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
C {devices/lab_pin.sym} 1940 -90 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -90 0 0 {name=l48 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -420 0 0 {name=MOPP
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
C {devices/lab_pin.sym} 2360 -420 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -240 0 0 {name=MOPN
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
C {devices/lab_pin.sym} 2360 -240 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2440 -330 0 0 {name=p51 lab=INJP}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -460 0 0 {name=MBN1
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
C {devices/lab_pin.sym} 2660 -460 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 -460 0 0 {name=l53 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -460 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 2820 -460 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2740 -460 0 0 {name=l55 sig_type=std_logic lab=BB}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -460 0 0 {name=MBN3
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
C {devices/lab_pin.sym} 2980 -460 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2900 -460 0 0 {name=l57 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -270 0 0 {name=MAN1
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
C {devices/lab_pin.sym} 2660 -270 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -270 0 0 {name=l59 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -180 0 0 {name=MAN2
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
C {devices/lab_pin.sym} 2660 -180 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -180 0 0 {name=l61 sig_type=std_logic lab=BB}
C {sky130_fd_pr/nfet_01v8.sym} 2620 -90 0 0 {name=MAN3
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
C {devices/lab_pin.sym} 2660 -90 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2580 -90 0 0 {name=l63 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -420 0 0 {name=MONP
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
C {devices/lab_pin.sym} 3080 -420 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -240 0 0 {name=MONN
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
C {devices/lab_pin.sym} 3080 -240 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 3160 -330 0 0 {name=p66 lab=INJN}
C {devices/ipin.sym} -40 -60 0 0 {name=p67 lab=INJ_EN}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l68 sig_type=std_logic lab=INJ_EN}
