v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* limiter_tb.sch  duty, levels and edges of B into the slicer
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 60 30 60 -160 {}
N 60 -160 500 -160 {}
N 500 -160 500 -80 {}
N 60 90 60 140 {}
N 200 30 200 -20 {}
N 200 -20 400 -20 {}
N 200 90 200 140 {}
N 320 20 400 20 {}
N 320 20 320 200 {}
N 320 200 320 250 {}
N 320 250 360 250 {}
N 360 230 360 250 {}
N 360 250 360 270 {}
N 360 330 360 360 {}
N 360 170 390 170 {}
N 390 170 460 170 {}
N 360 200 390 200 {}
N 390 200 390 170 {}
N 460 230 460 260 {}
N 500 80 500 120 {}
N 600 0 800 0 {}
N 740 80 740 40 {}
N 740 40 800 40 {}
N 740 140 740 180 {}
N 900 100 900 140 {}
N 1300 30 1300 -140 {}
N 1300 -140 900 -140 {}
N 900 -140 900 -60 {}
N 1300 90 1300 140 {}
N 1000 0 1160 0 {}
N 1160 0 1160 70 {}
N 1160 130 1160 160 {}
N 1000 40 1060 40 {}
N 1060 40 1060 70 {}
N 1060 130 1060 160 {}
C {devices/vsource.sym} 60 60 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 60 140 0 0 {name=l1 lab=GND}
C {devices/lab_wire.sym} 280 -160 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 200 60 0 0 {name=Vif value="sin(0 \{amplitude\} \{f_if\} 0 0 \{-atan(f_hp/f_if)*57.29578\})" savecurrent=false}
C {devices/gnd.sym} 200 140 0 0 {name=l3 lab=GND}
C {devices/lab_wire.sym} 300 -20 0 0 {name=l4 sig_type=std_logic lab=if_in}
C {sky130_fd_pr/pfet_01v8.sym} 340 200 0 0 {name=Mdiode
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
C {devices/lab_wire.sym} 360 20 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/isource.sym} 360 300 0 0 {name=Ibias value=100n}
C {devices/gnd.sym} 360 360 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 460 200 0 0 {name=Vddb value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 460 260 0 0 {name=l7 lab=GND}
C {limiter.sym} 500 0 0 0 {name=xdut}
C {devices/gnd.sym} 500 120 0 0 {name=l8 lab=GND}
C {devices/lab_wire.sym} 700 0 0 0 {name=l9 sig_type=std_logic lab=b}
C {devices/vsource.sym} 740 110 0 0 {name=Ven value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 740 180 0 0 {name=l10 lab=GND}
C {slicer.sym} 900 20 0 0 {name=xslc}
C {devices/gnd.sym} 900 140 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 1300 60 0 0 {name=Vslicer value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 1300 140 0 0 {name=l12 lab=GND}
C {devices/lab_wire.sym} 1100 -140 0 0 {name=l13 sig_type=std_logic lab=vdd_slicer}
C {devices/lab_wire.sym} 1100 0 0 0 {name=l14 sig_type=std_logic lab=injp}
C {devices/capa.sym} 1160 100 0 0 {name=Cinjp m=1 value=10f}
C {devices/gnd.sym} 1160 160 0 0 {name=l15 lab=GND}
C {devices/lab_wire.sym} 1030 40 0 0 {name=l16 sig_type=std_logic lab=injn}
C {devices/capa.sym} 1060 100 0 0 {name=Cinjn m=1 value=5f}
C {devices/gnd.sym} 1060 160 0 0 {name=l17 lab=GND}
C {devices/code.sym} 0 460 0 0 {name=control only_toplevel=false value=".param f_if=1.875e6 amplitude=0.15 f_hp=64e3 max_step=1n
.option method=gear reltol=1e-3

* IF_IN starts at the phase lead of the input high-pass (f_hp), so the
* coupled input starts on its steady path. From zero phase it would carry
* an offset of amplitude * f_hp / f_if that decays over microseconds, and
* the duty would settle more slowly.

.csparam step_max = \{max_step\}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* Vectors made before the first run live in the constant plot and outlive
* every transient plot, which is destroyed once it is written
let tones = vector(2)
let tones[0] = 1.875e6
let tones[1] = 2.125e6
let run = 0
let tone = 0
let stop = 0
let step = 0
let tries = 0
let retry = 0
let back = 0
let reruns = 0
let runs = 0

* B settles for 4.25 periods and 2 more are measured. The quarter period
* keeps the window ends away from B edges, which follow the zero crossings
* of IF_IN by the limiter delay, and the run goes on a quarter period past
* the window so that the slicer pulses that start in it also end in it.
*
* A run whose mean current flows back into either supply has diverged. The
* body of the kit's res_xhigh_po turns negative at a few hundred volts, and
* a Newton step that lands there can hold an R1 segment of the slicer on
* that branch (about one run in a hundred). Such a run is repeated at a
* smaller step, at most twice, and counted in reruns.
foreach file limiter_1875.txt limiter_2125.txt
  let tone = tones[run]
  let stop = 6.5 / tone
  alterparam f_if = $&tone
  let tries = 0
  let retry = 1
  while retry gt 0
    let step = step_max * (1 - 0.2 * tries)
    reset
    tran $&step $&stop 0 $&step
    let idd = -i(vdd)
    let slicer_idd = -i(vslicer)
    let count = length(time)
    let span = time[1,count-1] - time[0,count-2]
    let limiter_charge = mean((idd[0,count-2] + idd[1,count-1]) * span)
    let slicer_charge = mean((slicer_idd[0,count-2] + slicer_idd[1,count-1]) * span)
    let back = (limiter_charge lt 0) | (slicer_charge lt 0)
    let retry = back * (tries lt 2)
    if retry gt 0
      destroy $curplot
      let tries = tries + 1
      let reruns = reruns + 1
    end
  end
  wrdata $file vdd if_in b injp injn idd slicer_idd
  destroy $curplot
  let run = run + 1
end
let runs = run + reruns
echo \\"transient_runs = $&runs\\"
echo \\"reruns = $&reruns\\"
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
