v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* ilro_delay.sch  differential current-starved delay stage
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 100 -1000 100 -950 {lab=VDD}
N 100 -890 100 -870 {lab=#net1}
N 100 -810 100 -790 {lab=#net2}
N 100 -730 100 -710 {lab=#net3}
N 100 -650 100 -630 {lab=#net4}
N 100 -570 100 -550 {lab=#net5}
N 60 -920 80 -920 {lab=VSS}
N 60 -840 80 -840 {lab=VSS}
N 60 -760 80 -760 {lab=VSS}
N 60 -680 80 -680 {lab=VSS}
N 60 -600 80 -600 {lab=VSS}
N 60 -520 80 -520 {lab=VSS}
N 60 -920 60 -480 {lab=VSS}
N 100 -490 100 -460 {lab=vdeg}
N 100 -460 100 -430 {lab=vdeg}
N 0 -400 60 -400 {lab=VCS}
N 100 -400 200 -400 {lab=VDD}
N 100 -370 100 -320 {lab=vsrc}
N 400 -450 400 -1000 {lab=VDD}
N 400 -420 270 -420 {lab=VDD}
N 270 -420 270 -480 {lab=VDD}
N 270 -480 400 -480 {lab=VDD}
N 400 -390 400 -320 {lab=vsrc}
N 540 -450 540 -1000 {lab=VDD}
N 540 -420 670 -420 {lab=VDD}
N 670 -420 670 -480 {lab=VDD}
N 670 -480 540 -480 {lab=VDD}
N 540 -390 540 -320 {lab=vsrc}
N 440 -420 470 -420 {lab=VBP}
N 470 -420 500 -420 {lab=VBP}
N 0 -295 470 -295 {lab=VBP}
N 470 -295 470 -420 {lab=VBP}
N 0 -1000 100 -1000 {lab=VDD}
N 100 -1000 400 -1000 {lab=VDD}
N 400 -1000 540 -1000 {lab=VDD}
N 740 -200 740 -20 {lab=INP}
N 780 -230 780 -320 {lab=vsrc}
N 780 10 780 100 {lab=VSS}
N 780 -20 890 -20 {lab=VSS}
N 890 -20 890 100 {lab=VSS}
N 780 -200 870 -200 {lab=VDD}
N 980 -200 980 -20 {lab=INN}
N 1020 -230 1020 -320 {lab=vsrc}
N 1020 10 1020 100 {lab=VSS}
N 1020 -20 1130 -20 {lab=VSS}
N 1130 -20 1130 100 {lab=VSS}
N 1020 -200 1110 -200 {lab=VDD}
N 1220 -200 1220 -20 {lab=OUTN}
N 1260 -230 1260 -320 {lab=vsrc}
N 1260 10 1260 100 {lab=VSS}
N 1260 -20 1370 -20 {lab=VSS}
N 1370 -20 1370 100 {lab=VSS}
N 1260 -200 1350 -200 {lab=VDD}
N 1460 -200 1460 -20 {lab=OUTP}
N 1500 -230 1500 -320 {lab=vsrc}
N 1500 10 1500 100 {lab=VSS}
N 1500 -20 1610 -20 {lab=VSS}
N 1610 -20 1610 100 {lab=VSS}
N 1500 -200 1590 -200 {lab=VDD}
N 780 -170 780 -130 {lab=OUTN}
N 780 -130 780 -50 {lab=OUTN}
N 1020 -170 1020 -90 {lab=OUTP}
N 1020 -90 1020 -50 {lab=OUTP}
N 1260 -170 1260 -90 {lab=OUTP}
N 1260 -90 1260 -50 {lab=OUTP}
N 1500 -170 1500 -130 {lab=OUTN}
N 1500 -130 1500 -50 {lab=OUTN}
N 100 -320 400 -320 {lab=vsrc}
N 400 -320 540 -320 {lab=vsrc}
N 540 -320 780 -320 {lab=vsrc}
N 780 -320 1020 -320 {lab=vsrc}
N 1020 -320 1260 -320 {lab=vsrc}
N 1260 -320 1500 -320 {lab=vsrc}
N 0 100 780 100 {lab=VSS}
N 780 100 890 100 {lab=VSS}
N 890 100 1020 100 {lab=VSS}
N 1020 100 1130 100 {lab=VSS}
N 1130 100 1260 100 {lab=VSS}
N 1260 100 1370 100 {lab=VSS}
N 1370 100 1500 100 {lab=VSS}
N 1500 100 1610 100 {lab=VSS}
N 0 -110 740 -110 {lab=INP}
N 0 -260 980 -260 {lab=INN}
N 980 -260 980 -200 {lab=INN}
N 780 -130 1220 -130 {lab=OUTN}
N 1220 -130 1500 -130 {lab=OUTN}
N 1500 -130 1700 -130 {lab=OUTN}
N 1020 -90 1260 -90 {lab=OUTP}
N 1260 -90 1460 -90 {lab=OUTP}
N 1460 -90 1700 -90 {lab=OUTP}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -920 0 0 {name=R1
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -840 0 0 {name=R2
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -760 0 0 {name=R3
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -680 0 0 {name=R4
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -600 0 0 {name=R5
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -520 0 0 {name=R6
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 80 -400 0 0 {name=MSRC
W=3.0
L=0.45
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -420 0 1 {name=MFIX1
W=1.0
L=2.0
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -420 0 0 {name=MFIX2
W=1.0
L=2.0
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -200 0 0 {name=MPN
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -20 0 0 {name=MNN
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MPP
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=MNP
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
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MLPP
W=0.42
L=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 -20 0 0 {name=MLNP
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
C {sky130_fd_pr/pfet_01v8.sym} 1480 -200 0 0 {name=MLPN
W=0.42
L=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -20 0 0 {name=MLNN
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
C {devices/ipin.sym} 0 -110 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} 1700 -90 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 1700 -130 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 0 -400 0 0 {name=p5 lab=VCS}
C {devices/ipin.sym} 0 -295 0 0 {name=p6 lab=VBP}
C {devices/iopin.sym} 0 -1000 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 0 100 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 60 -480 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -460 0 1 {name=l2 sig_type=std_logic lab=vdeg}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1110 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1350 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1590 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1500 -320 0 0 {name=l8 sig_type=std_logic lab=vsrc}
