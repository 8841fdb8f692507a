#!/usr/bin/env python3
# ============================================================================
# sweep.py  free-running ring frequency against V_CS over corners
# ============================================================================

import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "ring_sweep"

# ----------------------------------------------------------------------------
# Corners, forms and limits
# ----------------------------------------------------------------------------

# name: (library section, VDD, temperature)
CORNERS = {
    "tt_27":  ("tt",      1.80,  27),
    "ss_-20": ("ss_high", 1.60, -20),
    "ff_80":  ("ff_low",  1.95,  80),
    "tt_-20": ("tt",      1.80, -20),
    "tt_80":  ("tt",      1.80,  80),
    "ss_27":  ("ss_high", 1.60,  27),
    "ss_80":  ("ss_high", 1.60,  80),
    "ff_-20": ("ff_low",  1.95, -20),
    "ff_27":  ("ff_low",  1.95,  27),
}

# form: (schematic, subcircuit, bias net on the stage)
FORMS = {
    "split":  (ROOT / "xschem" / "ilro_delay.sch",        "ilro_delay",       "vbp"),
    "degen":  (HERE / "ilro_delay_degen.sch",             "ilro_delay_degen", ""),
}

VCS_MIN_AT_2P2 = 0.4
VCS_MAX_AT_1P8 = 1.4
GAIN_MAX       = 8e6
TARGETS        = (2.2e6, 2.0e6, 1.8e6)

SETTLE      = 3e-6
MIN_EDGES   = 3
SWING_LOW   = 0.1
SWING_HIGH  = 0.75
GAIN_OFFSET = 0.02


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform measurement
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Rows of (time, v(v1p), i(vdd)) from an ngspice wrdata file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise MeasureError(f"{path}:{number}: expected 4 columns, got {len(fields)}")
            try:
                time, voltage, _, current = (float(field) for field in fields)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
            rows.append((time, voltage, current))
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    return rows


def rising_edges(rows, level, after):
    edges = []
    for (t0, v0, _), (t1, v1, _) in zip(rows, rows[1:]):
        if v0 < level <= v1 and t1 > after:
            edge = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if edge > after:
                edges.append(edge)
    return edges


def measure(rows, vdd, settle=SETTLE, swing_high=SWING_HIGH):
    """Frequency, mean supply current and top of the swing (fraction of VDD)."""
    edges = rising_edges(rows, vdd / 2, settle)
    if len(edges) < MIN_EDGES:
        raise MeasureError(f"no oscillation: {len(edges)} rising edges after {settle * 1e6:g} us")
    first, last = edges[0], edges[-1]

    window = [row for row in rows if first <= row[0] <= last]
    low = min(row[1] for row in window)
    high = max(row[1] for row in window)
    if low > SWING_LOW * vdd or high < swing_high * vdd:
        raise MeasureError(f"low swing: {low:.3f} V to {high:.3f} V")

    charge = 0.0
    for (t0, _, i0), (t1, _, i1) in zip(rows, rows[1:]):
        start, end = max(t0, first), min(t1, last)
        if end <= start:
            continue
        slope = (i1 - i0) / (t1 - t0)
        charge += (i0 + slope * (0.5 * (start + end) - t0)) * (end - start)
    frequency = (len(edges) - 1) / (last - first)
    return frequency, -charge / (last - first), high / vdd


def crossing(points, target):
    """V_CS where the sweep crosses target, by linear interpolation.

    points holds (vcs, frequency) in V_CS order, frequency None for a failed
    point. A crossing is taken only between two neighbouring good points, so a
    failed point never bridges an interpolation. None when not crossed.
    """
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 is None or f1 is None or f0 == f1:
            continue
        if min(f0, f1) <= target <= max(f0, f1):
            return v0 + (target - f0) * (v1 - v0) / (f1 - f0)
    return None


def verdict(vcs_2p2, vcs_1p8, gain):
    """Failed rows of one corner, a missing figure counting as failed."""
    failed = []
    if vcs_2p2 is None or vcs_2p2 < VCS_MIN_AT_2P2:
        failed.append("vcs_2p2")
    if vcs_1p8 is None or vcs_1p8 > VCS_MAX_AT_1P8:
        failed.append("vcs_1p8")
    if gain is None or abs(gain) >= GAIN_MAX:
        failed.append("gain")
    return failed


# ----------------------------------------------------------------------------
# Netlist and runs
# ----------------------------------------------------------------------------

def netlist(form):
    schematic, cell, _ = FORMS[form]
    home = BUILD / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    out = BUILD / "netlist" / form
    out.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(out), str(schematic)]
    subprocess.run(command, cwd=schematic.parent, env=dict(os.environ, HOME=str(home)),
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, check=True)
    spice = out / f"{cell}.spice"
    text = spice.read_text()
    if f".subckt {cell} " not in text:
        raise MeasureError(f"{spice}: xschem wrote no .subckt {cell}")
    return spice


