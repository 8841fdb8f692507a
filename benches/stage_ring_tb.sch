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

* The supply and the kit's mismatch switch, read by the control script
.csparam supply = \{vdd\}
.csparam mismatch_sample = \{MC_MM_SWITCH\}

.control
set num_threads = 1

* Vectors made before the first run live in the constant plot and outlive
* every transient plot, which is destroyed once it is read
let periods      = 3
let periods_seed = 2.5
let max_step     = 2e-9
let steps_max    = 6
let pairs_max    = 3
let tolerance    = 0.002
let gain_delta   = 0.02
let gain_seed    = -4.3e6
let step_most    = 0.3

let targets    = vector(3)
let targets[0] = 2.0e6
let targets[1] = 2.2e6
let targets[2] = 1.8e6
let found      = vector(3)
let found_f    = vector(3)
let found_row  = vector(3)
let pair_v     = vector(2)
let pair_f     = vector(2)
let pair_u     = vector(2)
let near       = vector(3)
let table_v    = vector(40) * 0
let table_f    = vector(40) * 0
let table_i    = vector(40) * 0
let table_s    = vector(40) * 0

* Stage 0 runs a seed at the predicted point, read from a single period
* and kept out of the table. Stage 1 runs pairs 2 gain_delta apart, the
* first centred where the seed and the seed gain put 2.0 MHz and the next
* where the runs so far put it, until one brackets it, and stages 2 to 4
* search 2.0, 2.2 and 1.8 MHz from all runs. A mismatch sample holds only
* the gain and edge rows, which the pair serves, so it stops after stage 1.
let stages = 5 - 3 * mismatch_sample

let rows = 0
let stage = 0
let step = 0
let index = 0
let pairs = 0
let run_now = 0
let vtry = 0
let ftry = 0
let fexpect = 0
let run_time = 0
let edges = 0
let which = 0
let target = 0
let best = 0
let above = 0
let below = 0
let known = 0
let rank = 0
let row = 0
let other = 0
let miss = 0
let guess = 0
let slope = 0
let move = 0
let fa = 0
let fb = 0
let open = 0
let side = 0
let now = 0
let scale_above = 1
let scale_below = 1
let center = 0
let last_center = -1
let bracketed = 0
let repeat = 0
let fc = 0
let current_a = 0
let unclean = 0
let swing = 0
let seed_v = 0
let seed_f = 0
let edges_needed = 3
let vdd_volts = supply
let celsius = $temp

* Seed from the extracted stages at tt 27 C, where V_CS for 2.0 MHz
* moves by about 1.4 V for each volt of supply and 2.8 mV for each kelvin
let predicted = 0.896 + 1.4 * (vdd_volts - 1.8) + 2.8e-3 * (celsius - 27)

* ----------------------------------------------------------------------------
* One transient a pass
* ----------------------------------------------------------------------------

