#!/usr/bin/env bash
# ============================================================================
# stage_ring_step.sh  step, window and method checks of stage_ring
# ============================================================================
# Reruns the deck that signoff wrote for one point at a 1 ns maximum step.
# At the V_CS found for 2.0 MHz it compares the bench's short run, and the
# single period that a seed run reads, with a 10 us run measured after 2 us,
# at 2 ns and 1 ns, and with ngspice's own measures of the period and of
# the mean supply current. It also takes the gain from settled runs 20 mV
# and 5 mV either side. Run after signoff.
set -euo pipefail

run=${1:-build/signoff/demod/spec/stage_ring/tt_temp_27}
out=build/stage_ring_step/$(basename "$run")

# The start-up file that signoff gave ngspice, whose ngbehavior=hsa moves
# f0 by about 0.2 % at ff
init="$run/../../../spice/.spiceinit"
for file in "$run/run.sp" "$run/run.log" "$run/cells.spice" "$init"; do
    [ -f "$file" ] || { echo "error: no $file; run signoff first" >&2; exit 1; }
done
vcs=$(sed -n 's/^vcs_2mhz_v = \([-+0-9.eE]*\)$/\1/p' "$run/run.log")
[ -n "$vcs" ] || { echo "error: $run/run.log gives no vcs_2mhz_v" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
cp "$run/cells.spice" "$out/"
cp "$init" "$out/.spiceinit"

# ----------------------------------------------------------------------------
# Whole bench at half the step
# ----------------------------------------------------------------------------

sed 's/^let max_step     = 2e-9$/let max_step     = 1e-9/' "$run/run.sp" > "$out/half.sp"
grep -q '^let max_step     = 1e-9$' "$out/half.sp" || { echo "error: no max_step line to halve" >&2; exit 1; }

# ----------------------------------------------------------------------------
# One point, two steps, two windows, two methods
# ----------------------------------------------------------------------------

sed -n '1,/^\.control/p' "$run/run.sp" | sed '$d' > "$out/fixed.sp"
cat >> "$out/fixed.sp" <<DECK
.control
set num_threads = 1
alter vcs dc = $vcs
foreach step 2e-9 1e-9
  foreach length 1.5e-6 10e-6
    tran \$step \$length 0 \$step
    let start = 2e-6 * (\$length gt 5e-6)
    let wave = v(s2n)
    let count = length(wave)
    let half = mean(v(vdd)) / 2
    let before = wave[0,count-2]
    let after = wave[1,count-1]
    let t0 = time[0,count-2]
    let t1 = time[1,count-1]
    let rising = (before lt half) * (after ge half) * (t1 ge start)
    let crossing = t0 + (half - before) / (after - before + 1e-15) * (t1 - t0)
    let edges = floor(mean(rising) * length(rising) + 0.5)
    let first = vecmin(crossing * rising + (1 - rising))
    let last = vecmax(crossing * rising)
    let f_edges = (edges - 1) / (last - first)
    let second = vecmin(crossing * rising * (crossing gt first) + (1 - rising * (crossing gt first)))
    let f_seed = 1 / (second - first)
    let flow = -(i(vdd)[0,count-2] + i(vdd)[1,count-1]) / 2
    let inner = (t0 ge first) * (t1 le last)
    let i_trapezoid = mean(flow * (t1 - t0) * inner) * length(inner) / (last - first)
    echo "step \$step run \$length edges = \$&edges f_edges = \$&f_edges i_trapezoid = \$&i_trapezoid f_seed = \$&f_seed"
    if \$length gt 5e-6
      meas tran ta when v(s2n)=half rise=3
      meas tran tb when v(s2n)=half rise=13
      meas tran i_meas avg i(vdd) from=ta to=tb
      let f_meas = 10 / (tb - ta)
      let i_meas = -i_meas
      echo "step \$step run \$length f_meas = \$&f_meas i_meas = \$&i_meas"
    end
    destroy \$curplot
  end
end
.endc
.end
DECK

# ----------------------------------------------------------------------------
# Gain from settled runs either side of the point
# ----------------------------------------------------------------------------

sed -n '1,/^\.control/p' "$run/run.sp" | sed '$d' > "$out/gain.sp"
cat >> "$out/gain.sp" <<DECK
.control
set num_threads = 1
let frequency = vector(5)
let offsets = vector(5)
let offsets[0] = -0.02
let offsets[1] = -0.005
let offsets[2] = 0
let offsets[3] = 0.005
let offsets[4] = 0.02
let index = 0
while index lt 5
  let point = $vcs + offsets[index]
  alter vcs dc = \$&point
  tran 2e-9 8e-6 0 2e-9
  let half = mean(v(vdd)) / 2
  meas tran ta when v(s2n)=half rise=5
  meas tran tb when v(s2n)=half rise=14
  let frequency[index] = 9 / (tb - ta)
  destroy \$curplot
  let index = index + 1
end
let gain_20mv = (frequency[0] - frequency[4]) / 0.04 / 1e6
let gain_5mv = (frequency[1] - frequency[3]) / 0.01 / 1e6
let settled = frequency[2]
echo "gain settled_f0 = \$&settled gain_20mv = \$&gain_20mv gain_5mv = \$&gain_5mv"
.endc
.end
DECK

cd "$out"
OMP_NUM_THREADS=1 stdbuf -oL ngspice -b fixed.sp > fixed.log 2>&1
grep '^step ' fixed.log || { echo "error: the fixed-point deck printed no result (fixed.log)" >&2; exit 1; }
OMP_NUM_THREADS=1 stdbuf -oL ngspice -b gain.sp > gain.log 2>&1
grep '^gain ' gain.log || { echo "error: the gain deck printed no result (gain.log)" >&2; exit 1; }
OMP_NUM_THREADS=1 stdbuf -oL ngspice -b half.sp > half.log 2>&1
grep -E '^(vcs_|err_|gain_|ring_current|swing|transient)' half.log || { echo "error: the half-step deck printed no figure (half.log)" >&2; exit 1; }
