# ============================================================================
# lock.py  phase and release figures of the lock testbench
# ============================================================================

import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from thinring import phase as equations

F_TRIM = 2.0e6

# tone: (injection frequency, sign that turns the phase into a margin)
TONES = {
    "low":  (1.875e6, -1.0),
    "high": (2.125e6, +1.0),
}

COLUMNS          = ("time", "vdd", "injp", "injn", "v1p", "v1n", "v2n", "v3n", "v4n")
STAGES           = 4
MEASURED_EDGES   = 6
MIN_INJP_EDGES   = 7
PERIOD_TOLERANCE = 1e-3
VCS_TOLERANCE    = 1e-6
F0_TOLERANCE     = 1e-5

# An edge with no V2N crossing in reach reads 180 degrees. Its margin is set
# to -180 at both tones, because min(phase) would turn 180 into a wide margin.
MISSING_PHASE  = 180.0
MISSING_MARGIN = -180.0

NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIM_STEP  = re.compile(rf"^\s*trim step vcs_v = ({NUMBER}) edges = ({NUMBER}) f0_hz = ({NUMBER})\s*$")
TRIM_VCS   = re.compile(rf"^\s*trim_vcs_v = ({NUMBER})\s*$")
TRIM_START = re.compile(r"^\s*(trim step|trim_vcs_v)\b")
TRIM_F0    = re.compile(rf"^\s*trim_f0_hz = ({NUMBER})\s*$")
F0_START   = re.compile(r"^\s*trim_f0_hz\b")


class LockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names_wanted=COLUMNS, error=LockError):
    """Named columns of an ngspice wrdata file written with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise error(f"{path}: empty file")

    # Header
    (_, names), rows = lines[0], lines[1:]
    names = [name.lower() for name in names]
    for name in names_wanted:
        if name not in names:
            raise error(f"{path}: no column {name}")
        if names.count(name) > 1:
            raise error(f"{path}: column {name} appears {names.count(name)} times")
    index = {name: names.index(name) for name in names_wanted}

    # Rows
    columns = {name: [] for name in names_wanted}
    for number, fields in rows:
        if len(fields) != len(names):
            raise error(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise error(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise error(f"{path}:{number}: {field!r} is not finite")
            values.append(value)
        for name, position in index.items():
            columns[name].append(values[position])

    times = columns["time"]
    if len(times) < 2:
        raise error(f"{path}: {len(times)} rows of data")
    for row, (before, after) in enumerate(zip(times, times[1:])):
        if after < before:
            raise error(f"{path}:{rows[row + 1][0]}: time runs backwards")
    return columns


# ----------------------------------------------------------------------------
# Crossings and angles
# ----------------------------------------------------------------------------

def crossings(times, values, level, rising):
    """Times at which values cross level, interpolated between samples."""
    edges = []
    for t0, v0, t1, v1 in zip(times, values, times[1:], values[1:]):
        if (v0 < level <= v1) if rising else (v0 >= level > v1):
            edges.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return edges


def nearest(edges, time):
    """The edge nearest to time, None when there is none."""
    index = bisect.bisect_left(edges, time)
    return min(edges[max(index - 1, 0):index + 1], key=lambda edge: abs(edge - time), default=None)


def following(edges, time):
    """The first edge after time, None when there is none."""
    index = bisect.bisect_right(edges, time)
    return edges[index] if index < len(edges) else None


def wrap(phase):
    """phase in degrees, brought into (-180, 180]."""
    return phase - 360.0 * math.ceil((phase - 180.0) / 360.0)


def mean(values):
    """Mean of values, nan when any of them is nan."""
    return math.fsum(values) / len(values)


# ----------------------------------------------------------------------------
# One tone
# ----------------------------------------------------------------------------

@dataclass
class Tone:
    period:        float
    injp:          list
    v2n:           list
    phases:        list
    margin:        float
    edge_distance: float
    phase:         float
    spread:        float
    injp_width:    float
    injn_width:    float
    release_v1n:   float
    release_v1p:   float
    stages:        dict
    pd2:           float


def following_within(edges, time, period, name):
    """The first edge after time, which must come within one period."""
    edge = following(edges, time)
    if edge is None or edge - time > period:
        raise LockError(f"no {name} within one period after {time:.9e} s")
    return edge


def release(rises, start, period):
    """Time from start to the next rising crossing, one period when stuck."""
    edge = following(rises, start)
    if edge is None or edge - start > period:
        return period
    return edge - start


def stage_delays(outputs, inputs, measured, period):
    """Delay in degrees from the input rise to each cycle's output rise, nan where one is missing."""
    delays = []
    for start in measured:
        output = nearest(outputs, start)
        index = bisect.bisect_left(inputs, output) - 1 if output is not None else -1
        if index < 0 or abs(output - start) > period or output - inputs[index] > period:
            delays.append(math.nan)
        else:
            delays.append(360.0 * (output - inputs[index]) / period)
    return delays


