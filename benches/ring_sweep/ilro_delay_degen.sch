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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -1260 0 0 {name=R1
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -1140 0 0 {name=R2
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -1020 0 0 {name=R3
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -900 0 0 {name=R4
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -780 0 0 {name=R5
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -660 0 0 {name=R6
L=15
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MSRC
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPN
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MNN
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MPP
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MNP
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MLPP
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MLNP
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MLPN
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=MLNN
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
C {devices/ipin.sym} -200 -900 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -200 -860 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -200 -820 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -200 -780 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -200 -740 0 0 {name=p5 lab=VCS}
C {devices/iopin.sym} -200 -700 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 -660 0 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 100 -1290 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -1230 0 1 {name=l2 sig_type=std_logic lab=vres1}
C {devices/lab_pin.sym} 80 -1260 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -1170 0 1 {name=l4 sig_type=std_logic lab=vres1}
C {devices/lab_pin.sym} 100 -1110 0 1 {name=l5 sig_type=std_logic lab=vres2}
C {devices/lab_pin.sym} 80 -1140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -1050 0 1 {name=l7 sig_type=std_logic lab=vres2}
C {devices/lab_pin.sym} 100 -990 0 1 {name=l8 sig_type=std_logic lab=vres3}
C {devices/lab_pin.sym} 80 -1020 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -930 0 1 {name=l10 sig_type=std_logic lab=vres3}
C {devices/lab_pin.sym} 100 -870 0 1 {name=l11 sig_type=std_logic lab=vres4}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -810 0 1 {name=l13 sig_type=std_logic lab=vres4}
C {devices/lab_pin.sym} 100 -750 0 1 {name=l14 sig_type=std_logic lab=vres5}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -690 0 1 {name=l16 sig_type=std_logic lab=vres5}
C {devices/lab_pin.sym} 100 -630 0 1 {name=l17 sig_type=std_logic lab=vdeg}
C {devices/lab_pin.sym} 80 -660 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l19 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l20 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l21 sig_type=std_logic lab=vdeg}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l24 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l25 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l28 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l32 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l33 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l36 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l39 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l40 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l41 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l43 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l44 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l47 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l48 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l49 sig_type=std_logic lab=vsrc}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l51 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l52 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l54 sig_type=std_logic lab=VSS}
