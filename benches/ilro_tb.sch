v {xschem version=3.4.5 file_version=1.2
* ======================================================================
* ilro_tb.sch  trim, tuning range and lock of the extracted ring
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
N 600 80 600 120 {}
N 80 30 80 -120 {}
N 80 -120 600 -120 {}
N 600 -120 600 -80 {}
N 80 90 80 120 {}
N 200 30 200 -40 {}
N 200 -40 500 -40 {}
N 200 90 200 120 {}
N 300 30 300 -20 {}
N 300 -20 500 -20 {}
N 300 90 300 120 {}
N 500 20 400 20 {}
N 400 20 400 50 {}
N 400 110 400 140 {}
N 500 40 440 40 {}
N 440 40 440 200 {}
N 440 200 440 250 {}
N 440 250 480 250 {}
N 480 230 480 250 {}
N 480 250 480 270 {}
N 480 330 480 360 {}
N 480 170 510 170 {}
N 510 170 580 170 {}
N 480 200 510 200 {}
N 510 200 510 170 {}
N 580 230 580 260 {}
N 700 -20 760 -20 {}
N 760 40 760 70 {}
N 700 -40 860 -40 {}
N 860 20 860 50 {}
C {ilro.sym} 600 0 0 0 {name=xring}
C {devices/gnd.sym} 600 120 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 80 60 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {devices/lab_wire.sym} 300 -120 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 80 120 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 200 60 0 0 {name=Vinjp value="pulse(0 \{vdd*inj_on\} \{inj_delay\} 2n 2n \{inj_width-2n\} \{1/f_inj\})" savecurrent=false}
C {devices/lab_wire.sym} 420 -40 0 0 {name=l2 sig_type=std_logic lab=injp}
C {devices/gnd.sym} 200 120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 300 60 0 0 {name=Vinjn value="pulse(0 \{vdd*inj_on\} \{inj_delay+(0.5+injn_late)/f_inj\} 2n 2n \{inj_width-2n+injn_wider\} \{1/f_inj\})" savecurrent=false}
C {devices/lab_wire.sym} 420 -20 0 0 {name=l3 sig_type=std_logic lab=injn}
C {devices/gnd.sym} 300 120 0 0 {name=l4 lab=GND}
C {devices/lab_wire.sym} 460 20 0 0 {name=l4 sig_type=std_logic lab=vcs}
C {devices/capa.sym} 400 80 0 0 {name=Cloop m=1 value=4p}
C {devices/gnd.sym} 400 140 0 0 {name=l5 lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mdiode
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
C {devices/lab_wire.sym} 470 40 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/isource.sym} 480 300 0 0 {name=Ibias value=100n}
C {devices/gnd.sym} 480 360 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 580 200 0 0 {name=Vddb value=\{vdd\} savecurrent=false}
C {devices/gnd.sym} 580 260 0 0 {name=l7 lab=GND}
C {devices/lab_wire.sym} 730 -20 0 0 {name=l6 sig_type=std_logic lab=v2nbuf}
C {devices/capa.sym} 760 10 0 0 {name=Cd m=1 value=5f}
C {devices/gnd.sym} 760 70 0 0 {name=l8 lab=GND}
C {devices/lab_wire.sym} 820 -40 0 0 {name=l7 sig_type=std_logic lab=osc}
C {devices/capa.sym} 860 -10 0 0 {name=Cosc m=1 value=5f}
C {devices/gnd.sym} 860 50 0 0 {name=l9 lab=GND}
C {devices/code.sym} 0 460 0 0 {name=control only_toplevel=false value=".param vcs_init=0.9 inj_on=0 f_inj=1.875e6 inj_delay=1u inj_width=65n injn_late=0 injn_wider=0
.param max_step=2n lock_cycles=12 edge_max_step=0.2n
.ic v(xring.v1p)=\{vdd\} v(xring.v1n)=0 v(xring.v2p)=0 v(xring.v2n)=\{vdd\} v(xring.v3p)=\{vdd\} v(xring.v3n)=0 v(xring.v4p)=0 v(xring.v4n)=\{vdd\} v(vcs)=\{vcs_init\}

* A 1 TOhm shunt on every node lets the operating point of some mismatch
* samples converge, where the body of the kit's res_xhigh_po overflows in
* gmin stepping. It draws 2 pA at most, far below the stage currents.
.option method=gear reltol=1e-3 rshunt=1e12

* The supply, the kit's mismatch switch and the run shape, read by the
* control script
.csparam supply = \{vdd\}
.csparam mismatch_sample = \{MC_MM_SWITCH\}
.csparam step_max = \{max_step\}
.csparam edge_step = \{edge_max_step\}
.csparam cycles = \{lock_cycles\}
.csparam late = \{injn_late\}

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames

* Vectors made before the first run live in the constant plot and outlive
* every transient plot, which is destroyed once it is read
let run_time   = 5e-6
let window     = 1e-6
let settle     = 0.5e-6
let steps_max  = 6
let tolerance  = 0.002
let gain_seed  = -4.3e6
let step_most  = 0.3
let rail_gap   = 0.02
let trim_low   = 0.4
let trim_high  = 1.4
let edge_low   = 0.1
let edge_high  = 0.9

* Entries 3 and 4 are the pump range ends, where the ring runs once each
* instead of searching
let targets    = vector(5)
let targets[0] = 2.0e6
let targets[1] = 2.2e6
let targets[2] = 1.8e6
let pinned     = vector(5)
let pinned[3]  = trim_low
let pinned[4]  = trim_high
let found      = vector(5)
let found_f    = vector(5)
let found_row  = vector(5)
let table_v    = vector(40) * 0
let table_f    = vector(40) * 0
let table_r    = vector(40) * 0
let table_e    = vector(40) * 0
let table_i    = vector(40) * 0
let rise_ns    = vector(2)
let fall_ns    = vector(2)
let rise_found = vector(2) * 0
let fall_found = vector(2) * 0

let vdd_volts = supply
let celsius = $temp
let searches = 5 - 4 * mismatch_sample
let rows = 0
let search = 0
let step = 0
let side = 0
let scale_above = 1
let scale_below = 1
let target = 0
let low = 0
let high = 0
let best = 0
let above = 0
let below = 0
let near = 0
let next = 0
let guess = 0
let move = 0
let slope = 0
let fa = 0
let fb = 0
let row = 0
let miss = 0
let repeat = 0
let open = 0
let now = 0
let vtry = 0
let ftry = 0
let edges = 0
let rise_v2n = 0
let current_a = 0

* Seed from the extracted ring at tt 27 C, with the supply and
* temperature terms of the delay stage
let predicted = 0.593 + 1.4 * (vdd_volts - 1.8) + 2.8e-3 * (celsius - 27)

* ----------------------------------------------------------------------------
* Free-running searches: the trim, then 2.2 and 1.8 MHz, then the range ends
* ----------------------------------------------------------------------------

while search lt searches
  let target = targets[search]
  let low = trim_low
  let high = trim_high
  if search gt 0
    let low = rail_gap
    let high = vdd_volts - rail_gap
  end

  * Nearest run to the target, the nearest above and below, and the
  * nearest oscillating run other than the best one
  let best = -1
  let above = -1
  let below = -1
  let row = 0
  while row lt rows
    let miss = table_f[row] - target
    if best lt 0
      let best = row
    else
      if abs(miss) lt abs(table_f[best] - target)
        let best = row
      end
    end
    if miss gt 0
      if above lt 0
        let above = row
      else
        if miss lt table_f[above] - target
          let above = row
        end
      end
    end
    if miss lt 0
      if below lt 0
        let below = row
      else
        if miss gt table_f[below] - target
          let below = row
        end
      end
    end
    let row = row + 1
  end
  let next = -1
  let row = 0
  while row lt rows
    if (row ne best) * (table_f[row] gt 0) * (abs(table_v[row] - table_v[best]) ge 0.005)
      if next lt 0
        let next = row
      else
        if abs(table_f[row] - target) lt abs(table_f[next] - target)
          let next = row
        end
      end
    end
    let row = row + 1
  end

  * Next guess: the prediction, then regula falsi (Illinois, the side kept
  * twice counts half) inside a bracket, else a secant through the two
  * nearest runs or the seed gain, each step held to step_most
  let guess = predicted
  if best ge 0
    if (above ge 0) * (below ge 0)
      let fa = (table_f[above] - target) * scale_above
      let fb = (table_f[below] - target) * scale_below
      let guess = (table_v[above] * fb - table_v[below] * fa) / (fb - fa)
    else
      let move = (target - table_f[best]) / gain_seed
      if (next ge 0) * (table_f[best] gt 0)
        let slope = (table_f[best] - table_f[next]) / (table_v[best] - table_v[next])
        if slope lt 0.1 * gain_seed
          let move = (target - table_f[best]) / slope
        end
      end
      if abs(move) gt step_most
        let move = step_most * move / abs(move)
      end
      let guess = table_v[best] + move
    end
  end
  if guess lt low
    let guess = low
  end
  if guess gt high
    let guess = high
  end

  let repeat = 0
  let row = 0
  while row lt rows
    let repeat = repeat + (abs(table_v[row] - guess) lt 1e-4)
    let row = row + 1
  end
  let open = (step lt steps_max) * (repeat eq 0)
  if best ge 0
    let open = open * (abs(table_f[best] - target) gt tolerance * target)
  end

  * A range end is taken from the search step that ran there, if any
  if search ge 3
    let guess = pinned[search]
    let best = -1
    let row = 0
    while row lt rows
      if abs(table_v[row] - guess) lt 1e-4
        let best = row
      end
      let row = row + 1
    end
    let open = best lt 0
  end

  if open gt 0
    let vtry = guess
    alterparam vcs_init = $&vtry
    reset
    tran $&step_max $&run_time 0 $&step_max
    let half = mean(v(vdd)) / 2
    let count = length(time)
    let t0 = time[0,count-2]
    let t1 = time[1,count-1]

    * OSC rising edges in the window, f0 from the first to the last
    let before = v(osc)[0,count-2]
    let after = v(osc)[1,count-1]
    let rising = (before lt half) * (after ge half) * (t0 ge window)
    let crossing = t0 + (half - before) / (after - before + 1e-15) * (t1 - t0)
    * Counts are rounded, because mean times length can fall just short
    * of a whole number
    let edges = floor(mean(rising) * length(rising) + 0.5)
    let ftry = 0
    let current_a = 0
    if edges ge 3
      let first = vecmin(crossing * rising + (1 - rising))
      let last = vecmax(crossing * rising)
      let ftry = (edges - 1) / (last - first)

      * Supply current over whole periods, by the trapezoid rule
      let flow = -(i(vdd)[0,count-2] + i(vdd)[1,count-1]) / 2
      let inner = (t0 ge first) * (t1 le last)
      let current_a = mean(flow * (t1 - t0) * inner) * length(inner) / (last - first)
    else
      * A ring that has stopped still draws current, so it is averaged
      * over the counting window, never read as 0
      let flow = -(i(vdd)[0,count-2] + i(vdd)[1,count-1]) / 2
      let inner = t0 ge window
      let current_a = mean(flow * (t1 - t0) * inner) * length(inner) / (time[count-1] - window)
    end

    * First V2N rise after the start, where a lock run places its first INJP
    let before = v(xring.v2n)[0,count-2]
    let after = v(xring.v2n)[1,count-1]
    let rising = (before lt half) * (after ge half) * (t0 ge settle)
    let crossing = t0 + (half - before) / (after - before + 1e-15) * (t1 - t0)
    let rise_v2n = vecmin(crossing * rising + (1 - rising))
    destroy $curplot

    if search eq 0
      echo \\"trim step vcs_v = $&vtry edges = $&edges f0_hz = $&ftry\\"
    else
      echo \\"step vcs_v = $&vtry edges = $&edges f0_hz = $&ftry\\"
    end
    let table_v[rows] = vtry
    let table_f[rows] = ftry
    let table_r[rows] = rise_v2n
    let table_e[rows] = edges
    let table_i[rows] = current_a
    let rows = rows + 1
    let step = step + 1

    let now = 1 - 2 * (ftry lt target)
    if now eq side
      if side gt 0
        let scale_below = scale_below / 2
      else
        let scale_above = scale_above / 2
      end
    else
      let scale_above = 1
      let scale_below = 1
    end
    let side = now
  else
    let found[search] = table_v[best]
    let found_f[search] = table_f[best]
    let found_row[search] = best
    let search = search + 1
    let step = 0
    let side = 0
    let scale_above = 1
    let scale_below = 1
  end
end

* The trim keeps only runs inside the pump range, which are the first ones
let trim_row = found_row[0]
let trim_vcs_v = found[0]
let trim_f0_hz = found_f[0]
let ring_current_ua = table_i[trim_row] * 1e6
echo \\"trim_vcs_v = $&trim_vcs_v\\"
echo \\"trim_f0_hz = $&trim_f0_hz\\"
echo \\"ring_current_ua = $&ring_current_ua\\"
if mismatch_sample lt 1
  let vcs_2p2mhz_v = found[1]
  let err_2p2mhz_pct = 100 * abs(found_f[1] - targets[1]) / targets[1]
  let vcs_1p8mhz_v = found[2]
  let err_1p8mhz_pct = 100 * abs(found_f[2] - targets[2]) / targets[2]
  echo \\"vcs_2p2mhz_v = $&vcs_2p2mhz_v\\"
  echo \\"err_2p2mhz_pct = $&err_2p2mhz_pct\\"
  echo \\"vcs_1p8mhz_v = $&vcs_1p8mhz_v\\"
  echo \\"err_1p8mhz_pct = $&err_1p8mhz_pct\\"

  * A range end with fewer than 3 edges prints no f0, so its row fails for
  * want of a figure instead of passing a stopped ring at 0 Hz
  let end_row = found_row[3]
  let f0_0p4v_mhz = found_f[3] / 1e6
  if table_e[end_row] ge 3
    echo \\"f0_0p4v_mhz = $&f0_0p4v_mhz\\"
  end
  let end_row = found_row[4]
  let f0_1p4v_mhz = found_f[4] / 1e6
  if table_e[end_row] ge 3
    echo \\"f0_1p4v_mhz = $&f0_1p4v_mhz\\"
  end
end

* ----------------------------------------------------------------------------
* Output edges at the trim point
* ----------------------------------------------------------------------------

* The 2 ns bench step would leave one or two points on an output rise, so
* the edges come from a run of their own at a fine step, to a little over
* one period past the settling time, which holds one edge of each kind.
* An edge that is not found prints nothing.
let edge_runs = 0
if mismatch_sample lt 1
  if trim_f0_hz gt 0
    let edge_runs = 1
    shell sh $ROOT/benches/cpu_time.sh mark cpu_edges.txt
    let vtry = trim_vcs_v
    let edge_stop = settle + 1.2 / trim_f0_hz
    alterparam vcs_init = $&vtry
    reset
    tran $&edge_step $&edge_stop 0 $&edge_step
    let count = length(time)
    let t0 = time[0,count-2]
    let t1 = time[1,count-1]
    let level_low = edge_low * vdd_volts
    let level_high = edge_high * vdd_volts

    let output = 0
    while output lt 2
      if output eq 0
        let wave = v(osc)
      else
        let wave = v(v2nbuf)
      end
      let before = wave[0,count-2]
      let after = wave[1,count-1]
      let at_low = t0 + (level_low - before) / (after - before + 1e-15) * (t1 - t0)
      let at_high = t0 + (level_high - before) / (after - before + 1e-15) * (t1 - t0)

      * Rise, from the first 90 % crossing after settling back to the last 10 % one
      let up_high = (before lt level_high) * (after ge level_high) * (t0 ge settle)
      let rise_end = vecmin(at_high * up_high + (1 - up_high))
      let up_low = (before lt level_low) * (after ge level_low) * (t1 le rise_end)
      let rise_start = vecmax(at_low * up_low)
      let rise_ns[output] = (rise_end - rise_start) * 1e9
      let rise_found[output] = (vecmax(up_high) gt 0) * (vecmax(up_low) gt 0)

      * Fall, from the first 10 % crossing after settling back to the last 90 % one
      let down_low = (before gt level_low) * (after le level_low) * (t0 ge settle)
      let fall_end = vecmin(at_low * down_low + (1 - down_low))
      let down_high = (before gt level_high) * (after le level_high) * (t1 le fall_end)
      let fall_start = vecmax(at_high * down_high)
      let fall_ns[output] = (fall_end - fall_start) * 1e9
      let fall_found[output] = (vecmax(down_low) gt 0) * (vecmax(down_high) gt 0)
      let output = output + 1
    end
    destroy $curplot

    let osc_rise_ns = rise_ns[0]
    let osc_fall_ns = fall_ns[0]
    let v2nbuf_rise_ns = rise_ns[1]
    let v2nbuf_fall_ns = fall_ns[1]
    if rise_found[0] gt 0
      echo \\"osc_rise_ns = $&osc_rise_ns\\"
    end
    if fall_found[0] gt 0
      echo \\"osc_fall_ns = $&osc_fall_ns\\"
    end
    if rise_found[1] gt 0
      echo \\"v2nbuf_rise_ns = $&v2nbuf_rise_ns\\"
    end
    if fall_found[1] gt 0
      echo \\"v2nbuf_fall_ns = $&v2nbuf_fall_ns\\"
    end
    shell sh $ROOT/benches/cpu_time.sh edge_cpu_s cpu_edges.txt
  end
end

* ----------------------------------------------------------------------------
* Lock at both tones from the trimmed V_CS
* ----------------------------------------------------------------------------

* Pulse widths from the unsettled R1C1 formula, tau = 105 ns at tt 27 C,
* scaled for the corner (read from the supply) and by the resistor's
* temperature coefficients
let process = 1
if vdd_volts lt 1.7
  let process = 1.209
end
if vdd_volts gt 1.9
  let process = 0.8605
end
let warm = celsius - 27
let tau = 105e-9 * process * (1 - 1.47e-3 * warm + 2.7e-6 * warm * warm)

let tones = vector(2)
let tones[0] = 1.875e6
let tones[1] = 2.125e6
let tone = 0
let vtry = trim_vcs_v
let start = table_r[trim_row]
while tone lt 2
  let f_tone = tones[tone]
  let period = 1 / f_tone
  let width = tau * ln(2 / (1 + exp(-period / (2 * tau))))
  let stop = start + (cycles + 0.25) * period
  alterparam vcs_init = $&vtry
  alterparam inj_on = 1
  alterparam f_inj = $&f_tone
  alterparam inj_delay = $&start
  alterparam inj_width = $&width
  reset
  tran $&step_max $&stop 0 $&step_max
  let vdd = v(vdd)
  let injp = v(injp)
  let injn = v(injn)
  let v1p = v(xring.v1p)
  let v1n = v(xring.v1n)
  let v2n = v(xring.v2n)
  let v3n = v(xring.v3n)
  let v4n = v(xring.v4n)
  if tone eq 0
    wrdata lock_low.txt vdd injp injn v1p v1n v2n v3n v4n
  else
    wrdata lock_high.txt vdd injp injn v1p v1n v2n v3n v4n
  end
  destroy $curplot
  let tone = tone + 1
end
let transient_runs = rows + 2 + edge_runs
echo \\"transient_runs = $&transient_runs\\"
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