def measure_tone(wave, tone):
    """Phases, margins, pulse widths and release times at one tone."""
    frequency, sense = TONES[tone]
    times = wave["time"]
    vdd = math.fsum(wave["vdd"]) / len(wave["vdd"])
    if vdd <= 0.0:
        raise LockError(f"mean vdd is {vdd:.6g} V")
    level = vdd / 2.0
    edges = {(name, rising): crossings(times, wave[name], level, rising)
             for name in COLUMNS[2:] for rising in (True, False)}

    # Injection period
    injp = edges["injp", True]
    if len(injp) < MIN_INJP_EDGES:
        raise LockError(f"{len(injp)} rising edges of injp, at least {MIN_INJP_EDGES} needed")
    period = (injp[-1] - injp[0]) / (len(injp) - 1)
    if abs(period * frequency - 1.0) > PERIOD_TOLERANCE:
        raise LockError(f"injp period is {period * 1e9:.6g} ns, "
                        f"{1e9 / frequency:.6g} ns expected at the {tone} tone")
    half = period / 2.0
    measured = [edge for edge in injp if edge + half <= times[-1]][-MEASURED_EDGES:]
    if len(measured) < MEASURED_EDGES:
        raise LockError(f"{len(measured)} rising edges of injp with half a period of data after them, "
                        f"{MEASURED_EDGES} needed")

    # Phase and edge distance
    v2n_rises = edges["v2n", True]
    v2n_edges = sorted(v2n_rises + edges["v2n", False])
    v2n, phases, margins, distances = [], [], [], []
    for start in measured:
        rise = nearest(v2n_rises, start)
        if rise is None or abs(rise - start) > half:
            v2n.append(None)
            phases.append(MISSING_PHASE)
            margins.append(MISSING_MARGIN)
        else:
            v2n.append(rise)
            phases.append(wrap(360.0 * (rise - start) / period))
            margins.append(sense * phases[-1])
        edge = nearest(v2n_edges, start)
        distances.append(0.0 if edge is None or abs(edge - start) > half
                         else 360.0 * abs(edge - start) / period)

    # Mean and spread about the first phase
    unwrapped = [phases[0] + wrap(phase - phases[0]) for phase in phases]
    mean_phase = wrap(math.fsum(unwrapped) / len(unwrapped))

    # Stage phases
    # Each output rise is the one nearest the INJP edge, and its input rise is
    # the last one before it, so a cycle needs no more than the half period of
    # data that follows a measured edge. A chain of rises from V1N round the
    # ring would run up to two periods past the edge and off the end of the file.
    nodes = ("v4n",) + tuple(f"v{stage}n" for stage in range(1, STAGES + 1))
    stages = {}
    for stage in range(1, STAGES + 1):
        delays = stage_delays(edges[nodes[stage], True], edges[nodes[stage - 1], True], measured, period)
        reversal = 0.0 if stage == 1 else 180.0
        stages[stage] = mean(delays) - reversal

    # PD2 is 360 plus the wrapped phase, so it reads a little below 360 when
    # V2N leads the sampling edge (below f0) and a little above when it lags.
    pd2 = math.nan if None in v2n else 360.0 + mean_phase

    # Pulse widths and release times
    injp_widths, injn_widths, v1n_releases, v1p_releases = [], [], [], []
    for start in measured:
        injp_end = following_within(edges["injp", False], start, period, "falling edge of injp")
        injn_start = following_within(edges["injn", True], start, period, "rising edge of injn")
        injn_end = following_within(edges["injn", False], injn_start, period, "falling edge of injn")
        injp_widths.append(injp_end - start)
        injn_widths.append(injn_end - injn_start)
        v1n_releases.append(release(edges["v1n", True], injp_end, period))
        v1p_releases.append(release(edges["v1p", True], injn_end, period))

    return Tone(period=period, injp=measured, v2n=v2n, phases=phases,
                margin=min(margins), edge_distance=min(distances),
                phase=mean_phase, spread=max(unwrapped) - min(unwrapped),
                injp_width=mean(injp_widths), injn_width=mean(injn_widths),
                release_v1n=max(v1n_releases), release_v1p=max(v1p_releases),
                stages=stages, pd2=pd2)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def trim_error(log_text):
    """Frequency error in percent of the trim step that the deck went on with."""
    return 100.0 * abs(chosen_frequency(log_text) - F_TRIM) / F_TRIM


