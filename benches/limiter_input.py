# ============================================================================
# limiter_input.py  duty against sine amplitude, and the input high-pass
# ============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from thinring import square  # noqa: E402

# Peak amplitudes of IF_IN in mV; the nominal sine is 150 mV peak
AMPLITUDES = (20, 30, 35, 40, 45, 50, 75, 100, 150, 175, 200, 225, 250, 300, 500)
DUTY_LOW, DUTY_HIGH = 48.0, 52.0
POINTS = ("tt_temp_27", "ss_temp_-20")
WORKERS = 4


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Duty at each amplitude, on the deck that signoff wrote
# ----------------------------------------------------------------------------

def amplitude_run(point, millivolts, workdir):
    """Runs the point's deck at one amplitude; returns the least and the greatest duty."""
    folder = workdir / f"{point.name}_{millivolts}mV"
    folder.mkdir(parents=True)
    shutil.copy(point / "cells.spice", folder)
    deck = (point / "run.sp").read_text().splitlines()
    if not deck or not deck[-1].lower().startswith(".end"):
        raise InputError(f"{point / 'run.sp'} does not end in .end")

    # the last .param wins, so the amplitude goes in just before .end
    deck = deck[:-1] + [f".param amplitude={millivolts / 1000:g}", ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1",
                              "ROOT": str(ROOT), "HOME": str(folder)})
    if "transient_runs = " not in run.stdout or "cpu_s = " not in run.stdout:
        raise InputError(f"the run at {millivolts} mV did not finish, see {folder}")
    for name in square.FILES:
        if not (folder / name).is_file():
            raise InputError(f"the run at {millivolts} mV wrote no {name}, see {folder}")
    try:
        values = square.figures(folder)
    except square.SquareError as error:
        # no square wave, so the amplitude is outside the range
        return millivolts, None, None, str(error)
    return millivolts, values["duty_min_pct"], values["duty_max_pct"], ""


def amplitude_range(results):
    """Least and greatest amplitude of the unbroken run of passing points around 150 mV."""
    passing = {mv for mv, low, high, _ in results
               if low is not None and DUTY_LOW <= low and high <= DUTY_HIGH}
    if 150 not in passing:
        raise InputError("the duty is outside 50 +/- 2 % at the nominal 150 mV")
    ordered = sorted(mv for mv, _, _, _ in results)
    index = ordered.index(150)
    low = high = index
    while low > 0 and ordered[low - 1] in passing:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1] in passing:
        high += 1
    return ordered[low], ordered[high]


# ----------------------------------------------------------------------------
# High-pass corner from IF_IN to IN
# ----------------------------------------------------------------------------

def corner_frequency(point, workdir):
    """-3 dB frequency of IN against IF_IN, from an AC run of the extracted cell."""
    folder = workdir / f"{point.name}_ac"
    folder.mkdir(parents=True)
    shutil.copy(point / "cells.spice", folder)
    deck = (point / "run.sp").read_text()
    if ".include cells.spice" not in deck:
        raise InputError(f"{point / 'run.sp'} does not include cells.spice")
    header = deck.split(".include cells.spice")[0]
    vdd = re.search(r"^\.param vdd=(\S+)", deck, re.M)
    if vdd is None:
        raise InputError(f"{point / 'run.sp'} gives no vdd")
    (folder / "ac.sp").write_text(f"""{header}.include cells.spice
vdd vdd 0 {vdd.group(1)}
vb vb 0 {vdd.group(1)}
xdiode vbp vbp vb vb sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1
ibias vbp 0 100n
vif if_in 0 dc 0 ac 1
xdut if_in vbp b vdd 0 limiter
.control
set num_threads = 1
ac dec 100 1k 100meg
let gain = mag(v(xdut.in))
meas ac band find gain at=2e6
let edge = band * 0.70710678
meas ac corner when gain=edge rise=1
print band corner
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True,
                         env={"PATH": "/usr/local/bin:/usr/bin:/bin", "OMP_NUM_THREADS": "1",
                              "HOME": str(folder)})
    found = dict(re.findall(r"^(band|corner)\s*=\s*([-+0-9.eE]+)", run.stdout, re.M))
    if set(found) != {"band", "corner"}:
        raise InputError(f"the AC run of {point.name} measured no corner, see {folder}")
    return float(found["band"]), float(found["corner"])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="limiter_input.py")
    parser.add_argument("spec", nargs="?", default=str(ROOT / "build/signoff/demod/spec/limiter"),
                        help="folder of the limiter bench's runs left by signoff")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    try:
        points = [spec / name for name in POINTS]
        for point in points:
            for name in ("run.sp", "cells.spice"):
                if not (point / name).is_file():
                    raise InputError(f"no {point / name}; run signoff first")
        workdir = Path(tempfile.mkdtemp(prefix="limiter_input_", dir=ROOT / "build"))
        jobs = [(point, mv) for point in points for mv in AMPLITUDES]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda job: amplitude_run(job[0], job[1], workdir), jobs))
        for point in points:
            mine = results[POINTS.index(point.name) * len(AMPLITUDES):][:len(AMPLITUDES)]
            print(f"{point.name}")
            for mv, low, high, why in mine:
                shown = f"{low:.3f} {high:.3f}" if low is not None else f"no figures ({why})"
                print(f"  {mv:4d} mV peak  duty {shown}")
            least, greatest = amplitude_range(mine)
            band, corner = corner_frequency(point, workdir)
            print(f"  amplitude_min_mv = {least}")
            print(f"  amplitude_max_mv = {greatest}")
            print(f"  in_gain_2mhz = {band:.4f}")
            print(f"  highpass_khz = {corner / 1e3:.2f}")
    except (InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
