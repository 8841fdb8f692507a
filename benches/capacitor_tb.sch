v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* capacitor_tb.sch  plate capacitance of the extracted MIM arrays
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 100 -10 100 -40 {}
N 100 -40 300 -40 {}
N 100 50 100 120 {}
N 300 40 220 40 {}
N 220 40 220 50 {}
N 220 110 220 120 {}
N 700 -10 700 -40 {}
N 700 -40 500 -40 {}
N 700 50 700 120 {}
N 500 40 580 40 {}
N 580 40 580 50 {}
N 580 110 580 120 {}
C {prim_capacitor.sym} 400 0 0 0 {name=xdut}
C {devices/vsource.sym} 100 20 0 0 {name=Vt1 value="dc 0 ac 1 pwl(0 0 \{ramp1_start\} 0 \{ramp1_start+ramp_time\} 1)" savecurrent=false}
C {devices/gnd.sym} 100 120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 220 80 0 0 {name=Vs1 value=0 savecurrent=false}
C {devices/gnd.sym} 220 120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 700 20 0 0 {name=Vt2 value="dc 0 ac 1 pwl(0 0 \{ramp2_start\} 0 \{ramp2_start+ramp_time\} 1)" savecurrent=false}
C {devices/gnd.sym} 700 120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 580 80 0 0 {name=Vs2 value=0 savecurrent=false}
C {devices/gnd.sym} 580 120 0 0 {name=l4 lab=GND}
C {devices/code.sym} 0 220 0 0 {name=control only_toplevel=false value=".param ramp_time=1u ramp1_start=0.1u ramp2_start=2.1u

* The bottom plates return through Vs1 and Vs2 at 0 V, so the plates'
* capacitance to the substrate carries no current through them.
.control
set num_threads = 1

* Requested values, as asked of MimArray in thinring/cells.py
let c1_requested = 0.2e-12
let c2_requested = 1.0e-12
let f_test       = 1e6
let step_max     = 10e-9
let stop_time    = 4e-6

* Plate capacitance from the AC current, one array driven at a time so the
* coupling between the arrays stays out
alter @vt2[acmag] = 0
ac lin 1 $&f_test $&f_test
let c1_f = abs(imag(i(vs1))) / (2 * pi * f_test)
let c1_error = 100 * abs(c1_f / c1_requested - 1)
echo \\"c1_f = $&c1_f\\"
echo \\"error_pct = $&c1_error\\"
destroy $curplot

alter @vt1[acmag] = 0
alter @vt2[acmag] = 1
ac lin 1 $&f_test $&f_test
let c2_f = abs(imag(i(vs2))) / (2 * pi * f_test)
let c2_error = 100 * abs(c2_f / c2_requested - 1)
echo \\"c2_f = $&c2_f\\"
echo \\"error_pct = $&c2_error\\"
destroy $curplot

* Second method: the charge through each bottom plate over a 1 V ramp of
* its top plate, the ramps one after the other
tran $&step_max $&stop_time 0 $&step_max
meas tran q1 integ i(vs1) from=0 to=2u
meas tran q2 integ i(vs2) from=2u to=4u
let c1_charge_f = abs(q1)
let c2_charge_f = abs(q2)
echo \\"c1_charge_f = $&c1_charge_f\\"
echo \\"c2_charge_f = $&c2_charge_f\\"
destroy $curplot

shell sh $ROOT/benches/cpu_time.sh
.endc
"}
