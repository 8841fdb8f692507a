v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* slicer_tb.sch  pulse widths and current of the extracted slicer
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 600 80 600 140 {}
N 80 30 80 -140 {}
N 80 -140 600 -140 {}
N 600 -140 600 -80 {}
N 80 90 80 140 {}
N 220 30 220 -20 {}
N 220 -20 500 -20 {}
N 220 90 220 140 {}
N 360 50 360 20 {}
N 360 20 500 20 {}
N 360 110 360 140 {}
N 700 -20 800 -20 {}
N 800 -20 800 10 {}
N 800 70 800 140 {}
N 700 20 900 20 {}
N 900 20 900 50 {}
N 900 110 900 140 {}
C {slicer.sym} 600 0 0 0 {name=xdut}
C {devices/gnd.sym} 600 140 0 0 {name=g1 lab=GND}
C {devices/vsource.sym} 80 60 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_wire.sym} 340 -140 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 80 140 0 0 {name=g2 lab=GND}
C {devices/vsource.sym} 220 60 0 0 {name=Vb value="pulse(0 \{vdd\} \{0.25/f_b\} 1n 1n \{duty/f_b-1n\} \{1/f_b\})" savecurrent=false}
C {devices/lab_wire.sym} 420 -20 0 0 {name=l2 sig_type=std_logic lab=b}
C {devices/gnd.sym} 220 140 0 0 {name=g3 lab=GND}
C {devices/vsource.sym} 360 80 0 0 {name=Ven value="pwl(0 \{vdd\} \{4.5/f_b\} \{vdd\} \{4.5/f_b+1n\} 0)" savecurrent=false}
C {devices/lab_wire.sym} 440 20 0 0 {name=l3 sig_type=std_logic lab=inj_en}
C {devices/gnd.sym} 360 140 0 0 {name=g4 lab=GND}
C {devices/lab_wire.sym} 760 -20 0 0 {name=l4 sig_type=std_logic lab=injp}
C {devices/capa.sym} 800 40 0 0 {name=Cinjp m=1 value=10f}
C {devices/gnd.sym} 800 140 0 0 {name=g5 lab=GND}
C {devices/lab_wire.sym} 860 20 0 0 {name=l5 sig_type=std_logic lab=injn}
C {devices/capa.sym} 900 80 0 0 {name=Cinjn m=1 value=5f}
C {devices/gnd.sym} 900 140 0 0 {name=g6 lab=GND}
C {devices/code.sym} 0 300 0 0 {name=control only_toplevel=false value=".param f_b=2e6 duty=0.5 max_step=2n
.option method=gear reltol=1e-3

* The run shape and the kit's mismatch switch, read by the control script
.csparam step_max = \{max_step\}
.csparam mismatch_sample = \{MC_MM_SWITCH\}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* Vectors made before the first run live in the constant plot and outlive
* every transient plot, which is destroyed once it is written
let tones = vector(3)
let tones[0] = 1.875e6
let tones[1] = 2.0e6
let tones[2] = 2.125e6
let duties = vector(3)
let duties[0] = 0.48
let duties[1] = 0.50
let duties[2] = 0.52
let run = 0
let runs = 0
let tone = 0
let share = 0
let stop = 0

* B rises first at a quarter period and settles for two periods, two more
* are measured, and INJ_EN falls a quarter period after the fifth rising
* edge. A mismatch sample runs only the outer tones at the outer duties.
foreach file slicer_1875_48.txt slicer_1875_50.txt slicer_1875_52.txt slicer_2000_48.txt slicer_2000_50.txt slicer_2000_52.txt slicer_2125_48.txt slicer_2125_50.txt slicer_2125_52.txt
  let tone = tones[floor(run / 3)]
  let share = duties[run - 3 * floor(run / 3)]
  let stop = 7 / tone
  let outer = (tone ne 2.0e6) & (share ne 0.50)
  if (mismatch_sample eq 0) | outer
    alterparam f_b = $&tone
    alterparam duty = $&share
    reset
    tran $&step_max $&stop 0 $&step_max
    let idd = -i(vdd)
    wrdata $file vdd b inj_en injp injn idd
    destroy $curplot
    let runs = runs + 1
  end
  let run = run + 1
end
echo \\"transient_runs = $&runs\\"
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
