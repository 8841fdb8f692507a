v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* mismatch_tb.sch  pump currents, pulse steps and drift of V_CS
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 80 -30 80 -200 {}
N 80 -200 600 -200 {}
N 600 -200 600 -80 {}
N 460 -200 460 -170 {}
N 460 -110 460 -20 {}
N 460 -20 500 -20 {}
N 300 90 300 0 {}
N 300 0 500 0 {}
N 380 90 380 20 {}
N 380 20 500 20 {}
N 700 0 800 0 {}
N 800 60 800 90 {}
N 80 30 80 180 {}
N 300 150 300 180 {}
N 380 150 380 180 {}
N 600 80 600 180 {}
N 800 150 800 180 {}
N 80 180 800 180 {}
C {pump.sym} 600 0 0 0 {name=xdut}
C {devices/vsource.sym} 80 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/isource.sym} 460 -140 0 0 {name=Ibias value=\{ibias\}}
C {devices/vsource.sym} 300 120 0 0 {name=Vup value="dc 0 pwl(0 0 1001u 0 1001.01u \{vdd\} 1001.5u \{vdd\} 1001.51u 0)" savecurrent=false}
C {devices/vsource.sym} 380 120 0 0 {name=Vdn value="dc 0 pwl(0 0 1101u 0 1101.01u \{vdd\} 1101.5u \{vdd\} 1101.51u 0)" savecurrent=false}
C {devices/res.sym} 800 30 0 0 {name=Rhold value=1 footprint=1206 device=resistor}
C {devices/vsource.sym} 800 120 0 0 {name=Vhold value=\{vout\} savecurrent=false}
C {devices/lab_pin.sym} 760 0 0 0 {name=l1 sig_type=std_logic lab=VCS}
C {devices/gnd.sym} 440 180 0 0 {name=l2 lab=GND}
C {devices/code.sym} 0 300 0 0 {name=control only_toplevel=false value="* Rhold ties VCS to vout for the currents, and is opened for the
* transient, which starts from vout. With UP and DN low for the first
* millisecond it gives the drift. A 0.5 us UP pulse at 1001 us and a DN
* pulse at 1101 us follow, each read 100 us on and 5 us on. idd_na is the
* supply current with UP high, IBIAS included.
.param vout = 0.9 pulse = 0 ibias = 100e-9 max_step = 200n
.ic v(vcs) = \{vout\}

.csparam vdd = \{vdd\}
.csparam pulse = \{pulse\}
.csparam step_max = \{max_step\}

.control
set num_threads = 1

* up current with UP high, down current with DN high
alter vup dc = $&vdd
op
alter vup dc = 0
alter vdn dc = $&vdd
op
let i_up = op1.vhold#branch
let i_down = -op2.vhold#branch
let i_up_na = 1e9 * i_up
let i_down_na = 1e9 * i_down
let mismatch_pct = 100 * abs(i_up - i_down) / ((i_up + i_down) / 2)
let idd_na = -1e9 * op1.vdd#branch
echo \\"i_up_na = $&i_up_na\\"
echo \\"i_down_na = $&i_down_na\\"
echo \\"mismatch_pct = $&mismatch_pct\\"
echo \\"idd_na = $&idd_na\\"

if pulse gt 0.5
  alter vdn dc = 0
  alter rhold resistance = 1e15
  tran 10n 1201u 0 $&step_max
  meas tran v_start find v(vcs) at=0
  meas tran v_rest find v(vcs) at=1000u
  meas tran v_before find v(vcs) at=1000.9u
  meas tran v_up_5us find v(vcs) at=1006u
  meas tran v_up find v(vcs) at=1100.9u
  meas tran v_down_5us find v(vcs) at=1106u
  meas tran v_end find v(vcs) at=1200.9u
  let drift_signed_mv = 1000 * (v_rest - v_start)
  let drift_mv = abs(drift_signed_mv)
  let step_up_mv = 1000 * (v_up - v_before)
  let step_down_mv = 1000 * (v_up - v_end)
  let step_up_5us_mv = 1000 * (v_up_5us - v_before)
  let step_down_5us_mv = 1000 * (v_up - v_down_5us)
  echo \\"drift_mv = $&drift_mv\\"
  echo \\"drift_signed_mv = $&drift_signed_mv\\"
  echo \\"step_up_mv = $&step_up_mv\\"
  echo \\"step_down_mv = $&step_down_mv\\"
  echo \\"step_up_5us_mv = $&step_up_5us_mv\\"
  echo \\"step_down_5us_mv = $&step_down_5us_mv\\"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