while stage lt stages
  let run_now = 0
  let which = (stage gt 2) * (stage - 2)
  let target = targets[which]

  * Nearest run to the target, and the nearest on either side of it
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

  * Up to three runs that oscillated, nearest to the target first, at
  * least 10 mV apart so that a fit through them is well conditioned
  let known = 0
  let near = near * 0 - 1
  let rank = 0
  while (rank lt 3) * (known eq rank)
    let row = 0
    while row lt rows
      let other = 0
      if rank gt 0
        let other = (row eq near[0]) + (abs(table_v[row] - table_v[near[0]]) lt 0.01)
      end
      if rank gt 1
        let other = other + (row eq near[1]) + (abs(table_v[row] - table_v[near[1]]) lt 0.01)
      end
      if (table_f[row] gt 0) * (other eq 0)
        if near[rank] lt 0
          let near[rank] = row
        else
          if abs(table_f[row] - target) lt abs(table_f[near[rank]] - target)
            let near[rank] = row
          end
        end
      end
      let row = row + 1
    end
    let known = known + (near[rank] ge 0)
    let rank = rank + 1
  end

  * Next guess: the prediction, then regula falsi (Illinois, the side
  * kept twice counts half) inside a bracket, else inverse quadratic
  * interpolation through three runs, a secant through two, or the seed
  * gain from one, each step held to step_most
  let guess = predicted
  if best ge 0
    if (above ge 0) * (below ge 0)
      let fa = (table_f[above] - target) * scale_above
      let fb = (table_f[below] - target) * scale_below
      let guess = (table_v[above] * fb - table_v[below] * fa) / (fb - fa)
    else
      let move = (target - table_f[best]) / gain_seed
      if known gt 0
        let move = (target - table_f[near[0]]) / gain_seed
      end
      if known gt 1
        let slope = (table_f[near[0]] - table_f[near[1]]) / (table_v[near[0]] - table_v[near[1]])
        if abs(slope) gt 0.1 * abs(gain_seed)
          let move = (target - table_f[near[0]]) / slope
        end
      end
      if known gt 2
        let fa = table_f[near[0]]
        let fb = table_f[near[1]]
        let fc = table_f[near[2]]
        if (fa ne fb) * (fb ne fc) * (fa ne fc)
          let guess = table_v[near[0]] * (target - fb) * (target - fc) / ((fa - fb) * (fa - fc))
          let guess = guess + table_v[near[1]] * (target - fa) * (target - fc) / ((fb - fa) * (fb - fc))
          let guess = guess + table_v[near[2]] * (target - fa) * (target - fb) / ((fc - fa) * (fc - fb))
          let move = guess - table_v[near[0]]
        end
      end
      if abs(move) gt step_most
        let move = step_most * move / abs(move)
      end
      let guess = table_v[best] + move
      if known gt 0
        let guess = table_v[near[0]] + move
      end
    end
  end
  if guess lt gain_delta
    let guess = gain_delta
  end
  if guess gt vdd_volts - gain_delta
    let guess = vdd_volts - gain_delta
  end

  * A run already made at the guess would add nothing, so a search stage
  * ends there, and a pair around a centre already run ends the pairs
  let repeat = 0
  let row = 0
  while row lt rows
    let repeat = repeat + (abs(table_v[row] - guess) lt 1e-4)
    let row = row + 1
  end

  if stage eq 1
    if index eq 0
      let center = guess
    end
    if (index eq 0) * (pairs eq 0)
      let move = (target - seed_f) / gain_seed
      if abs(move) gt step_most
        let move = step_most * move / abs(move)
      end
      let center = seed_v + move
      if center lt gain_delta
        let center = gain_delta
      end
      if center gt vdd_volts - gain_delta
        let center = vdd_volts - gain_delta
      end
    end
    let vtry = center + (2 * index - 1) * gain_delta
    let fexpect = target + gain_seed * (vtry - center)
    let run_now = abs(center - last_center) ge 1e-4
  end
  if stage eq 0
    let vtry = predicted
    let fexpect = target
    let run_now = 1
  end
  if stage gt 1
    let open = step lt steps_max
    let open = open * (abs(table_f[best] - target) ge tolerance * target)
    let open = open * (repeat eq 0)
    if open gt 0
      let vtry = guess
      let fexpect = target
      let run_now = 1
    else
      let found[which] = table_v[best]
      let found_f[which] = table_f[best]
      let found_row[which] = best
    end
  end

  if run_now gt 0
    let run_time = (periods + (stage eq 0) * (periods_seed - periods)) / fexpect
    let edges_needed = 3 - (stage eq 0)
    alter vcs dc = $&vtry
    tran $&max_step $&run_time 0 $&max_step
    let wave = v(s2n)
    let count = length(wave)
    let half = mean(v(vdd)) / 2
    let before = wave[0,count-2]
    let after = wave[1,count-1]
    let t0 = time[0,count-2]
    let t1 = time[1,count-1]
    let rising = (before lt half) * (after ge half)
    let crossing = t0 + (half - before) / (after - before + 1e-15) * (t1 - t0)
    * Counts are rounded, because mean times length can fall just short
    * of a whole number
    let edges = floor(mean(rising) * length(rising) + 0.5)
    let ftry = 0
    let current_a = 0
    let swing = 0
    if edges ge edges_needed
      let first = vecmin(crossing * rising + (1 - rising))
      let last = vecmax(crossing * rising)
      let ftry = (edges - 1) / (last - first)

      * Supply current over whole periods, by the trapezoid rule
      let flow = -(i(vdd)[0,count-2] + i(vdd)[1,count-1]) / 2
      let inner = (t0 ge first) * (t1 le last)
      let current_a = mean(flow * (t1 - t0) * inner) * length(inner) / (last - first)
      let late = time ge first
      let swing = (vecmax(wave * late) - vecmin(wave * late + (1 - late) * 9)) / mean(v(vdd))
    else
      * A stopped ring still draws current, so it is averaged over the
      * whole run, never read as 0
      let flow = -(i(vdd)[0,count-2] + i(vdd)[1,count-1]) / 2
      let current_a = mean(flow * (t1 - t0)) * length(flow) / (time[count-1] - time[0])
    end

    * Crossings are compared between the first at 20 % and the last at
    * 80 % of VDD, so an edge cut by either end of the run is not taken
    * for a glitch
    let low = 0.2 * mean(v(vdd))
    let high = 0.8 * mean(v(vdd))
    let rising_low = (before lt low) * (after ge low)
    let rising_high = (before lt high) * (after ge high)
    let edges_low = floor(mean(rising_low) * length(rising_low) + 0.5)
    let edges_high = floor(mean(rising_high) * length(rising_high) + 0.5)
    let unclean = edges
    if (edges_low ge 1) * (edges_high ge 1)
      let cross_low = t0 + (low - before) / (after - before + 1e-15) * (t1 - t0)
      let cross_high = t0 + (high - before) / (after - before + 1e-15) * (t1 - t0)
      let from = vecmin(cross_low * rising_low + (1 - rising_low))
      let until = vecmax(cross_high * rising_high)
      let mid_in = rising * (crossing ge from) * (crossing le until)
      let low_in = rising_low * (cross_low ge from) * (cross_low le until)
      let high_in = rising_high * (cross_high ge from) * (cross_high le until)
      let count_mid = floor(mean(mid_in) * length(mid_in) + 0.5)
      let count_low = floor(mean(low_in) * length(low_in) + 0.5)
      let count_high = floor(mean(high_in) * length(high_in) + 0.5)
      let unclean = abs(count_mid - count_low) + abs(count_mid - count_high)
    end
    echo \\"step vcs_v = $&vtry edges = $&edges f0_hz = $&ftry\\"
    destroy $curplot

    if stage eq 0
      let seed_v = vtry
      let seed_f = ftry
    else
      let table_v[rows] = vtry
      let table_f[rows] = ftry
      let table_i[rows] = current_a
      let table_s[rows] = swing
      let rows = rows + 1
    end
  end

  * advance
  if stage eq 0
    let stage = 1
  else
    if stage eq 1
      if run_now gt 0
        let pair_v[index] = vtry
        let pair_f[index] = ftry
        let pair_u[index] = unclean
        let index = index + 1
        if index eq 2
          let index = 0
          let pairs = pairs + 1
          let bracketed = (pair_f[0] - target) * (pair_f[1] - target) le 0
          if bracketed + (pairs ge pairs_max)
            let stage = 2
          end
          let last_center = center
        end
      else
        let stage = 2
      end
    else
      if run_now gt 0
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
        let stage = stage + 1
        let step = 0
        let side = 0
        let scale_above = 1
        let scale_below = 1
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The gain comes from the last pair, which brackets 2.0 MHz unless the
* pair limit ran out, and the edges from both of its runs
let gain_mhz_per_v = (pair_f[0] - pair_f[1]) / (pair_v[1] - pair_v[0]) / 1e6
let unclean_edges = pair_u[0] + pair_u[1]
echo \\"gain_mhz_per_v = $&gain_mhz_per_v\\"
echo \\"unclean_edges = $&unclean_edges\\"
echo \\"gain_bracketed = $&bracketed\\"
if mismatch_sample lt 1
  let at_2mhz = found_row[0]
  let vcs_2mhz_v = found[0]
  let err_2mhz_pct = 100 * abs(found_f[0] - targets[0]) / targets[0]
  let ring_current_ua = table_i[at_2mhz] * 1e6
  let swing_pct = 100 * table_s[at_2mhz]
  let vcs_2p2mhz_v = found[1]
  let err_2p2mhz_pct = 100 * abs(found_f[1] - targets[1]) / targets[1]
  let vcs_1p8mhz_v = found[2]
  let err_1p8mhz_pct = 100 * abs(found_f[2] - targets[2]) / targets[2]
  echo \\"vcs_2mhz_v = $&vcs_2mhz_v\\"
  echo \\"err_2mhz_pct = $&err_2mhz_pct\\"
  echo \\"ring_current_ua = $&ring_current_ua\\"
  echo \\"swing_pct = $&swing_pct\\"
  echo \\"vcs_2p2mhz_v = $&vcs_2p2mhz_v\\"
  echo \\"err_2p2mhz_pct = $&err_2p2mhz_pct\\"
  echo \\"vcs_1p8mhz_v = $&vcs_1p8mhz_v\\"
  echo \\"err_1p8mhz_pct = $&err_1p8mhz_pct\\"
end
let transient_runs = rows + 1
echo \\"transient_runs = $&transient_runs\\"
shell sh $ROOT/benches/cpu_time.sh
.endc
"}
