v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* pump.sch  V_CS charge pump with its loop filter capacitor
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N -300 -940 1220 -940 {lab=VDD}
N -300 -40 1940 -40 {lab=VSS}
N -400 -810 -280 -810 {lab=UP}
N -260 -860 -280 -860 {lab=UP}
N -280 -860 -280 -760 {lab=UP}
N -280 -760 -260 -760 {lab=UP}
N -220 -830 -220 -790 {lab=UPB}
N -220 -860 -200 -860 {}
N -220 -760 -200 -760 {}
N -400 -310 -280 -310 {lab=DN}
N -260 -360 -280 -360 {lab=DN}
N -280 -360 -280 -260 {lab=DN}
N -280 -260 -260 -260 {lab=DN}
N -220 -330 -220 -290 {lab=DNB}
N -220 -360 -200 -360 {}
N -220 -260 -200 -260 {}
N -220 -890 -220 -940 {lab=VDD}
N -220 -230 -220 -40 {lab=VSS}
N -220 -310 -160 -310 {lab=DNB}
N 420 -740 420 -780 {lab=SU}
N 360 -660 360 -540 {lab=PB}
N 620 -740 620 -780 {lab=SU}
N 560 -660 560 -540 {lab=PB}
N 820 -740 820 -780 {lab=VDD}
N 760 -660 760 -540 {lab=PB}
N 820 -580 820 -540 {lab=PB}
N 1020 -740 1020 -780 {lab=VDD}
N 960 -660 960 -540 {lab=PB}
N 1020 -580 1020 -540 {lab=PB}
N 820 -780 1220 -780 {lab=VDD}
N 360 -540 1300 -540 {lab=PB}
N 200 -380 960 -380 {lab=IBIAS}
N 340 -240 340 -380 {lab=IBIAS}
N 400 -320 400 -380 {lab=IBIAS}
N 400 -160 400 -40 {lab=VSS}
N 480 -240 480 -380 {lab=IBIAS}
N 540 -320 540 -380 {lab=IBIAS}
N 540 -160 540 -40 {lab=VSS}
N 620 -240 620 -380 {lab=IBIAS}
N 680 -320 680 -380 {lab=IBIAS}
N 680 -160 680 -40 {lab=VSS}
N 760 -240 760 -380 {lab=IBIAS}
N 820 -320 820 -380 {lab=IBIAS}
N 820 -160 820 -40 {lab=VSS}
N 900 -240 900 -380 {lab=IBIAS}
N 960 -320 960 -380 {lab=IBIAS}
N 960 -160 960 -40 {lab=VSS}
N 1300 -320 1300 -540 {lab=PB}
N 1460 -160 1460 -40 {lab=VSS}
N 1600 -160 1600 -40 {lab=VSS}
N 1800 -330 1800 -40 {lab=VSS}
N 1220 -780 1220 -940 {lab=VDD}
N 1300 -160 1300 -40 {lab=VSS}
N 420 -780 820 -780 {lab=VDD}
N 420 -580 420 -510 {lab=XP}
N 620 -580 620 -510 {lab=XP}
N 420 -510 800 -510 {lab=XP}
N 700 -450 700 -440 {lab=VCS}
N 700 -480 720 -480 {}
N 800 -480 820 -480 {}
N 800 -450 800 -430 {lab=VSS}
N 700 -440 2040 -440 {lab=VCS}
N 1800 -390 1800 -440 {lab=VCS}
N 1100 -430 1100 -440 {lab=VCS}
N 1100 -370 1100 -320 {lab=XN}
N 1200 -370 1200 -350 {lab=XN}
N 1200 -350 1100 -350 {lab=XN}
N 1100 -400 1120 -400 {}
N 1200 -400 1220 -400 {}
N 1200 -430 1200 -450 {lab=VDD}
N 1100 -160 1100 -40 {lab=VSS}
N -220 -810 -120 -810 {lab=UPB}
C {devices/iopin.sym} -300 -940 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -40 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 200 -380 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=UP}
C {devices/ipin.sym} -400 -310 0 0 {name=p5 lab=DN}
C {devices/opin.sym} 2040 -440 0 0 {name=p6 lab=VCS}
C {sky130_fd_pr/pfet_01v8.sym} -240 -860 0 0 {name=MIUP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 -760 0 0 {name=MIUN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -860 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -760 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -240 -360 0 0 {name=MIDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 -260 0 0 {name=MIDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -200 -360 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -260 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -730 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 -390 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -310 0 1 {name=l7 sig_type=std_logic lab=DNB}
C {pump_pstack.sym} 420 -660 0 0 {name=xq1}
C {devices/lab_pin.sym} 480 -660 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {pump_pstack.sym} 620 -660 0 0 {name=xq2}
C {devices/lab_pin.sym} 680 -660 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {pump_pstack.sym} 820 -660 0 0 {name=xp1}
C {devices/lab_pin.sym} 880 -660 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {pump_pstack.sym} 1020 -660 0 0 {name=xp2}
C {devices/lab_pin.sym} 1080 -660 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {pump_pdummy.sym} 1400 -660 0 0 {name=xpd1}
C {devices/lab_pin.sym} 1400 -580 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {pump_pdummy.sym} 1540 -660 0 0 {name=xpd2}
C {devices/lab_pin.sym} 1540 -580 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {pump_nstack.sym} 400 -240 0 0 {name=xa1}
C {devices/lab_pin.sym} 460 -240 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {pump_nstack.sym} 540 -240 0 0 {name=xa2}
C {devices/lab_pin.sym} 600 -240 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {pump_nstack.sym} 680 -240 0 0 {name=xa3}
C {devices/lab_pin.sym} 740 -240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {pump_nstack.sym} 820 -240 0 0 {name=xa4}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {pump_nstack.sym} 960 -240 0 0 {name=xa5}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {pump_nstack.sym} 1100 -240 0 0 {name=xb}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1160 -240 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {pump_nstack.sym} 1300 -240 0 0 {name=xc}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1360 -240 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {pump_ndummy.sym} 1460 -240 0 0 {name=xnd1}
C {pump_ndummy.sym} 1600 -240 0 0 {name=xnd2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -360 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=4 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -480 0 0 {name=MKP L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 -480 0 0 {name=MKP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=MKN L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -400 0 0 {name=MKN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -480 0 0 {name=l101 sig_type=std_logic lab=UPB}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -480 0 0 {name=l103 sig_type=std_logic lab=UP}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l106 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 -400 0 0 {name=l108 sig_type=std_logic lab=DNB}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 -810 0 1 {name=l111 sig_type=std_logic lab=UPB}
