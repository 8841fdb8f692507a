v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* resistor_tb.sch  extracted serpentine values against the requested ones
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 100 -10 100 -40 {}
N 100 -40 400 -40 {}
N 100 50 100 100 {}
N 250 30 250 0 {}
N 250 0 400 0 {}
N 250 90 250 100 {}
N 600 -40 700 -40 {}
N 700 -40 700 0 {}
N 600 0 700 0 {}
N 700 0 700 100 {}
N 500 80 500 100 {}
C {prim_resistor.sym} 500 0 0 0 {name=xdut}
C {devices/vsource.sym} 100 20 0 0 {name=Vr1 value=\{bias\} savecurrent=false}
C {devices/gnd.sym} 100 100 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 250 60 0 0 {name=Vr2 value=\{bias\} savecurrent=false}
C {devices/gnd.sym} 250 100 0 0 {name=l2 lab=GND}
C {devices/gnd.sym} 700 100 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 500 100 0 0 {name=l4 lab=GND}
C {devices/code.sym} 0 200 0 0 {name=control only_toplevel=false value="* The requested values are those of PRIM_RESISTORS in thinring/cells.py.
* A bias of 0.1 V keeps the voltage coefficients of the kit's model out of
* the figure, below 0.01 % for either serpentine.
.param bias = 0.1
.param r1_requested = 500e3
.param r2_requested = 200e3

.csparam bias = \{bias\}
.csparam r1_requested = \{r1_requested\}
.csparam r2_requested = \{r2_requested\}

.control
set num_threads = 1
op

let r1_ohm = bias / -i(vr1)
let r2_ohm = bias / -i(vr2)
let r1_error = abs(100 * (r1_ohm / r1_requested - 1))
let r2_error = abs(100 * (r2_ohm / r2_requested - 1))
echo \\"r1_ohm = $&r1_ohm\\"
echo \\"r2_ohm = $&r2_ohm\\"
echo \\"error_pct = $&r1_error\\"
echo \\"error_pct = $&r2_error\\"
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