def run_point(form, stage, corner, vcs, step, stop, swing_high):
    library, vdd, temp = CORNERS[corner]
    _, cell, bias = FORMS[form]
    folder = BUILD / f"{form}_{corner}_{vcs:.3f}_{step * 1e9:g}ns"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    deck = (HERE / "ring.spice").read_text().format(
        library=os.path.relpath(HERE / "corners.lib", folder),
        corner=library, stage=os.path.relpath(stage, folder), temp=temp,
        vdd=f"{vdd:.3f}", vcs=f"{vcs:.4f}", bias=bias, cell=cell,
        step=f"{step:.3g}", stop=f"{stop:.3g}")
    (folder / "ring.spice").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "ring.spice"], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not (folder / "ring.txt").exists():
        return None, None, None, f"ngspice failed (exit {result.returncode})"
    try:
        frequency, current, top = measure(read_wrdata(folder / "ring.txt"), vdd, swing_high=swing_high)
    except MeasureError as error:
        return None, None, None, str(error)
    return frequency, current, top, "ok"


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def sweep(forms, corners, grid, step, stop, jobs, swing_high):
    stages = {form: netlist(form) for form in forms}
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        def batch(points):
            futures = {key: pool.submit(run_point, key[0], stages[key[0]], key[1], key[2], step, stop, swing_high)
                       for key in points}
            for key, future in futures.items():
                results[key] = future.result()

        batch([(form, corner, vcs) for form in forms for corner in corners for vcs in grid])

        # gain points on both sides of the 2.0 MHz crossing
        refine = []
        for form in forms:
            for corner in corners:
                points = [(vcs, results[(form, corner, vcs)][0]) for vcs in grid]
                centre = crossing(points, 2.0e6)
                if centre is not None:
                    refine += [(form, corner, round(centre - GAIN_OFFSET, 4)),
                               (form, corner, round(centre + GAIN_OFFSET, 4))]
        batch(refine)
    return results


def summarise(results, form, corner, grid):
    points = [(vcs, results[(form, corner, vcs)][0]) for vcs in grid]
    vcs_2p2, vcs_2p0, vcs_1p8 = (crossing(points, target) for target in TARGETS)
    gain = current = top = None
    if vcs_2p0 is not None:
        below = results[(form, corner, round(vcs_2p0 - GAIN_OFFSET, 4))]
        above = results[(form, corner, round(vcs_2p0 + GAIN_OFFSET, 4))]
        if below[0] is not None and above[0] is not None:
            gain = (above[0] - below[0]) / (2 * GAIN_OFFSET)
            current = 0.5 * (below[1] + above[1])
            top = min(below[2], above[2])
    return vcs_2p2, vcs_2p0, vcs_1p8, gain, current, top


def show(value, scale=1.0, digits=3):
    return "--" if value is None else f"{value * scale:.{digits}f}"


def report(results, forms, corners, grid):
    for form in forms:
        print(f"\nform {form}: f0 in MHz against V_CS in V")
        print("corner    " + " ".join(f"{vcs:>6.2f}" for vcs in grid))
        for corner in corners:
            cells = []
            for vcs in grid:
                frequency, _, _, status = results[(form, corner, vcs)]
                cells.append(f"{frequency / 1e6:6.3f}" if frequency is not None else
                             ("  stop" if status.startswith("no oscillation") else
                              " swing" if status.startswith("low swing") else "  fail"))
            print(f"{corner:<9} " + " ".join(cells))

    print("\nform    corner    V2.2MHz  V2.0MHz  V1.8MHz  gain MHz/V  I_ring uA  top %VDD  result")
    failures = 0
    for form in forms:
        for corner in corners:
            vcs_2p2, vcs_2p0, vcs_1p8, gain, current, top = summarise(results, form, corner, grid)
            failed = verdict(vcs_2p2, vcs_1p8, gain)
            failures += bool(failed)
            print(f"{form:<7} {corner:<9} {show(vcs_2p2):>7}  {show(vcs_2p0):>7}  {show(vcs_1p8):>7}"
                  f"  {show(gain, 1e-6, 2):>10}  {show(current, 1e6, 2):>9}  {show(top, 100, 0):>8}  "
                  f"{'pass' if not failed else 'FAIL ' + ','.join(failed)}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring V_CS sweep over corners")
    parser.add_argument("--form", choices=sorted(FORMS), action="append",
                        help="stage form, repeatable (default: both)")
    parser.add_argument("--corner", choices=list(CORNERS), action="append",
                        help="corner, repeatable (default: all nine)")
    parser.add_argument("--vmin", type=float, default=0.3)
    parser.add_argument("--vmax", type=float, default=1.4)
    parser.add_argument("--vstep", type=float, default=0.1)
    parser.add_argument("--step", type=float, default=2e-9, help="maximum time step in s")
    parser.add_argument("--stop", type=float, default=12e-6, help="transient length in s")
    parser.add_argument("--swing", type=float, default=SWING_HIGH,
                        help="least top of the V1P swing as a fraction of VDD")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    args = parser.parse_args(argv)

    forms = args.form or list(FORMS)
    corners = args.corner or list(CORNERS)
    count = int(round((args.vmax - args.vmin) / args.vstep)) + 1
    grid = [round(args.vmin + k * args.vstep, 4) for k in range(count)]

    results = sweep(forms, corners, grid, args.step, args.stop, args.jobs, args.swing)
    failures = report(results, forms, corners, grid)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
