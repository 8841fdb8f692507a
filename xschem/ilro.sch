v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* ilro.sch  four-stage injection-locked ring with node loads
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 300 -80 300 -100 {}
N 300 -100 330 -100 {}
N 550 170 550 150 {}
N 550 150 580 150 {}
N 420 -40 420 210 {}
N 420 210 450 210 {}
N 440 -20 440 230 {}
N 440 230 450 230 {}
N 400 -40 420 -40 {}
N 420 -40 660 -40 {}
N 660 -40 660 -20 {}
N 660 -20 700 -20 {}
N 400 -20 440 -20 {}
N 440 -20 640 -20 {}
N 640 -20 640 -60 {}
N 640 -60 680 -60 {}
N 680 -60 680 -40 {}
N 680 -40 700 -40 {}
N 800 -80 800 -100 {}
N 800 -100 830 -100 {}
N 1050 170 1050 150 {}
N 1050 150 1080 150 {}
N 920 -40 920 210 {}
N 920 210 950 210 {}
N 940 -20 940 230 {}
N 940 230 950 230 {}
N 900 -40 920 -40 {}
N 920 -40 1160 -40 {}
N 1160 -40 1160 -20 {}
N 1160 -20 1200 -20 {}
N 900 -20 940 -20 {}
N 940 -20 1140 -20 {}
N 1140 -20 1140 -60 {}
N 1140 -60 1180 -60 {}
N 1180 -60 1180 -40 {}
N 1180 -40 1200 -40 {}
N 950 270 930 270 {}
N 930 270 930 290 {}
N 930 290 950 290 {}
N 930 290 930 310 {}
N 1300 -80 1300 -100 {}
N 1300 -100 1330 -100 {}
N 1550 170 1550 150 {}
N 1550 150 1580 150 {}
N 1420 -40 1420 210 {}
N 1420 210 1450 210 {}
N 1440 -20 1440 230 {}
N 1440 230 1450 230 {}
N 1400 -40 1420 -40 {}
N 1420 -40 1660 -40 {}
N 1660 -40 1660 -20 {}
N 1660 -20 1700 -20 {}
N 1400 -20 1440 -20 {}
N 1440 -20 1640 -20 {}
N 1640 -20 1640 -60 {}
N 1640 -60 1680 -60 {}
N 1680 -60 1680 -40 {}
N 1680 -40 1700 -40 {}
N 1450 270 1430 270 {}
N 1430 270 1430 290 {}
N 1430 290 1450 290 {}
N 1430 290 1430 310 {}
N 1800 -80 1800 -100 {}
N 1800 -100 1830 -100 {}
N 2050 170 2050 150 {}
N 2050 150 2080 150 {}
N 1920 -40 1920 210 {}
N 1920 210 1950 210 {}
N 1940 -20 1940 230 {}
N 1940 230 1950 230 {}
N 1950 270 1930 270 {}
N 1930 270 1930 290 {}
N 1930 290 1950 290 {}
N 1930 290 1930 310 {}
N 1900 -40 1920 -40 {}
N 1920 -40 1950 -40 {}
N 1950 -40 1950 -120 {}
N 1950 -120 150 -120 {}
N 150 -120 150 -40 {}
N 150 -40 200 -40 {}
N 1900 -20 1940 -20 {}
N 1940 -20 1970 -20 {}
N 1970 -20 1970 -140 {}
N 1970 -140 130 -140 {}
N 130 -140 130 -20 {}
N 130 -20 200 -20 {}
N 0 290 450 290 {}
N 0 270 450 270 {}
N 0 420 60 420 {}
N 0 460 60 460 {}
N 0 -260 60 -260 {}
N 0 520 60 520 {}
N 2340 310 2340 280 {}
N 2340 340 2370 340 {}
N 2340 550 2340 580 {}
N 2340 520 2370 520 {}
N 2340 370 2340 430 {}
N 2340 430 2340 490 {}
N 2300 340 2280 340 {}
N 2280 340 2280 430 {}
N 2280 430 2280 520 {}
N 2280 520 2300 520 {}
N 2340 430 2460 430 {}
N 2340 640 2340 610 {}
N 2340 670 2370 670 {}
N 2340 880 2340 910 {}
N 2340 850 2370 850 {}
N 2340 700 2340 760 {}
N 2340 760 2340 820 {}
N 2300 670 2280 670 {}
N 2280 670 2280 760 {}
N 2280 760 2280 850 {}
N 2280 850 2300 850 {}
N 2340 760 2460 760 {}
N 1650 230 1680 230 {}
N 1680 230 1680 430 {}
N 1680 430 2280 430 {}
N 1150 230 1180 230 {}
N 1180 230 1180 760 {}
N 1180 760 2280 760 {}
C {ilro_delay.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 200 20 0 0 {name=l1 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 200 40 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 330 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 80 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {ilro_load.sym} 550 250 0 0 {name=xl1}
C {devices/lab_pin.sym} 450 250 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 550 330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 500 -40 0 0 {name=l8 sig_type=std_logic lab=V1P}
C {devices/lab_wire.sym} 500 -20 0 0 {name=l9 sig_type=std_logic lab=V1N}
C {ilro_delay.sym} 800 0 0 0 {name=x2}
C {devices/lab_pin.sym} 700 20 0 0 {name=l10 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 700 40 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 830 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 80 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {ilro_load.sym} 1050 250 0 0 {name=xl2}
C {devices/lab_pin.sym} 950 250 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1080 150 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1000 -40 0 0 {name=l17 sig_type=std_logic lab=V2P}
C {devices/lab_wire.sym} 1000 -20 0 0 {name=l18 sig_type=std_logic lab=V2N}
C {devices/lab_pin.sym} 930 310 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {ilro_delay.sym} 1300 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1200 20 0 0 {name=l20 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1330 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 80 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {ilro_load.sym} 1550 250 0 0 {name=xl3}
C {devices/lab_pin.sym} 1450 250 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1550 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1500 -40 0 0 {name=l27 sig_type=std_logic lab=V3P}
C {devices/lab_wire.sym} 1500 -20 0 0 {name=l28 sig_type=std_logic lab=V3N}
C {devices/lab_pin.sym} 1430 310 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {ilro_delay.sym} 1800 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1700 20 0 0 {name=l30 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1830 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1800 80 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {ilro_load.sym} 2050 250 0 0 {name=xl4}
C {devices/lab_pin.sym} 1950 250 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2050 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1930 310 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1000 -120 0 0 {name=l38 sig_type=std_logic lab=V4P}
C {devices/lab_wire.sym} 1000 -140 0 0 {name=l39 sig_type=std_logic lab=V4N}
C {devices/ipin.sym} 0 290 0 0 {name=p40 lab=INJP}
C {devices/ipin.sym} 0 270 0 0 {name=p41 lab=INJN}
C {devices/ipin.sym} 0 420 0 0 {name=p42 lab=VCS}
C {devices/lab_pin.sym} 60 420 0 1 {name=l43 sig_type=std_logic lab=VCS}
C {devices/ipin.sym} 0 460 0 0 {name=p44 lab=VBP}
C {devices/lab_pin.sym} 60 460 0 1 {name=l45 sig_type=std_logic lab=VBP}
C {devices/iopin.sym} 0 -260 0 1 {name=p46 lab=VDD}
C {devices/lab_pin.sym} 60 -260 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} 0 520 0 1 {name=p48 lab=VSS}
C {devices/lab_pin.sym} 60 520 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2320 340 0 0 {name=MOP2
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 520 0 0 {name=MON2
W=0.42
L=2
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
C {devices/lab_pin.sym} 2340 280 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 340 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 580 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2370 520 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2460 430 0 0 {name=p54 lab=OSC}
C {sky130_fd_pr/pfet_01v8.sym} 2320 670 0 0 {name=MOP1
W=0.42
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
C {sky130_fd_pr/nfet_01v8.sym} 2320 850 0 0 {name=MON1
W=0.42
L=2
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
C {devices/lab_pin.sym} 2340 610 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2370 670 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2340 910 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2370 850 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 2460 760 0 0 {name=p59 lab=V2NBUF}
C {devices/lab_wire.sym} 1900 430 0 0 {name=l60 sig_type=std_logic lab=y3n}
C {devices/lab_wire.sym} 1900 760 0 0 {name=l61 sig_type=std_logic lab=y2n}
