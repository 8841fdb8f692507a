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
N -40 -760 2820 -760 {}
N -40 0 2820 0 {}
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
N 1520 -460 1540 -460 {}
N 1520 -490 1520 -760 {}
N 1520 -430 1520 -400 {}
N 1480 -460 1460 -460 {}
N 1680 -460 1700 -460 {}
N 1680 -490 1680 -760 {}
N 1680 -430 1680 -400 {}
N 1640 -460 1620 -460 {}
N 1840 -460 1860 -460 {}
N 1840 -490 1840 -760 {}
N 1840 -430 1840 -400 {}
N 1800 -460 1780 -460 {}
N 1520 -400 1680 -400 {}
N 1680 -400 1840 -400 {}
N 1520 -400 1520 -330 {}
N 1520 -330 1520 -300 {}
N 1520 -270 1540 -270 {}
N 1520 -240 1520 -210 {}
N 1480 -270 1460 -270 {}
N 1520 -180 1540 -180 {}
N 1520 -150 1520 -120 {}
N 1480 -180 1460 -180 {}
N 1520 -90 1540 -90 {}
N 1520 -60 1520 0 {}
N 1480 -90 1460 -90 {}
N 1520 -330 1860 -330 {}
N 1860 -330 1880 -330 {}
N 1940 -420 1960 -420 {}
N 1940 -240 1960 -240 {}
N 1940 -450 1940 -760 {}
N 1940 -210 1940 0 {}
N 1940 -390 1940 -330 {}
N 1940 -330 1940 -270 {}
N 1900 -420 1880 -420 {}
N 1880 -420 1880 -330 {}
N 1880 -330 1880 -240 {}
N 1880 -240 1900 -240 {}
N 1940 -330 2040 -330 {}
N 2240 -460 2260 -460 {}
N 2240 -490 2240 -760 {}
N 2240 -430 2240 -400 {}
N 2200 -460 2180 -460 {}
N 2400 -460 2420 -460 {}
N 2400 -490 2400 -760 {}
N 2400 -430 2400 -400 {}
N 2360 -460 2340 -460 {}
N 2560 -460 2580 -460 {}
N 2560 -490 2560 -760 {}
N 2560 -430 2560 -400 {}
N 2520 -460 2500 -460 {}
N 2240 -400 2400 -400 {}
N 2400 -400 2560 -400 {}
N 2240 -400 2240 -330 {}
N 2240 -330 2240 -300 {}
N 2240 -270 2260 -270 {}
N 2240 -240 2240 -210 {}
N 2200 -270 2180 -270 {}
N 2240 -180 2260 -180 {}
N 2240 -150 2240 -120 {}
N 2200 -180 2180 -180 {}
N 2240 -90 2260 -90 {}
N 2240 -60 2240 0 {}
N 2200 -90 2180 -90 {}
N 2240 -330 2580 -330 {}
N 2580 -330 2600 -330 {}
N 2660 -420 2680 -420 {}
N 2660 -240 2680 -240 {}
N 2660 -450 2660 -760 {}
N 2660 -210 2660 0 {}
N 2660 -390 2660 -330 {}
N 2660 -330 2660 -270 {}
N 2620 -420 2600 -420 {}
N 2600 -420 2600 -330 {}
N 2600 -330 2600 -240 {}
N 2600 -240 2620 -240 {}
N 2660 -330 2760 -330 {}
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
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -600 0 0 {name=R2
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -540 0 0 {name=R3
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -480 0 0 {name=R4
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -420 0 0 {name=R5
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -360 0 0 {name=R6
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -300 0 0 {name=R7
L=17.4
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 -240 0 0 {name=R8
L=17.4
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -460 0 0 {name=MBP1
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
C {devices/lab_pin.sym} 1540 -460 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -460 0 0 {name=l21 sig_type=std_logic lab=DN2}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -460 0 0 {name=MBP2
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
C {devices/lab_pin.sym} 1700 -460 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=l23 sig_type=std_logic lab=BD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -460 0 0 {name=MBP3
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
C {devices/lab_pin.sym} 1860 -460 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 -460 0 0 {name=l25 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -270 0 0 {name=MAP1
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
C {devices/lab_pin.sym} 1540 -270 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -270 0 0 {name=l27 sig_type=std_logic lab=DN2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -180 0 0 {name=MAP2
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
C {devices/lab_pin.sym} 1540 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -180 0 0 {name=l29 sig_type=std_logic lab=BD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -90 0 0 {name=MAP3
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
C {devices/lab_pin.sym} 1540 -90 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -90 0 0 {name=l31 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -420 0 0 {name=MOPP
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
C {devices/lab_pin.sym} 1960 -420 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -240 0 0 {name=MOPN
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
C {devices/lab_pin.sym} 1960 -240 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2040 -330 0 0 {name=p34 lab=INJP}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -460 0 0 {name=MBN1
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
C {devices/lab_pin.sym} 2260 -460 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -460 0 0 {name=l36 sig_type=std_logic lab=DL}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -460 0 0 {name=MBN2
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
C {devices/lab_pin.sym} 2420 -460 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 -460 0 0 {name=l38 sig_type=std_logic lab=BB}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -460 0 0 {name=MBN3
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
C {devices/lab_pin.sym} 2580 -460 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2500 -460 0 0 {name=l40 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -270 0 0 {name=MAN1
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
C {devices/lab_pin.sym} 2260 -270 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -270 0 0 {name=l42 sig_type=std_logic lab=DL}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -180 0 0 {name=MAN2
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
C {devices/lab_pin.sym} 2260 -180 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -180 0 0 {name=l44 sig_type=std_logic lab=BB}
C {sky130_fd_pr/nfet_01v8.sym} 2220 -90 0 0 {name=MAN3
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
C {devices/lab_pin.sym} 2260 -90 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -90 0 0 {name=l46 sig_type=std_logic lab=INJ_EN}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -420 0 0 {name=MONP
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
C {devices/lab_pin.sym} 2680 -420 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -240 0 0 {name=MONN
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
C {devices/lab_pin.sym} 2680 -240 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2760 -330 0 0 {name=p49 lab=INJN}
C {devices/ipin.sym} -40 -60 0 0 {name=p50 lab=INJ_EN}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l51 sig_type=std_logic lab=INJ_EN}
