#!/usr/bin/env bash
# ============================================================================
# slicer_step.sh  step and tolerance checks of the slicer bench
# ============================================================================
# Reruns the deck that signoff wrote for one point of the slicer bench as it
# stands, at half the maximum step and at reltol = 1e-4, and prints the
# summary figures side by side. Run after signoff.
set -euo pipefail

run=${1:-build/signoff/demod/spec/slicer/tt_temp_27}
out=build/slicer_step/$(basename "$run")

init="$run/../../../spice/.spiceinit"
for file in "$run/run.sp" "$run/cells.spice" "$init"; do
    [ -f "$file" ] || { echo "error: no $file; run signoff first" >&2; exit 1; }
done
grep -q '^\.option method=gear reltol=1e-3$' "$run/run.sp" \
    || { echo "error: $run/run.sp has no option line to tighten" >&2; exit 1; }
tail -n 1 "$run/run.sp" | grep -qi '^\.end' || { echo "error: $run/run.sp does not end in .end" >&2; exit 1; }
rm -rf "$out"

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

declare -A extra=(
    [bench]=""
    [half]=".param max_step=1n"
    [tight]=""
)
variants="bench half tight"
for variant in $variants; do
    mkdir -p "$out/$variant"
    cp "$run/cells.spice" "$out/$variant/"
    cp "$init" "$out/$variant/.spiceinit"

    # the last .param wins, so each override goes in just before .end
    sed '$d' "$run/run.sp" > "$out/$variant/run.sp"
    echo "${extra[$variant]}" >> "$out/$variant/run.sp"
    echo ".end" >> "$out/$variant/run.sp"
    if [ "$variant" = tight ]; then
        sed -i 's/^\.option method=gear reltol=1e-3$/.option method=gear reltol=1e-4/' "$out/$variant/run.sp"
    fi
    (cd "$out/$variant" && ROOT=$PWD/../../../.. OMP_NUM_THREADS=1 stdbuf -oL ngspice -b run.sp > run.log 2>&1) &
done
wait

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

names="width_min_ns width_max_low_ns width_max_mid_ns width_max_high_ns width_diff_ns idd_ua idd_max_ua pulses_disabled cpu_s"
for variant in $variants; do
    grep -q '^cpu_s = ' "$out/$variant/run.log" || { echo "error: the $variant run did not finish, see $out/$variant/run.log" >&2; exit 1; }
    python3 -m thinring.pulses "$out/$variant" > "$out/$variant/post.log"
done
printf '%-20s' figure
for variant in $variants; do printf ' %10s' "$variant"; done
echo
for name in $names; do
    printf '%-20s' "$name"
    for variant in $variants; do
        value=$(sed -n "s/^$name = \([-+0-9.eEnaN]*\)\s*$/\1/p" "$out/$variant/run.log" "$out/$variant/post.log" | tail -n 1)
        printf ' %10s' "${value:--}"
    done
    echo
done
