v {xschem version=3.4.5 file_version=1.2
* ============================================================================
* stage_ring_tb.sch  four extracted delay stages in a ring
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
N 300 -80 300 -140 {}
N 300 80 300 140 {}
N 200 20 170 20 {}
N 200 40 170 40 {}
N 400 -40 430 -40 {}
N 430 -40 500 -40 {}
N 400 -20 470 -20 {}
N 470 -20 500 -20 {}
N 600 -80 600 -140 {}
N 600 80 600 140 {}
N 500 20 470 20 {}
N 500 40 470 40 {}
N 700 -40 730 -40 {}
N 730 -40 800 -40 {}
N 700 -20 770 -20 {}
N 770 -20 800 -20 {}
N 900 -80 900 -140 {}
N 900 80 900 140 {}
N 800 20 770 20 {}
N 800 40 770 40 {}
N 1000 -40 1030 -40 {}
N 1030 -40 1100 -40 {}
N 1000 -20 1070 -20 {}
N 1070 -20 1100 -20 {}
N 1200 -80 1200 -140 {}
N 1200 80 1200 140 {}
N 1100 20 1070 20 {}
N 1100 40 1070 40 {}
N 1300 -40 1340 -40 {}
N 1300 -20 1340 -20 {}
N 200 -40 170 -40 {}
N 200 -20 170 -20 {}
N -440 -70 -440 -140 {}
N -440 -10 -440 140 {}
N -320 -70 -320 -90 {}
N -320 -90 -290 -90 {}
N -320 -10 -320 140 {}
N -200 -70 -200 -110 {}
N -200 -110 -40 -110 {}
N -40 -110 -40 -90 {}
N -200 -10 -200 140 {}
N -40 -60 -10 -60 {}
N -10 -60 -10 -110 {}
N -10 -110 -40 -110 {}
N -80 -60 -100 -60 {}
N -100 -60 -100 0 {}
N -100 0 -40 0 {}
N -40 -30 -40 0 {}
N -40 0 40 0 {}
N -40 0 -40 30 {}
N -40 90 -40 140 {}
N -440 -140 300 -140 {}
N 300 -140 600 -140 {}
N 600 -140 900 -140 {}
N 900 -140 1200 -140 {}
N -440 140 -320 140 {}
N -320 140 -200 140 {}
N -200 140 -40 140 {}
N -40 140 300 140 {}
N 300 140 600 140 {}
N 600 140 900 140 {}
N 900 140 1200 140 {}
C {ilro_delay.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 170 20 0 0 {name=lvcs1 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 170 40 0 0 {name=lvbp1 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 430 -40 0 0 {name=ls1p sig_type=std_logic lab=s1p}
C {devices/lab_wire.sym} 470 -20 0 0 {name=ls1n sig_type=std_logic lab=s1n}
C {ilro_delay.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 470 20 0 0 {name=lvcs2 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 470 40 0 0 {name=lvbp2 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 730 -40 0 0 {name=ls2p sig_type=std_logic lab=s2p}
C {devices/lab_wire.sym} 770 -20 0 0 {name=ls2n sig_type=std_logic lab=s2n}
C {ilro_delay.sym} 900 0 0 0 {name=x3}
C {devices/lab_pin.sym} 770 20 0 0 {name=lvcs3 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 770 40 0 0 {name=lvbp3 sig_type=std_logic lab=vbp}
C {devices/lab_wire.sym} 1030 -40 0 0 {name=ls3p sig_type=std_logic lab=s3p}
C {devices/lab_wire.sym} 1070 -20 0 0 {name=ls3n sig_type=std_logic lab=s3n}
C {ilro_delay.sym} 1200 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1070 20 0 0 {name=lvcs4 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1070 40 0 0 {name=lvbp4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1340 -40 0 1 {name=ls4p sig_type=std_logic lab=s4p}
C {devices/lab_pin.sym} 1340 -20 0 1 {name=ls4n sig_type=std_logic lab=s4n}
C {devices/lab_pin.sym} 170 -40 0 0 {name=lin1 sig_type=std_logic lab=s4n}
C {devices/lab_pin.sym} 170 -20 0 0 {name=lin2 sig_type=std_logic lab=s4p}
C {devices/vsource.sym} -440 -40 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -440 -140 0 0 {name=lvdd sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -440 140 0 0 {name=lgnd lab=GND}
C {devices/vsource.sym} -320 -40 0 0 {name=Vcs value=0.9 savecurrent=false}
C {devices/lab_pin.sym} -290 -90 0 1 {name=lvcs sig_type=std_logic lab=vcs}
C {devices/vsource.sym} -200 -40 0 0 {name=Vddb value=\{vdd\} savecurrent=false}
C {sky130_fd_pr/pfet_01v8.sym} -60 -60 0 0 {name=Mdiode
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
C {devices/lab_pin.sym} 40 0 0 1 {name=lvbp sig_type=std_logic lab=vbp}
C {devices/isource.sym} -40 60 0 0 {name=Ibias value=100n}
C {devices/code.sym} -440 240 0 0 {name=control only_toplevel=false value=".ic v(s1p)=\{vdd\} v(s1n)=0 v(s2p)=\{vdd\} v(s2n)=0 v(s3p)=0 v(s3n)=\{vdd\} v(s4p)=0 v(s4n)=\{vdd\}

* A 1 TOhm shunt on every node lets the operating point of some mismatch
* samples converge, where the body of the kit's res_xhigh_po overflows in
* gmin stepping. It draws 2 pA at most, far below the stage currents.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads = 1

* Vectors made before the first run live in the constant plot and outlive
* every transient plot, which is destroyed once it is read
let window_start = 2e-6
let run_time     = 10e-6
let max_step     = 2e-9
let steps_max    = 8
let gain_delta   = 0.02
let tolerance    = 0.002

let targets    = vector(3)
let targets[0] = 2.0e6
let targets[1] = 2.2e6
let targets[2] = 1.8e6
let found      = vector(3)
let found_f    = vector(3)
let probes     = vector(4)
let table_v    = vector(40) * 0
let table_f    = vector(40) * 0
let around     = vector(2)

let rows = 0
let runs = 0
let vtry = 0
let ftry = 0
let edges = 0
let current_a = 0
let unclean = 0
let swing = 0
let vdd_volts = 0
let phase = 0
let index = 0
let step = 0
let run_now = 0
let va = 0
let fa = 0
let vb = 0
let fb = 0
let kept = 0
let best_v = 0
let best_f = 0
let target = 0

op
let vdd_volts = v(vdd)
destroy $curplot
let probes[0] = 0.4
let probes[1] = 1.4
let probes[2] = 0
let probes[3] = vdd_volts

* ----------------------------------------------------------------------------
* One transient a pass
* ----------------------------------------------------------------------------

* phase 0 runs the pump range ends, and the rails only where a target lies
* past them. Phase 1 runs a regula falsi (Illinois) search on each target
* from the tightest bracket in the table, 2.0 MHz first so that the later
* searches start close. Phase 2 runs the gain points.
while phase lt 3
  let run_now = 0

  if phase eq 0
    let vtry = probes[index]
    let run_now = 1
    if index eq 2
      let run_now = table_f[0] lt targets[1]
    end
    if index eq 3
      let run_now = table_f[1] gt targets[2]
    end
  end

  if phase eq 1
    if step eq 0
      let target = targets[index]
      let va = -1
      let vb = 99
      let best_v = table_v[0]
      let best_f = table_f[0]
      let row = 0
      while row lt rows
        if abs(table_f[row] - target) lt abs(best_f - target)
          let best_v = table_v[row]
          let best_f = table_f[row]
        end
        if (table_f[row] gt target) * (table_v[row] gt va)
          let va = table_v[row]
          let fa = table_f[row] - target
        end
        if (table_f[row] lt target) * (table_v[row] lt vb)
          let vb = table_v[row]
          let fb = table_f[row] - target
        end
        let row = row + 1
      end
      let kept = 0
    end
    let open = (va gt -1) * (vb lt 99) * (step lt steps_max)
    let open = open * (abs(best_f - target) ge tolerance * target)
    if open gt 0
      let vtry = (va * fb - vb * fa) / (fb - fa)
      let run_now = 1
    end
  end

  if phase eq 2
    let vtry = found[0] + (2 * index - 1) * gain_delta
    let run_now = 1
  end

  if run_now gt 0
    alter vcs dc = $&vtry
    tran $&max_step $&run_time 0 $&max_step
    let wave = v(s2n)
    let count = length(wave)
    let half = mean(v(vdd)) / 2
    let before = wave[0,count-2]
    let after = wave[1,count-1]
    let t0 = time[0,count-2]
    let t1 = time[1,count-1]
    let rising = (before lt half) * (after ge half) * (t1 ge window_start)
    let crossing = t0 + (half - before) / (after - before + 1e-15) * (t1 - t0)
    let edges = mean(rising) * length(rising)
    let ftry = 0
    if edges ge 3
      let first = vecmin(crossing * rising + (1 - rising))
      let last = vecmax(crossing * rising)
      let ftry = (edges - 1) / (last - first)
    end
    if (phase eq 2) * (index eq 0)
      let late = time ge window_start
      let current_a = mean(-i(vdd) * late) / mean(late)
      let low = 0.2 * mean(v(vdd))
      let high = 0.8 * mean(v(vdd))
      let rising_low = (before lt low) * (after ge low) * (t1 ge window_start)
      let rising_high = (before lt high) * (after ge high) * (t1 ge window_start)
      let edges_low = mean(rising_low) * length(rising_low)
      let edges_high = mean(rising_high) * length(rising_high)
      let unclean = edges

      * Crossings are compared between the first at 20 % and the last at
      * 80 % of VDD, so an edge cut by either end of the window is not
      * taken for a glitch
      if (edges_low ge 1) * (edges_high ge 1)
        let cross_low = t0 + (low - before) / (after - before + 1e-15) * (t1 - t0)
        let cross_high = t0 + (high - before) / (after - before + 1e-15) * (t1 - t0)
        let from = vecmin(cross_low * rising_low + (1 - rising_low))
        let until = vecmax(cross_high * rising_high)
        let mid_in = rising * (crossing ge from) * (crossing le until)
        let low_in = rising_low * (cross_low ge from) * (cross_low le until)
        let high_in = rising_high * (cross_high ge from) * (cross_high le until)
        let count_mid = mean(mid_in) * length(mid_in)
        let count_low = mean(low_in) * length(low_in)
        let count_high = mean(high_in) * length(high_in)
        let unclean = abs(count_mid - count_low) + abs(count_mid - count_high)
      end
      let swing = (vecmax(wave * late) - vecmin(wave * late + (1 - late) * 9)) / mean(v(vdd))
    end
    let runs = runs + 1
    echo \\"step vcs_v = $&vtry edges = $&edges f0_hz = $&ftry\\"
    destroy $curplot
    let table_v[rows] = vtry
    let table_f[rows] = ftry
    let rows = rows + 1
  end

  * advance
  if phase eq 0
    let index = index + 1
    if index eq 4
      let phase = 1
      let index = 0
      let step = 0
    end
  else
    if phase eq 1
      if run_now gt 0
        let step = step + 1
        if abs(ftry - target) lt abs(best_f - target)
          let best_v = vtry
          let best_f = ftry
        end
        if ftry gt target
          let va = vtry
          let fa = ftry - target
          if kept lt 0
            let fb = fb / 2
          end
          let kept = -1
        else
          let vb = vtry
          let fb = ftry - target
          if kept gt 0
            let fa = fa / 2
          end
          let kept = 1
        end
      else
        let found[index] = best_v
        let found_f[index] = best_f
        let index = index + 1
        let step = 0
        if index eq 3
          let phase = 2
          let index = 0
        end
      end
    else
      let around[index] = ftry
      let index = index + 1
      if index eq 2
        let phase = 3
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let vcs_2mhz_v = found[0]
let err_2mhz_pct = 100 * abs(found_f[0] - targets[0]) / targets[0]
let vcs_2p2mhz_v = found[1]
let err_2p2mhz_pct = 100 * abs(found_f[1] - targets[1]) / targets[1]
let vcs_1p8mhz_v = found[2]
let err_1p8mhz_pct = 100 * abs(found_f[2] - targets[2]) / targets[2]
let gain_mhz_per_v = (around[0] - around[1]) / (2 * gain_delta) / 1e6
let ring_current_ua = current_a * 1e6
let swing_pct = 100 * swing
let f0_at_0p4v_mhz = table_f[0] / 1e6
let f0_at_1p4v_mhz = table_f[1] / 1e6
echo \\"vcs_1p8mhz_v = $&vcs_1p8mhz_v\\"
echo \\"err_1p8mhz_pct = $&err_1p8mhz_pct\\"
echo \\"vcs_2p2mhz_v = $&vcs_2p2mhz_v\\"
echo \\"err_2p2mhz_pct = $&err_2p2mhz_pct\\"
echo \\"vcs_2mhz_v = $&vcs_2mhz_v\\"
echo \\"err_2mhz_pct = $&err_2mhz_pct\\"
echo \\"gain_mhz_per_v = $&gain_mhz_per_v\\"
echo \\"ring_current_ua = $&ring_current_ua\\"
echo \\"unclean_edges = $&unclean\\"
echo \\"swing_pct = $&swing_pct\\"
echo \\"f0_at_0p4v_mhz = $&f0_at_0p4v_mhz\\"
echo \\"f0_at_1p4v_mhz = $&f0_at_1p4v_mhz\\"
echo \\"transient_runs = $&runs\\"
.endc
"}
