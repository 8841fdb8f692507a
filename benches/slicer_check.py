# ============================================================================
# slicer_check.py  pulse widths against the unsettled R1C1 formula
# ============================================================================
# Reruns the 2.0 MHz, 50 % run of one point of the slicer bench with the RC
# node and the threshold inverter's output written too, and compares the
# INJP and INJN widths with w = tau ln((VDD - V_low) / (VDD - V_trip)) and
# w = tau ln(V_high / V_trip), tau from the extracted R1 and the extracted
# capacitance on RC. Run after signoff.

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thinring import pulses
from thinring.primitives.resistor import segment_resistance

# The continuous MIM model of the kit: area capacitance on sides widened
# by 0.15 um
MIM_AREA = 2.0e-15
MIM_GROW = 0.15

# Gate oxide of the 1.8 V devices at tt, 4.148 nm
COX = 3.9 * 8.854e-12 / 4.148e-9


class CheckError(Exception):
    pass


def extracted(cells):
    """R1, the MIM, the wiring and the gate area on RC from the slicer's netlist."""
    text = cells.read_text()
    match = re.search(r"^\.subckt slicer\b.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise CheckError(f"{cells}: no subcircuit slicer")
    body = match.group(0).splitlines()
    ohms, mim, wiring, gate = 0.0, 0.0, 0.0, 0.0
    for line in body:
        fields = line.upper().split()
        if not fields:
            continue
        if "RES_XHIGH_PO_0P35" in fields[4:5] or "SKY130_FD_PR__RES_XHIGH_PO_0P35" in fields:
            length = float(re.search(r"\bl=([0-9.]+)", line, re.I).group(1))
            ohms += segment_resistance(0.35, length)
        elif "SKY130_FD_PR__CAP_MIM_M3_1" in fields:
            w = float(re.search(r"\bw=([0-9.]+)", line, re.I).group(1))
            l = float(re.search(r"\bl=([0-9.]+)", line, re.I).group(1))
            if "RC" in fields[1:3]:
                mim += MIM_AREA * (w + MIM_GROW) * (l + MIM_GROW)
        elif fields[0].startswith("C") and "RC" in fields[1:3]:
            wiring += float(fields[3])
        elif "FET_01V8" in line.upper() and fields[2] == "RC":
            w = float(re.search(r"\bw=([0-9.]+)", line, re.I).group(1))
            l = float(re.search(r"\bl=([0-9.]+)", line, re.I).group(1))
            gate += w * l * 1e-12
    if not ohms or not mim:
        raise CheckError(f"{cells}: no R1 or no C1 on RC in the slicer")
    return ohms, mim, wiring, gate


def rerun(run, out):
    """The 2.0 MHz, 50 % run alone, with RC and DN written."""
    deck = (run / "run.sp").read_text()
    runs = re.search(r"^foreach file .*$", deck, re.M)
    data = re.search(r"^(\s*wrdata \$file vdd b inj_en injp injn idd)$", deck, re.M)
    if not runs or not data:
        raise CheckError(f"{run / 'run.sp'}: no run list or wrdata line to change")
    deck = deck.replace(runs.group(0), "foreach file slicer_2000_50.txt")
    deck = deck.replace("let run = 0\n", "let run = 4\n", 1)
    deck = deck.replace(data.group(1), data.group(1) + " v(xdut.RC) v(xdut.DN)")
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "run.sp").write_text(deck)
    shutil.copy(run / "cells.spice", out)
    shutil.copy(run / ".." / ".." / ".." / "spice" / ".spiceinit", out)
    env = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(Path.cwd()))
    with open(out / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT, env=env)
    text = (out / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise CheckError(f"ngspice failed, see {out / 'run.log'}")


def waves(path):
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    for name in ("time", "vdd", "b", "v(xdut.rc)", "v(xdut.dn)", "injp", "injn"):
        if name not in columns:
            raise CheckError(f"{path}: no column {name}")
    return columns


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0] if argv else "build/signoff/demod/spec/slicer/tt_temp_27")
    out = Path("build/slicer_check") / run.name
    try:
        ohms, mim, wiring, gate = extracted(run / "cells.spice")
        rerun(run, out)
        wave = waves(out / "slicer_2000_50.txt")
    except (CheckError, OSError, ValueError, AttributeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    times, vdd = wave["time"], wave["vdd"]
    supply = sum(vdd) / len(vdd)
    rises = pulses.crossings(times, wave["b"], vdd, 0.5, True)
    falls = pulses.crossings(times, wave["b"], vdd, 0.5, False)
    start, stop = rises[2], rises[4]
    inside = [value for time, value in zip(times, wave["v(xdut.rc)"]) if start <= time <= stop]
    low, high = min(inside), max(inside)

    # Trip points: RC where DN crosses half the supply, on each edge
    def level_at(moment):
        for t0, v0, t1, v1 in zip(times, wave["v(xdut.rc)"], times[1:], wave["v(xdut.rc)"][1:]):
            if t0 <= moment <= t1:
                return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
        raise CheckError("no RC sample at the trip time")
    dn_falls = [t for t in pulses.crossings(times, wave["v(xdut.dn)"], vdd, 0.5, False) if start <= t < stop]
    dn_rises = [t for t in pulses.crossings(times, wave["v(xdut.dn)"], vdd, 0.5, True) if start <= t < stop]
    trip_up = level_at(dn_falls[0])
    trip_down = level_at(dn_rises[0])

    # Widths and where they start
    widths = {}
    for name, edges in (("injp", rises), ("injn", falls)):
        up = [t for t in pulses.crossings(times, wave[name], vdd, 0.5, True) if start <= t < stop]
        down = [t for t in pulses.crossings(times, wave[name], vdd, 0.5, False) if t > up[0]]
        widths[name] = (down[0] - up[0], up[0] - max(e for e in edges if e <= up[0]))

    print(f"r1_ohm         = {ohms:.6g}")
    print(f"c1_mim_f       = {mim:.4g}")
    print(f"c_wiring_f     = {wiring:.4g}")
    print(f"c_gate_oxide_f = {COX * gate:.4g}")
    print(f"rc_low_v       = {low:.4f}")
    print(f"rc_high_v      = {high:.4f}")
    print(f"trip_up_v      = {trip_up:.4f}")
    print(f"trip_down_v    = {trip_down:.4f}")
    half = 1.0 / (2 * 2.0e6)
    for label, capacitance in (("C1 alone", mim), ("C1 and wiring", mim + wiring),
                               ("C1, wiring and gate oxide", mim + wiring + COX * gate)):
        tau = ohms * capacitance
        settled = tau * math.log(2 / (1 + math.exp(-half / tau)))
        up = tau * math.log((supply - low) / (supply - trip_up))
        down = tau * math.log(high / trip_down)
        print(f"{label:<26} tau {tau * 1e9:6.1f} ns, formula at VDD/2 {settled * 1e9:6.1f} ns, "
              f"with the measured levels {up * 1e9:6.1f} ns up and {down * 1e9:6.1f} ns down")

    # tau that the settled swing of RC implies, for a square drive of the
    # full supply: low = VDD / (1 + exp(T / (2 tau)))
    half = 1.0 / (2 * 2.0e6)
    tau = half / math.log((supply - low) / low)
    node = tau / ohms
    print(f"{'RC swing':<26} tau {tau * 1e9:6.1f} ns, {node * 1e15:.1f} fF on RC, so "
          f"{(node - mim - wiring) / (COX * gate):.2f} of the gate oxide, with the measured levels "
          f"{tau * math.log((supply - low) / (supply - trip_up)) * 1e9:6.1f} ns up and "
          f"{tau * math.log(high / trip_down) * 1e9:6.1f} ns down")
    for name, (width, delay) in widths.items():
        edge = "rising" if name == "injp" else "falling"
        print(f"{name}_ns = {width * 1e9:.2f}, starting {delay * 1e9:.2f} ns after the {edge} edge of B")
    return 0


if __name__ == "__main__":
    sys.exit(main())
