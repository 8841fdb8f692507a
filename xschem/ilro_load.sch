v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* ilro_load.sch  switches and taps on both outputs of a stage
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 0 -560 640 -560 {}
N 0 0 360 0 {}
N 360 0 390 0 {}
N 390 0 500 0 {}
N 500 0 760 0 {}
N 760 0 790 0 {}
N 790 0 960 0 {}
N 960 0 990 0 {}
N 640 -520 640 -560 {}
N 0 -490 600 -490 {}
N 640 -490 670 -490 {}
N 640 -460 640 -420 {}
N 360 -420 640 -420 {}
N 640 -420 960 -420 {}
N 0 -250 160 -250 {}
N 160 -250 300 -250 {}
N 160 -190 160 -250 {}
N 160 -130 160 0 {}
N 160 -160 190 -160 {}
N 190 -160 190 0 {}
N 0 -160 120 -160 {}
N 360 -370 360 -420 {}
N 360 -340 390 -340 {}
N 360 -310 360 -250 {}
N 360 -250 360 -190 {}
N 360 -130 360 0 {}
N 360 -160 390 -160 {}
N 390 -160 390 0 {}
N 320 -340 300 -340 {}
N 300 -340 300 -250 {}
N 300 -250 300 -160 {}
N 300 -160 320 -160 {}
N 360 -250 460 -250 {}
N 600 -250 760 -250 {}
N 760 -250 900 -250 {}
N 760 -190 760 -250 {}
N 760 -130 760 0 {}
N 760 -160 790 -160 {}
N 790 -160 790 0 {}
N 600 -160 720 -160 {}
N 960 -370 960 -420 {}
N 960 -340 990 -340 {}
N 960 -310 960 -250 {}
N 960 -250 960 -190 {}
N 960 -130 960 0 {}
N 960 -160 990 -160 {}
N 990 -160 990 0 {}
N 920 -340 900 -340 {}
N 900 -340 900 -250 {}
N 900 -250 900 -160 {}
N 900 -160 920 -160 {}
N 960 -250 1060 -250 {}
C {devices/iopin.sym} 0 -560 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 -490 0 0 {name=MLIM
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
C {devices/ipin.sym} 0 -490 0 0 {name=p3 lab=VBP}
C {devices/lab_pin.sym} 670 -490 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 800 -420 0 0 {name=l5 sig_type=std_logic lab=vtap}
C {devices/ipin.sym} 0 -250 0 0 {name=p6 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 140 -160 0 0 {name=MSWP
W=1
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
C {devices/ipin.sym} 0 -160 0 0 {name=p7 lab=GP}
C {sky130_fd_pr/pfet_01v8.sym} 340 -340 0 0 {name=MTPP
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -160 0 0 {name=MTNP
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
C {devices/lab_pin.sym} 390 -340 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 460 -250 0 0 {name=p9 lab=YP}
C {devices/ipin.sym} 600 -250 0 0 {name=p10 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 740 -160 0 0 {name=MSWN
W=1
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
C {devices/ipin.sym} 600 -160 0 0 {name=p11 lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 940 -340 0 0 {name=MTPN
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
C {sky130_fd_pr/nfet_01v8.sym} 940 -160 0 0 {name=MTNN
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
C {devices/lab_pin.sym} 990 -340 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 1060 -250 0 0 {name=p13 lab=YN}
