#!/usr/bin/env bash
# ============================================================================
# ring_injection.sh  ring lock with INJN moved and widened
# ============================================================================
set -euo pipefail

# RUN is a point folder that signoff wrote for the ring bench, and each
# LATE:WIDER pair is one variant (injn_late as a fraction of a period,
# injn_wider as a SPICE time)
usage="usage: ring_injection.sh [RUN [LATE:WIDER ...]]"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-build/sim_ring_ff80/spec/ring/ff_temp_80.0}
shift || true
pairs=("$@")

# the limiter's latest B at the nine points and in the samples
[ ${#pairs[@]} -gt 0 ] || pairs=(0.00711:-0.011n 0.01848:-0.028n)
out=build/ring_injection/$(basename "$run")

init="$run/../../../spice/.spiceinit"
for file in "$run/run.sp" "$run/cells.spice" "$init"; do
    [ -f "$file" ] || { echo "error: no $file; run signoff first" >&2; exit 1; }
done
grep -q '^\.param .*injn_late=0 injn_wider=0$' "$run/run.sp" \
    || { echo "error: $run/run.sp has no injn_wider parameter; netlist the bench again" >&2; exit 1; }
tail -n 1 "$run/run.sp" | grep -qi '^\.end' || { echo "error: $run/run.sp does not end in .end" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

variants=(bench)
declare -A late=([bench]=0) wider=([bench]=0)
index=0
for pair in "${pairs[@]}"; do
    [[ $pair =~ ^(-?[0-9.eE+-]+):(-?[0-9.eE+-]+[a-z]*)$ ]] \
        || { echo "error: $pair is not LATE:WIDER; $usage" >&2; exit 1; }
    index=$((index + 1))
    variants+=("injn$index")
    late[injn$index]=${BASH_REMATCH[1]}
    wider[injn$index]=${BASH_REMATCH[2]}
done
rm -rf "$out"

# Four ngspice runs at most, one thread each
for variant in "${variants[@]}"; do
    mkdir -p "$out/$variant"
    cp "$run/cells.spice" "$out/$variant/"
    cp "$init" "$out/$variant/.spiceinit"

    # the last .param wins, so the override goes in just before .end
    sed '$d' "$run/run.sp" > "$out/$variant/run.sp"
    echo ".param injn_late=${late[$variant]} injn_wider=${wider[$variant]}" >> "$out/$variant/run.sp"
    echo ".end" >> "$out/$variant/run.sp"

    while [ "$(jobs -rp | wc -l)" -ge 4 ]; do wait -n; done
    (cd "$out/$variant" && ROOT=$root OMP_NUM_THREADS=1 stdbuf -oL ngspice -b run.sp > run.log 2>&1) &
done
wait

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

for variant in "${variants[@]}"; do
    grep -q '^cpu_s = ' "$out/$variant/run.log" \
        || { echo "error: the $variant run did not finish, see $out/$variant/run.log" >&2; exit 1; }
    python3 -m thinring.lock "$out/$variant" > "$out/$variant/post.log" \
        || { echo "error: the lock figures of $variant failed, see $out/$variant/post.log" >&2; exit 1; }
done

echo "run $run"
printf '%-20s' injn_late
for variant in "${variants[@]}"; do printf ' %12s' "${late[$variant]}"; done
echo
printf '%-20s' injn_wider
for variant in "${variants[@]}"; do printf ' %12s' "${wider[$variant]}"; done
echo

names="injp_width_low_ns injn_width_low_ns margin_low_deg margin_high_deg edge_distance_deg trim_error_pct cpu_s"
for name in $names; do
    printf '%-20s' "$name"
    for variant in "${variants[@]}"; do
        value=$(sed -n "s/^$name = \([-+0-9.eEnaN]*\)\s*$/\1/p" "$out/$variant/run.log" "$out/$variant/post.log" | tail -n 1)
        [ -n "$value" ] || { echo; echo "error: no $name for $variant" >&2; exit 1; }
        printf ' %12s' "$value"
    done
    echo
done
