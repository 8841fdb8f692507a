#!/usr/bin/env bash
# ============================================================================
# ring_current_split.sh  supply current of the ring by part
# ============================================================================
# Reruns one trimmed point of the ring bench for 5 us with the PMOS sources
# of the output inverters and of the tap limiters on supplies of their own,
# and prints the mean current of each from 1 us to 5 us. Run after signoff.
set -euo pipefail

run=${1:-build/signoff/demod/spec/ring/tt_temp_27}
out=build/ring_current_split/$(basename "$run")

init="$run/../../../spice/.spiceinit"
for file in "$run/run.sp" "$run/run.log" "$run/cells.spice" "$init"; do
    [ -f "$file" ] || { echo "error: no $file; run signoff first" >&2; exit 1; }
done
vcs=$(sed -n 's/^trim_vcs_v = \([-+0-9.eE]*\)$/\1/p' "$run/run.log")
[ -n "$vcs" ] || { echo "error: $run/run.log gives no trim_vcs_v" >&2; exit 1; }
rm -rf "$out"
mkdir -p "$out"
cp "$init" "$out/.spiceinit"

# The sources of the output inverters (drain OSC or V2NBUF) move to VDDO
# and those of the limiters (drain on a vtap net) to VDDT, both tied to
# VDD through 0 V sources inside the cell
python3 - "$run/cells.spice" "$out/cells.spice" <<'PARTS'
import sys

lines, moved = [], {"VDDO": 0, "VDDT": 0}
for line in open(sys.argv[1]).read().splitlines():
    fields = line.split()
    # Magic writes either diffusion first, so the source is the one on VDD
    if len(fields) > 5 and fields[0].startswith("X") and "pfet_01v8" in line and "VDD" in (fields[1], fields[3]):
        source = 3 if fields[3] == "VDD" else 1
        drain = fields[4 - source]
        part = None
        if drain in ("OSC", "V2NBUF"):
            part = "VDDO"
        elif drain.endswith("_vtap") and fields[2] == "VBP":
            part = "VDDT"
        if part:
            fields[source] = part
            moved[part] += 1
            line = " ".join(fields)
    lines.append(line)
    if line.startswith(".subckt ilro "):
        lines += ["Vparto VDDO VDD 0", "Vpartt VDDT VDD 0"]
if moved != {"VDDO": 2, "VDDT": 4}:
    sys.exit(f"error: moved {moved}, expected 2 output and 4 limiter sources")
open(sys.argv[2], "w").write("\n".join(lines) + "\n")
PARTS

sed -n '1,/^\.control/p' "$run/run.sp" | sed '$d' > "$out/split.sp"
cat >> "$out/split.sp" <<DECK
.control
set num_threads = 1
alterparam vcs_init = $vcs
reset
tran 2n 5u 0 2n
meas tran cell_a avg i(vdd) from=1u to=5u
meas tran outputs_a avg i(v.xring.vparto) from=1u to=5u
meas tran limiters_a avg i(v.xring.vpartt) from=1u to=5u
let cell_ua = -cell_a * 1e6
let outputs_ua = -outputs_a * 1e6
let limiters_ua = -limiters_a * 1e6
let stages_ua = cell_ua - outputs_ua - limiters_ua
echo "vcs_v = $vcs"
echo "cell_ua = \$&cell_ua"
echo "outputs_ua = \$&outputs_ua"
echo "limiters_ua = \$&limiters_ua"
echo "stages_ua = \$&stages_ua"
.endc
.end
DECK
(cd "$out" && OMP_NUM_THREADS=1 stdbuf -oL ngspice -b split.sp > split.log 2>&1) || true
grep -q '^stages_ua = ' "$out/split.log" || { echo "error: the split run failed, see $out/split.log" >&2; exit 1; }
grep -E '^(vcs_v|cell_ua|outputs_ua|limiters_ua|stages_ua) = ' "$out/split.log"
