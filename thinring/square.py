# ============================================================================
# square.py  duty, levels and edges of the limiter testbench
# ============================================================================

import bisect
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from thinring.lock import read_wrdata as read_columns
from thinring.pulses import crossings, greatest, least, mean_between, pulse_widths

COLUMNS = ("time", "vdd", "if_in", "b", "injp", "injn", "idd", "slicer_idd")

# tone in kHz: name of its summary figure
TONES = {1875: "low", 2125: "high"}
FILES = [f"limiter_{tone}.txt" for tone in TONES]

# Window in periods of IF_IN, as the deck runs it. The deck runs a quarter
# period past the window, so the last pulses of the slicer end in the file.
SETTLE_PERIODS   = 4.25
MEASURED_PERIODS = 2

HALF             = 0.5
EDGE_LOW         = 0.1
EDGE_HIGH        = 0.9
PERIOD_TOLERANCE = 1e-3
END_TOLERANCE    = 1e-5
NS_DECIMALS      = 3

COUNTS = ("injp_count", "injn_count")


class SquareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    return read_columns(path, COLUMNS, SquareError)


# ----------------------------------------------------------------------------
# Duty, levels and edge times
# ----------------------------------------------------------------------------

def value_at(times, values, time):
    """values at time, interpolated between the samples around it."""
    index = min(max(bisect.bisect_left(times, time), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    if t1 == t0:
        return values[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def time_above(times, values, vdd, fraction, start, stop):
    """Time from start to stop that values spend at or above fraction * vdd."""
    rises = crossings(times, values, vdd, fraction, True)
    falls = crossings(times, values, vdd, fraction, False)
    events = sorted([(time, True) for time in rises if start < time < stop]
                    + [(time, False) for time in falls if start < time < stop])

    above = value_at(times, values, start) >= fraction * value_at(times, vdd, start)
    total, since = 0.0, start
    for time, rising in events:
        if rising:
            since = time
        elif above:
            total += time - since
        above = rising
    if above:
        total += stop - since
    return total


def extremes(times, values, vdd, edges, opposite, highest):
    """Peak or trough of values as a share of vdd from each edge to the next opposite one."""
    found = []
    for edge in edges:
        end = min((time for time in opposite if time > edge), default=times[-1])
        shares = [value / supply for time, value, supply in zip(times, values, vdd) if edge <= time <= end]
        if not shares:
            raise SquareError(f"no samples from {edge * 1e6:.6g} to {end * 1e6:.6g} us")
        found.append(max(shares) if highest else min(shares))
    return found


def transitions(middle, opposite, first_level, last_level, end):
    """10 to 90 % time of each edge in middle, or None for an edge not timed.

    For a rising edge, first_level holds the 10 % crossings and last_level
    the 90 % ones, each in the same direction as the edge. The two must lie
    between the opposite edges around it, so a B that stops short of a rail
    is never timed against the crossing of another edge.
    """
    times = []
    for edge in middle:
        before = max((time for time in opposite if time < edge), default=-math.inf)
        after = min((time for time in opposite if time > edge), default=end)
        start = max((time for time in first_level if before < time <= edge), default=None)
        stop = min((time for time in last_level if edge <= time < after), default=None)
        times.append(None if start is None or stop is None else stop - start)
    return times


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

@dataclass
class Run:
    duty:    float
    high:    float
    low:     float
    rise:    float | None
    fall:    float | None
    rise_at: float
    fall_at: float
    current: float
    slicer:  float
    injp:    list
    injn:    list


def measure_run(wave, frequency):
    """Duty, levels, edges, currents and slicer pulses of one run."""
    times, vdd, b = wave["time"], wave["vdd"], wave["b"]
    supply = math.fsum(vdd) / len(vdd)
    if supply <= 0.0:
        raise SquareError(f"mean vdd is {supply:.6g} V")

    period = 1.0 / frequency
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * period

    # The deck's stop time passes through the six digits of ngspice's $&
    # substitution, so a complete file can end a few ps short of the window.
    if times[-1] < stop * (1.0 - END_TOLERANCE):
        raise SquareError(f"file ends at {times[-1] * 1e6:.6g} us, {stop * 1e6:.6g} us needed")
    stop = min(stop, times[-1])

    # B edges in the window, one of each kind a period
    rises = crossings(times, b, vdd, HALF, True)
    falls = crossings(times, b, vdd, HALF, False)
    inside_rises = [time for time in rises if start <= time < stop]
    inside_falls = [time for time in falls if start <= time < stop]
    for name, edges in (("rising", inside_rises), ("falling", inside_falls)):
        if len(edges) != MEASURED_PERIODS:
            raise SquareError(f"{len(edges)} {name} edges of b in the measured periods, "
                              f"{MEASURED_PERIODS} expected")
    measured = (inside_rises[-1] - inside_rises[0]) / (len(inside_rises) - 1)
    if abs(measured * frequency - 1.0) > PERIOD_TOLERANCE:
        raise SquareError(f"b period is {measured * 1e9:.6g} ns, {period * 1e9:.6g} ns expected")

    # Duty over whole periods, and one pair of edges to check it by
    duty = time_above(times, b, vdd, HALF, start, stop) / (stop - start)
    rise_at = inside_rises[0]
    fall_at = min(time for time in falls if time > rise_at)

    # Level of each measured high and low phase
    highs = extremes(times, b, vdd, inside_rises, falls, True)
    lows = extremes(times, b, vdd, inside_falls, rises, False)

    rise_times = transitions(inside_rises, falls,
                             crossings(times, b, vdd, EDGE_LOW, True),
                             crossings(times, b, vdd, EDGE_HIGH, True), times[-1])
    fall_times = transitions(inside_falls, rises,
                             crossings(times, b, vdd, EDGE_HIGH, False),
                             crossings(times, b, vdd, EDGE_LOW, False), times[-1])

    # Slicer pulses under the real B, INJ_EN high throughout
    widths = {}
    for name in ("injp", "injn"):
        pulse_rises = crossings(times, wave[name], vdd, HALF, True)
        pulse_falls = crossings(times, wave[name], vdd, HALF, False)
        if any(start < rise < stop and not any(fall > rise for fall in pulse_falls) for rise in pulse_rises):
            raise SquareError(f"{name} rises in the measured periods and is still high at the end of the file")
        widths[name] = pulse_widths(pulse_rises, pulse_falls, start, stop, times[-1])
        if len(widths[name]) != MEASURED_PERIODS:
            raise SquareError(f"{len(widths[name])} {name} pulses in the measured periods, "
                              f"{MEASURED_PERIODS} expected")

    # A mean current into a supply marks a run that has diverged, as the
    # slicer did at 2 ns steps with C1 driven to tens of volts.
    currents = {name: mean_between(times, wave[name], start, stop) for name in ("idd", "slicer_idd")}
    for name, current in currents.items():
        if current < 0.0:
            raise SquareError(f"mean {name} is {current * 1e6:.6g} uA, into the supply")

    # An undershoot below VSS reads as 0, because signoff fails a negative
    # figure that meets a lone max as a sign error.
    return Run(duty=duty, high=min(highs), low=max(0.0, max(lows)),
               rise=None if None in rise_times else max(rise_times),
               fall=None if None in fall_times else max(fall_times),
               rise_at=rise_at, fall_at=fall_at,
               current=currents["idd"], slicer=currents["slicer_idd"],
               injp=widths["injp"], injn=widths["injn"])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise SquareError(f"{folder}: no such folder")

    present = sorted(path.name for path in folder.glob("limiter_*.txt"))
    if present != sorted(FILES):
        missing = [name for name in FILES if name not in present]
        detail = f"{missing[0]}: no such file" if missing else "a run of another tone"
        raise SquareError(f"{folder}: not the two runs at 1875 and 2125 kHz ({detail}; "
                          f"found {', '.join(present) or 'none'})")

    runs = {}
    for tone in TONES:
        path = folder / f"limiter_{tone}.txt"
        wave = read_wrdata(path)
        try:
            runs[tone] = measure_run(wave, tone * 1e3)
        except SquareError as error:
            raise SquareError(f"{path}: {error}") from None

    # Each run
    per_run = {}
    for tone, run in runs.items():
        per_run[tone] = {
            "duty_pct":      run.duty * 100.0,
            "high":          run.high,
            "low":           run.low,
            "rise_ns":       None if run.rise is None else run.rise * 1e9,
            "fall_ns":       None if run.fall is None else run.fall * 1e9,
            "idd_ua":        run.current * 1e6,
            "slicer_idd_ua": run.slicer * 1e6,
            "injp_ns":       least(run.injp) * 1e9,
            "injn_ns":       least(run.injn) * 1e9,
            "injp_max_ns":   greatest(run.injp) * 1e9,
            "injn_max_ns":   greatest(run.injn) * 1e9,
            "injp_count":    len(run.injp),
            "injn_count":    len(run.injn),
            "b_rise_at_ns":  run.rise_at * 1e9,
            "b_fall_at_ns":  run.fall_at * 1e9,
        }

    # Summary
    # An edge that could not be timed leaves out its run's figure and the
    # summary, so the edge row fails for want of a figure.
    edges = [run[name] for run in per_run.values() for name in ("rise_ns", "fall_ns")]
    values = {
        "duty_min_pct":      min(run["duty_pct"] for run in per_run.values()),
        "duty_max_pct":      max(run["duty_pct"] for run in per_run.values()),
        "high_min":          min(run["high"] for run in per_run.values()),
        "low_max":           max(run["low"] for run in per_run.values()),
        "edge_max_ns":       None if None in edges else max(edges),
        "idd_max_ua":        max(run["idd_ua"] for run in per_run.values()),
        "slicer_idd_max_ua": max(run["slicer_idd_ua"] for run in per_run.values()),
        "width_min_ns":      min(min(run["injp_ns"], run["injn_ns"]) for run in per_run.values()),
    }
    for tone, name in TONES.items():
        values[f"width_max_{name}_ns"] = max(per_run[tone]["injp_max_ns"], per_run[tone]["injn_max_ns"])

    for tone, run in per_run.items():
        for name, value in run.items():
            values[f"{name}_{tone}"] = value
    return {name: value for name, value in values.items() if value is not None}


def render(values):
    lines = []
    for name, value in values.items():
        if name.startswith(COUNTS):
            lines.append(f"{name} = {value:d}")
            continue

        # Times are printed to 1 ps, the edge instants with all their digits
        if name.endswith("_ns") or "_ns_" in name:
            lines.append(f"{name} = {round(value, NS_DECIMALS) + 0.0:.10g}")
            continue
        lines.append(f"{name} = {value + 0.0:.6g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) > 1:
            raise SquareError("usage: python3 -m thinring.square [FOLDER]")
        folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SquareError("no run folder given and SIGNOFF_DIR is not set")
        text = render(figures(folder))
    except SquareError as error:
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
