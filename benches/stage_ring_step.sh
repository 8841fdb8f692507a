#!/usr/bin/env bash
# ============================================================================
# stage_ring_step.sh  half-step and second-method check of stage_ring
# ============================================================================
# Reruns the deck that signoff wrote for one point at a 1 ns maximum step,
# and measures f0 at one V_CS by the bench's edge method and by ngspice's
# meas over ten periods, at 2 ns and 1 ns. Run after signoff run.
set -euo pipefail

run=${1:-build/signoff/demod/spec/stage_ring/tt_temp_27}
vcs=${2:-0.896}
out=build/stage_ring_step

for file in run.sp cells.spice; do
    [ -f "$run/$file" ] || { echo "error: no $run/$file; run signoff first" >&2; exit 1; }
done
rm -rf "$out"
mkdir -p "$out"
cp "$run/cells.spice" "$out/"
printf 'set num_threads=1\n' > "$out/.spiceinit"

# ----------------------------------------------------------------------------
# Whole bench at half the step
# ----------------------------------------------------------------------------

sed 's/^let max_step     = 2e-9$/let max_step     = 1e-9/' "$run/run.sp" > "$out/half.sp"
grep -q '^let max_step     = 1e-9$' "$out/half.sp" || { echo "error: no max_step line to halve" >&2; exit 1; }

# ----------------------------------------------------------------------------
# f0 at one point, two steps, two methods
# ----------------------------------------------------------------------------

sed -n '1,/^\.control/p' "$run/run.sp" | sed '$d' > "$out/fixed.sp"
cat >> "$out/fixed.sp" <<DECK
.control
alter vcs dc = $vcs
foreach step 2e-9 1e-9
  tran \$step 10u 0 \$step
  let wave = v(s2n)
  let count = length(wave)
  let half = mean(v(vdd)) / 2
  let before = wave[0,count-2]
  let after = wave[1,count-1]
  let t0 = time[0,count-2]
  let t1 = time[1,count-1]
  let rising = (before lt half) * (after ge half) * (t1 ge 2e-6)
  let crossing = t0 + (half - before) / (after - before + 1e-15) * (t1 - t0)
  let edges = mean(rising) * length(rising)
  let first = vecmin(crossing * rising + (1 - rising))
  let last = vecmax(crossing * rising)
  let f_edges = (edges - 1) / (last - first)
  meas tran ta when v(s2n)=half rise=3
  meas tran tb when v(s2n)=half rise=13
  let f_meas = 10 / (tb - ta)
  echo "step \$step f_edges = \$&f_edges f_meas = \$&f_meas"
  destroy \$curplot
end
.endc
.end
DECK

cd "$out"
OMP_NUM_THREADS=1 ngspice -b fixed.sp > fixed.log 2>&1
grep '^step ' fixed.log || { echo "error: the fixed-point deck printed no result (fixed.log)" >&2; exit 1; }
OMP_NUM_THREADS=1 ngspice -b half.sp > half.log 2>&1
grep -E '^(vcs_|err_|gain_|ring_current|f0_at)' half.log || { echo "error: the half-step deck printed no figure (half.log)" >&2; exit 1; }