def chosen_frequency(log_text):
    """f0 of the trim step that the deck went on with, checked to be the nearest."""
    steps, chosen = [], []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not TRIM_START.match(line):
            continue
        step, vcs = TRIM_STEP.match(line), TRIM_VCS.match(line)
        if step:
            vcs_v, _, f0_hz = (float(value) for value in step.groups())
            if f0_hz < 0.0:
                raise LockError(f"run.log:{number}: negative f0_hz")
            steps.append((vcs_v, f0_hz))
        elif vcs:
            chosen.append(float(vcs.group(1)))
        else:
            raise LockError(f"run.log:{number}: unparsed trim line {line.strip()!r}")

    if not steps:
        raise LockError("run.log: no trim step")
    if len(chosen) != 1:
        raise LockError(f"run.log: {len(chosen)} trim_vcs_v lines, one expected")

    # Chosen step against the nearest
    best = min(abs(f0_hz - F_TRIM) for _, f0_hz in steps)
    matches = [f0_hz for vcs_v, f0_hz in steps if abs(vcs_v - chosen[0]) <= VCS_TOLERANCE]
    if not matches:
        raise LockError(f"run.log: trim_vcs_v = {chosen[0]:.6g} V is no trim step")
    for f0_hz in matches:
        if abs(f0_hz - F_TRIM) > best:
            raise LockError(f"run.log: trim_vcs_v = {chosen[0]:.6g} V gives {f0_hz:.6g} Hz, "
                            f"not the step nearest to {F_TRIM:.6g} Hz")
    return matches[0]


def trim_frequency(log_text):
    """Free-running frequency of the trimmed ring."""
    values = []
    for number, line in enumerate(log_text.splitlines(), 1):
        if not F0_START.match(line):
            continue
        match = TRIM_F0.match(line)
        if not match:
            raise LockError(f"run.log:{number}: unparsed trim_f0_hz line {line.strip()!r}")
        values.append(float(match.group(1)))
    if len(values) != 1:
        raise LockError(f"run.log: {len(values)} trim_f0_hz lines, one expected")
    if values[0] < 0.0:
        raise LockError("run.log: negative trim_f0_hz")
    return values[0]


# ----------------------------------------------------------------------------
# Reference equations
# ----------------------------------------------------------------------------

