# ============================================================================
# pulses.py  pulse widths and current of the slicer testbench
# ============================================================================

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from thinring.lock import read_wrdata as read_columns

COLUMNS = ("time", "vdd", "b", "inj_en", "injp", "injn", "idd")

# tone in kHz: name of its summary figure
TONES   = {1875: "low", 2000: "mid", 2125: "high"}
DUTIES  = (48, 50, 52)
NOMINAL = "2000_50"

# A mismatch sample runs only the outer tones at the outer duties, where the
# widest and the narrowest pulses are
FULL   = [f"{tone}_{duty}" for tone in TONES for duty in DUTIES]
SAMPLE = ["1875_48", "1875_52", "2125_48", "2125_52"]

HALF             = 0.5
QUARTER          = 0.25
FIRST_EDGE       = 3
LAST_EDGE        = 5
PERIOD_TOLERANCE = 1e-3
NS_DECIMALS      = 3

COUNTS = ("pulses_off", "pulses_disabled", "injp_count", "injn_count")


class PulseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    return read_columns(path, COLUMNS, PulseError)


# ----------------------------------------------------------------------------
# Crossings, pulses and means
# ----------------------------------------------------------------------------

def crossings(times, values, vdd, fraction, rising):
    """Times at which values cross fraction * vdd, interpolated between samples."""
    edges = []
    previous = None
    for time, value, supply in zip(times, values, vdd):
        offset = value - fraction * supply
        if previous is not None:
            t0, d0 = previous
            if (d0 < 0.0 <= offset) if rising else (d0 >= 0.0 > offset):
                edges.append(t0 - d0 * (time - t0) / (offset - d0))
        previous = (time, offset)
    return edges


def pulse_widths(rises, falls, start, stop, end):
    """Width of each pulse that rises after start and before stop.

    A pulse that is still high at the end of the file is taken up to the end.
    """
    widths = []
    for rise in rises:
        if not start < rise < stop:
            continue
        index = bisect.bisect_right(falls, rise)
        fall = falls[index] if index < len(falls) else end
        widths.append(fall - rise)
    return widths


def mean_between(times, values, start, stop):
    """Trapezoid mean of values from start to stop."""
    total = 0.0
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (v1 - v0) / (t1 - t0)
        total += (right - left) * (v0 + slope * ((left + right) / 2.0 - t0))
    return total / (stop - start)


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

@dataclass
class Run:
    period:   float
    injp:     list
    injn:     list
    current:  float
    disabled: int


def measure_run(wave, frequency):
    """Pulse widths, supply current and disabled pulses of one run."""
    times, vdd = wave["time"], wave["vdd"]
    supply = math.fsum(vdd) / len(vdd)
    if supply <= 0.0:
        raise PulseError(f"mean vdd is {supply:.6g} V")

    # B period and measurement window
    b_rises = crossings(times, wave["b"], vdd, HALF, True)
    if len(b_rises) < LAST_EDGE:
        raise PulseError(f"{len(b_rises)} rising edges of b, at least {LAST_EDGE} needed")
    period = (b_rises[-1] - b_rises[0]) / (len(b_rises) - 1)
    if abs(period * frequency - 1.0) > PERIOD_TOLERANCE:
        raise PulseError(f"b period is {period * 1e9:.6g} ns, {1e9 / frequency:.6g} ns expected")
    start, stop = b_rises[FIRST_EDGE - 1], b_rises[LAST_EDGE - 1]

    enable_falls = crossings(times, wave["inj_en"], vdd, HALF, False)
    if not enable_falls:
        raise PulseError("inj_en never falls")
    disable = enable_falls[0]

    # Pulses while enabled
    widths = {}
    for name in ("injp", "injn"):
        rises = crossings(times, wave[name], vdd, HALF, True)
        falls = crossings(times, wave[name], vdd, HALF, False)
        widths[name] = pulse_widths(rises, falls, start, disable, times[-1])

    # A runt that reaches a quarter of the supply already starts to turn an
    # injection switch on, so pulses while disabled are counted at vdd / 4.
    disabled = sum(1 for name in ("injp", "injn")
                   for rise in crossings(times, wave[name], vdd, QUARTER, True) if rise > disable)

    return Run(period=period, injp=widths["injp"], injn=widths["injn"],
               current=mean_between(times, wave["idd"], start, stop), disabled=disabled)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def least(widths):
    return min(widths, default=0.0)


