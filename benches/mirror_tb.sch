v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* mirror_tb.sch  output current of the 1:4 mirror against its input
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 80 -30 80 -200 {}
N 80 -200 220 -200 {}
N 220 -200 220 -170 {}
N 220 -110 220 -80 {}
N 220 -20 220 0 {}
N 220 0 300 0 {}
N 300 0 400 0 {}
N 80 30 80 100 {}
N 500 80 500 100 {}
N 600 0 700 0 {}
N 700 0 700 30 {}
N 700 90 700 120 {}
N 700 120 840 120 {}
N 840 120 840 140 {}
N 840 200 840 240 {}
N 760 150 800 150 {}
N 800 190 780 190 {}
N 780 190 780 240 {}
C {prim_mirror.sym} 500 0 0 0 {name=xdut}
C {devices/vsource.sym} 80 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 80 100 0 0 {name=l1 lab=GND}
C {devices/isource.sym} 220 -140 0 0 {name=Iin value=\{iref\}}
C {devices/vsource.sym} 220 -50 0 0 {name=Vin value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 0 0 0 {name=lin sig_type=std_logic lab=IN}
C {devices/gnd.sym} 500 100 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 700 60 0 0 {name=Vout value=0 savecurrent=false}
C {devices/vcvs.sym} 840 170 0 0 {name=Eout value=1}
C {devices/lab_pin.sym} 760 150 0 0 {name=lcp sig_type=std_logic lab=IN}
C {devices/gnd.sym} 840 240 0 0 {name=l3 lab=GND}
C {devices/gnd.sym} 780 240 0 0 {name=l4 lab=GND}
C {devices/code.sym} 0 200 0 0 {name=control only_toplevel=false value="* The input current and the drawn ratio are those of prim_mirror in
* thinring/cells.py. Eout holds OUT at the voltage of IN, so the figure
* holds no output conductance.
.param iref = 100e-9
.param ratio = 4

.csparam iref = \{iref\}
.csparam ratio = \{ratio\}

.control
set num_threads = 1
op

let i_in = i(vin)
let i_out = -i(vout)
let i_in_na = 1e9 * i_in
let i_out_na = 1e9 * i_out
let v_in_v = v(in)
let ratio_error_pct = abs(100 * (i_out / (ratio * i_in) - 1))
echo \\"i_in_na = $&i_in_na\\"
echo \\"i_out_na = $&i_out_na\\"
echo \\"v_in_v = $&v_in_v\\"
echo \\"ratio_error_pct = $&ratio_error_pct\\"
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