def equation_figures(tone, f0, duty):
    """theta, stage phases and PD2 of the reference at the trimmed f0."""
    frequency, _ = TONES[tone]
    below = tone == "low"

    # An f0 that is not between the two tones leaves one of them on the other
    # side of f0 from the one its figures are named for, so they read nan. The
    # trim error already fails such a ring.
    if f0 <= 0.0 or (frequency >= f0 if below else frequency <= f0):
        return {"theta": math.nan, "stage": math.nan, "stage_prime": math.nan, "pd2": math.nan}

    try:
        phases = equations.stage_phases(frequency, f0, STAGES)
        pd2 = equations.pd(2, frequency, f0, duty, STAGES)
    except ValueError as error:
        raise LockError(f"reference equations at the {tone} tone: {error}") from None
    symbol = "zeta" if below else "psi"
    return {"theta": phases["theta"], "stage": phases[symbol],
            "stage_prime": phases[f"{symbol}_prime"], "pd2": pd2}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(folder):
    """Every figure of a run folder, in print order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LockError(f"{folder}: no such folder")
    tones = {}
    for tone in TONES:
        path = folder / f"lock_{tone}.txt"
        wave = read_wrdata(path)
        try:
            tones[tone] = measure_tone(wave, tone)
        except LockError as error:
            raise LockError(f"{path}: {error}") from None
    log = folder / "run.log"
    if not log.is_file():
        raise LockError(f"{log}: no such file")
    log_text = log.read_text(errors="replace")
    low, high = tones["low"], tones["high"]

    values = {
        "margin_low_deg":         low.margin,
        "margin_high_deg":        high.margin,
        "edge_distance_low_deg":  low.edge_distance,
        "edge_distance_high_deg": high.edge_distance,
        "edge_distance_deg":      min(low.edge_distance, high.edge_distance),
        "phase_low_deg":          low.phase,
        "phase_high_deg":         high.phase,
        "spread_low_deg":         low.spread,
        "spread_high_deg":        high.spread,
    }
    for name, tone in tones.items():
        values[f"injp_width_{name}_ns"] = tone.injp_width * 1e9
        values[f"injn_width_{name}_ns"] = tone.injn_width * 1e9
    for name, tone in tones.items():
        values[f"release_v1n_{name}_ns"] = tone.release_v1n * 1e9
        values[f"release_v1p_{name}_ns"] = tone.release_v1p * 1e9
    values["trim_error_pct"] = trim_error(log_text)

    # A stopped V2N leaves no crossing for the check, so it reads nan
    values["check_injp_s"]    = low.injp[0]
    values["check_v2n_s"]     = math.nan if low.v2n[0] is None else low.v2n[0]
    values["check_phase_deg"] = low.phases[0]

    # Stage study against the reference, at the f0 of the chosen trim step
    f0 = trim_frequency(log_text)
    if abs(f0 - chosen_frequency(log_text)) > F0_TOLERANCE * max(f0, 1.0):
        raise LockError(f"run.log: trim_f0_hz = {f0:.6g} Hz is not the f0 of the chosen trim step")
    free_running = 180.0 / STAGES
    per_stage = {}
    for name, symbol, sense in (("low", "zeta", -1.0), ("high", "psi", 1.0)):
        tone = tones[name]
        duty = tone.injp_width / tone.period
        reference = equation_figures(name, f0, duty)
        stage = mean([tone.stages[k] for k in range(2, STAGES + 1)])
        values[f"{symbol}_{name}_deg"]          = stage
        values[f"{symbol}_prime_{name}_deg"]    = tone.stages[1]
        values[f"theta_{name}_deg"]             = sense * (stage - free_running)
        values[f"pd2_{name}_deg"]               = tone.pd2
        values[f"theta_eq_{name}_deg"]          = reference["theta"]
        values[f"{symbol}_eq_{name}_deg"]       = reference["stage"]
        values[f"{symbol}_prime_eq_{name}_deg"] = reference["stage_prime"]
        values[f"pd2_eq_{name}_deg"]            = reference["pd2"]
        values[f"duty_{name}_pct"]              = 100.0 * duty
        for k in range(2, STAGES + 1):
            per_stage[f"{symbol}{k}_{name}_deg"] = tone.stages[k]
    values["f0_hz"] = f0
    values.update(per_stage)
    return values


def render(values):
    lines = []
    for name, value in values.items():
        if name.endswith(("_s", "_hz")):
            lines.append(f"{name} = {value:.9e}")
        else:
            lines.append(f"{name} = {value + 0.0:.6g}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) > 1:
            raise LockError("usage: python3 -m thinring.lock [FOLDER]")
        folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LockError("no run folder given and SIGNOFF_DIR is not set")
        text = render(figures(folder))
    except LockError as error:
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
