v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* ilro_delay_degen.sch  delay stage with a degenerated source only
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
N 0 -1000 100 -1000 {lab=VDD}
N 440 -200 440 -20 {lab=INP}
N 480 -230 480 -320 {lab=vsrc}
N 480 10 480 100 {lab=VSS}
N 480 -20 590 -20 {lab=VSS}
N 590 -20 590 100 {lab=VSS}
N 480 -200 570 -200 {lab=VDD}
N 680 -200 680 -20 {lab=INN}
N 720 -230 720 -320 {lab=vsrc}
N 720 10 720 100 {lab=VSS}
N 720 -20 830 -20 {lab=VSS}
N 830 -20 830 100 {lab=VSS}
N 720 -200 810 -200 {lab=VDD}
N 920 -200 920 -20 {lab=OUTN}
N 960 -230 960 -320 {lab=vsrc}
N 960 10 960 100 {lab=VSS}
N 960 -20 1070 -20 {lab=VSS}
N 1070 -20 1070 100 {lab=VSS}
N 960 -200 1050 -200 {lab=VDD}
N 1160 -200 1160 -20 {lab=OUTP}
N 1200 -230 1200 -320 {lab=vsrc}
N 1200 10 1200 100 {lab=VSS}
N 1200 -20 1310 -20 {lab=VSS}
N 1310 -20 1310 100 {lab=VSS}
N 1200 -200 1290 -200 {lab=VDD}
N 480 -170 480 -130 {lab=OUTN}
N 480 -130 480 -50 {lab=OUTN}
N 720 -170 720 -90 {lab=OUTP}
N 720 -90 720 -50 {lab=OUTP}
N 960 -170 960 -90 {lab=OUTP}
N 960 -90 960 -50 {lab=OUTP}
N 1200 -170 1200 -130 {lab=OUTN}
N 1200 -130 1200 -50 {lab=OUTN}
N 100 -320 480 -320 {lab=vsrc}
N 480 -320 720 -320 {lab=vsrc}
N 720 -320 960 -320 {lab=vsrc}
N 960 -320 1200 -320 {lab=vsrc}
N 0 100 480 100 {lab=VSS}
N 480 100 590 100 {lab=VSS}
N 590 100 720 100 {lab=VSS}
N 720 100 830 100 {lab=VSS}
N 830 100 960 100 {lab=VSS}
N 960 100 1070 100 {lab=VSS}
N 1070 100 1200 100 {lab=VSS}
N 1200 100 1310 100 {lab=VSS}
N 0 -110 440 -110 {lab=INP}
N 0 -260 680 -260 {lab=INN}
N 680 -260 680 -200 {lab=INN}
N 480 -130 920 -130 {lab=OUTN}
N 920 -130 1200 -130 {lab=OUTN}
N 1200 -130 1400 -130 {lab=OUTN}
N 720 -90 960 -90 {lab=OUTP}
N 960 -90 1160 -90 {lab=OUTP}
N 1160 -90 1400 -90 {lab=OUTP}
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
L=0.3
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
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=MPN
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
C {sky130_fd_pr/nfet_01v8.sym} 460 -20 0 0 {name=MNN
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPP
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -20 0 0 {name=MNP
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
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=MLPP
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -20 0 0 {name=MLNP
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
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=MLPN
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
C {sky130_fd_pr/nfet_01v8.sym} 1180 -20 0 0 {name=MLNN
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
C {devices/opin.sym} 1400 -90 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} 1400 -130 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 0 -400 0 0 {name=p5 lab=VCS}
C {devices/iopin.sym} 0 -1000 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 100 0 1 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 60 -480 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -460 0 1 {name=l2 sig_type=std_logic lab=vdeg}
C {devices/lab_pin.sym} 200 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 810 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1050 -200 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1290 -200 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1200 -320 0 0 {name=l8 sig_type=std_logic lab=vsrc}
