#!/usr/bin/env bash
# ============================================================================
# ring_step.sh  step, length and method checks of the ring bench
# ============================================================================
# Reruns the deck that signoff wrote for one point of the ring bench as it
# stands, at half the maximum step, with tones of 20 cycles, with INJN 2 %
# of a period late and at reltol = 1e-4, and prints the figures side by
# side. Run after signoff.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-build/signoff/demod/spec/ring/tt_temp_27}
out=build/ring_step/$(basename "$run")

# The start-up file that signoff gave ngspice
init="$run/../../../spice/.spiceinit"
for file in "$run/run.sp" "$run/cells.spice" "$init"; do
    [ -f "$file" ] || { echo "error: no $file; run signoff first" >&2; exit 1; }
done
grep -q '^\.option method=gear reltol=1e-3 rshunt=1e12$' "$run/run.sp" \
    || { echo "error: $run/run.sp has no option line to tighten" >&2; exit 1; }
rm -rf "$out"

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------

declare -A extra=(
    [bench]=""
    [half]=".param max_step=1n"
    [long]=".param lock_cycles=20"
    [late]=".param injn_late=0.02"
    [tight]=""
)
for variant in bench half long late tight; do
    mkdir -p "$out/$variant"
    cp "$run/cells.spice" "$out/$variant/"
    cp "$init" "$out/$variant/.spiceinit"

    # the last .param wins, so each override goes in just before .end
    sed '$d' "$run/run.sp" > "$out/$variant/run.sp"
    tail -n 1 "$run/run.sp" | grep -qi '^\.end' || { echo "error: $run/run.sp does not end in .end" >&2; exit 1; }
    echo "${extra[$variant]}" >> "$out/$variant/run.sp"
    echo ".end" >> "$out/$variant/run.sp"
    if [ "$variant" = tight ]; then
        sed -i 's/^\.option method=gear reltol=1e-3 rshunt=1e12$/.option method=gear reltol=1e-4 rshunt=1e12/' "$out/$variant/run.sp"
    fi
    (cd "$out/$variant" && ROOT=$root OMP_NUM_THREADS=1 stdbuf -oL ngspice -b run.sp > run.log 2>&1) &
done
wait

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

names="trim_vcs_v trim_f0_hz ring_current_ua vcs_2p2mhz_v vcs_1p8mhz_v margin_low_deg margin_high_deg edge_distance_deg release_v1n_low_ns release_v1p_low_ns pd2_low_deg pd2_high_deg cpu_s"
for variant in bench half long late tight; do
    grep -q '^cpu_s = ' "$out/$variant/run.log" || { echo "error: the $variant run did not finish, see $out/$variant/run.log" >&2; exit 1; }
    python3 -m thinring.lock "$out/$variant" > "$out/$variant/post.log"
done

# first trim step, run at the same V_CS by every variant
printf '%-20s' first_step_f0_hz
for variant in bench half long late tight; do
    printf ' %14s' "$(sed -n 's/^trim step vcs_v = \S* edges = \S* f0_hz = \(\S*\)$/\1/p' "$out/$variant/run.log" | head -n 1)"
done
echo
for name in $names; do
    printf '%-20s' "$name"
    for variant in bench half long late tight; do
        value=$(sed -n "s/^$name = \([-+0-9.eEnaN]*\)\s*$/\1/p" "$out/$variant/run.log" "$out/$variant/post.log" | tail -n 1)
        printf ' %14s' "${value:--}"
    done
    echo
done
