* stage_ring  four delay stages in a ring, free-running V_CS searches
* ============================================================================
* stage_ring.sp  tuning range and gain of four ilro_delay stages
* ============================================================================

* Four stages, the last crossed into the first, with V_CS from an ideal
* source and VBP from a diode-connected PMOS fed by the 100 nA IBIAS. The
* diode has a supply of its own, so I(VDD) is the ring's current alone.
*
* Each run counts rising edges of s2n in the last 8 us of a 10 us transient
* and takes f0 from the first and the last edge, so a stalled ring reads as
* 0 Hz and steers the search instead of voiding the run. At the 2 MHz point
* the bench also counts rising crossings of s2n at 20 % and 80 % of VDD.
* Every crossing at VDD/2 that is not matched at both is an unclean edge,
* which the sampling DFF could take for an extra edge or miss.

vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
vcs vcs 0 0.9
ibias vbp 0 100n
xmd vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 l=2 w=1 nf=1 mult=1

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

x1 s4n s4p s1p s1n vcs vbp vdd vss ilro_delay
x2 s1p s1n s2p s2n vcs vbp vdd vss ilro_delay
x3 s2p s2n s3p s3n vcs vbp vdd vss ilro_delay
x4 s3p s3n s4p s4n vcs vbp vdd vss ilro_delay

.ic v(s1p)={vdd} v(s1n)=0 v(s2p)={vdd} v(s2n)=0 v(s3p)=0 v(s3n)={vdd} v(s4p)=0 v(s4n)={vdd}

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
    echo "step vcs_v = $&vtry edges = $&edges f0_hz = $&ftry"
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
echo "vcs_1p8mhz_v = $&vcs_1p8mhz_v"
echo "err_1p8mhz_pct = $&err_1p8mhz_pct"
echo "vcs_2p2mhz_v = $&vcs_2p2mhz_v"
echo "err_2p2mhz_pct = $&err_2p2mhz_pct"
echo "vcs_2mhz_v = $&vcs_2mhz_v"
echo "err_2mhz_pct = $&err_2mhz_pct"
echo "gain_mhz_per_v = $&gain_mhz_per_v"
echo "ring_current_ua = $&ring_current_ua"
echo "unclean_edges = $&unclean"
echo "swing_pct = $&swing_pct"
echo "f0_at_0p4v_mhz = $&f0_at_0p4v_mhz"
echo "f0_at_1p4v_mhz = $&f0_at_1p4v_mhz"
echo "transient_runs = $&runs"
.endc

.end