def greatest(widths):
    return max(widths, default=0.0)


def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise PulseError(f"{folder}: no such folder")

    # The run set is the full one or the mismatch sample's, and nothing else
    present = sorted(path.name for path in folder.glob("slicer_*.txt"))
    tags = next((tags for tags in (FULL, SAMPLE)
                 if present == sorted(f"slicer_{tag}.txt" for tag in tags)), None)
    if tags is None:
        missing = [f"slicer_{tag}.txt" for tag in (SAMPLE if len(present) <= len(SAMPLE) else FULL)
                   if f"slicer_{tag}.txt" not in present]
        detail = f"{missing[0]}: no such file" if missing else "files of both run sets"
        raise PulseError(f"{folder}: neither the nine runs nor the four of a mismatch sample ({detail}; "
                         f"found {', '.join(present) or 'none'})")

    runs = {}
    for tag in tags:
        tone = int(tag.split("_")[0])
        path = folder / f"slicer_{tag}.txt"
        wave = read_wrdata(path)
        try:
            runs[tag] = measure_run(wave, tone * 1e3)
        except PulseError as error:
            raise PulseError(f"{path}: {error}") from None

    # Each run
    per_run = {}
    for tag, run in runs.items():
        per_run[tag] = {
            "injp_ns":        least(run.injp) * 1e9,
            "injn_ns":        least(run.injn) * 1e9,
            "injp_share":     least(run.injp) / run.period,
            "injn_share":     least(run.injn) / run.period,
            "diff_ns":        (least(run.injp) - least(run.injn)) * 1e9,
            "idd_ua":         run.current * 1e6,
            "pulses_off":     run.disabled,
            "injp_max_ns":    greatest(run.injp) * 1e9,
            "injn_max_ns":    greatest(run.injn) * 1e9,
            "injp_max_share": greatest(run.injp) / run.period,
            "injn_max_share": greatest(run.injn) / run.period,
            "injp_count":     len(run.injp),
            "injn_count":     len(run.injn),
        }

    # Summary
    # The greatest width and share come from the longest pulse of each run,
    # because the run's own width figure is its shortest pulse.
    values = {"width_min_ns": min(min(run["injp_ns"], run["injn_ns"]) for run in per_run.values())}
    for tone, name in TONES.items():
        of_tone = [run for tag, run in per_run.items() if tag.startswith(f"{tone}_")]
        if of_tone:
            values[f"width_max_{name}_ns"] = max(max(run["injp_max_ns"], run["injn_max_ns"]) for run in of_tone)
    values["share_max"]       = max(max(run["injp_max_share"], run["injn_max_share"])
                                    for run in per_run.values())
    values["width_diff_ns"]   = max(abs(run["diff_ns"]) for run in per_run.values())
    if NOMINAL in per_run:
        values["idd_ua"]      = per_run[NOMINAL]["idd_ua"]
    values["idd_max_ua"]      = max(run["idd_ua"] for run in per_run.values())
    values["pulses_disabled"] = sum(run["pulses_off"] for run in per_run.values())

    for tag, run in per_run.items():
        for name, value in run.items():
            values[f"{name}_{tag}"] = value
    return values


def render(values):
    lines = []
    for name, value in values.items():
        if name.startswith(COUNTS):
            lines.append(f"{name} = {value:d}")
            continue

        # Times are printed to 1 ps. Two equal widths differ by a residue near
        # 1e-8 ns, which signoff would take for a figure printed without its
        # unit prefix.
        if name.endswith("_ns") or "_ns_" in name:
            value = round(value, NS_DECIMALS)
        lines.append(f"{name} = {value + 0.0:.6g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) > 1:
            raise PulseError("usage: python3 -m thinring.pulses [FOLDER]")
        folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise PulseError("no run folder given and SIGNOFF_DIR is not set")
        text = render(figures(folder))
    except PulseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Any other failure is a check that could not run, and it must still fail
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"error: {type(error).__name__}: {message}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
