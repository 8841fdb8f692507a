# ============================================================================
# test_lock.py  lock testbench measurement on synthetic waveforms
# ============================================================================

import bisect
import math
import random

import pytest

from thinring import lock, phase

VDD    = 1.8
RAMP   = 2e-9
START  = 1e-6
CYCLES = 12
F_LOW  = 1.875e6
F_HIGH = 2.125e6
TONES  = {"low": F_LOW, "high": F_HIGH}

# Locked at 40 degrees in the right sense at both tones
LOCKED = {"low": -40.0, "high": 40.0}

LOG = """\
Circuit: ilro lock testbench
step vcs_v = 0.70 edges = 9 f0_hz = 2.0e6
trim step vcs_v = 0.60 edges = 9 f0_hz = 1.95e6
trim step vcs_v = 0.65 edges = 9 f0_hz = 2.004e6
trim_vcs_v = 0.65
trim_f0_hz = 2.004e6
Note: simulation ended
"""

# Locked as in Fig. 10 of the reference, stage phases of stages 2 to 4 about
# zeta = 43.2 and psi = 46.8 and closing on zeta' = 50.4 and psi' = 39.6. With
# the 20 ns INJP pulse, V1N rises 90 degrees after INJP below f0 and 180
# degrees after it above, and PD2 reads 313.2 and 406.8 degrees.
FIG10 = {
    "low":  {"rise": -46.8, "v1n_release": 0.25 / F_LOW - 20e-9, "stages": (42.0, 44.4)},
    "high": {"rise":  46.8, "v1n_release": 0.50 / F_HIGH - 20e-9, "stages": (45.6, 48.0)},
}

NAMES = [
    "margin_low_deg", "margin_high_deg",
    "edge_distance_low_deg", "edge_distance_high_deg", "edge_distance_deg",
    "phase_low_deg", "phase_high_deg", "spread_low_deg", "spread_high_deg",
    "injp_width_low_ns", "injn_width_low_ns", "injp_width_high_ns", "injn_width_high_ns",
    "release_v1n_low_ns", "release_v1p_low_ns", "release_v1n_high_ns", "release_v1p_high_ns",
    "trim_error_pct", "check_injp_s", "check_v2n_s", "check_phase_deg",
    "zeta_low_deg", "zeta_prime_low_deg", "theta_low_deg", "pd2_low_deg",
    "theta_eq_low_deg", "zeta_eq_low_deg", "zeta_prime_eq_low_deg", "pd2_eq_low_deg", "duty_low_pct",
    "psi_high_deg", "psi_prime_high_deg", "theta_high_deg", "pd2_high_deg",
    "theta_eq_high_deg", "psi_eq_high_deg", "psi_prime_eq_high_deg", "pd2_eq_high_deg", "duty_high_pct",
    "f0_hz",
    "zeta2_low_deg", "zeta3_low_deg", "zeta4_low_deg", "psi2_high_deg", "psi3_high_deg", "psi4_high_deg",
]


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def per_cycle(value, cycles):
    """Value of each cycle from a scalar or a list for the last cycles."""
    if not isinstance(value, list):
        return lambda k: value
    first = cycles - len(value)
    return lambda k: value[min(max(k - first, 0), len(value) - 1)]


def corners(events, stop, rest=0.0):
    """Corners of a trapezoid wave whose 50 % points are at the events."""
    events = sorted(event for event in events if RAMP < event[0] < stop - RAMP)
    for before, after in zip(events, events[1:]):
        assert before[1] != after[1], "edges of a synthetic wave must alternate"
    level = rest if not events else (0.0 if events[0][1] else VDD)
    points = [(0.0, level)]
    for time, rising in events:
        points.append((time - RAMP / 2, level))
        level = VDD if rising else 0.0
        points.append((time + RAMP / 2, level))
    points.append((stop, level))
    return points


def sample(points, grid):
    times = [time for time, _ in points]
    values = []
    for time in grid:
        index = min(max(bisect.bisect_right(times, time), 1), len(points) - 1)
        (t0, v0), (t1, v1) = points[index - 1], points[index]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def tone_wave(tone, rise=None, fall=None, injp_width=20e-9, injn_width=30e-9,
              v1n_release=3e-9, v1p_release=5e-9, stages=(45.0, 45.0), cycles=CYCLES,
              frequency=None, tail=0.75, seed=1):
    """Columns of one tone's testbench, phases in degrees against each INJP edge.

    rise and fall place the V2N edges, and rise="stopped" holds V2N, V3N and
    V4N low. V3N and V4N rise 180 degrees plus the stage phases of stages 3
    and 4 after the node before them. A release of None leaves the node stuck
    low from that cycle on. tail is the data after the last INJP edge, in
    periods.
    """
    period = 1.0 / (frequency or TONES[tone])
    stop = START + (cycles - 1 + tail) * period
    rise = per_cycle(LOCKED[tone] if rise is None else rise, cycles)
    fall = per_cycle(fall, cycles) if fall is not None else (lambda k: rise(k) + 180.0)
    v1n_release = per_cycle(v1n_release, cycles)
    v1p_release = per_cycle(v1p_release, cycles)

    # Edges
    events = {name: [] for name in ("injp", "injn", "v1n", "v1p", "v2n", "v3n", "v4n")}
    for k in range(cycles):
        t = START + k * period
        events["injp"] += [(t, True), (t + injp_width, False)]
        events["injn"] += [(t + period / 2, True), (t + period / 2 + injn_width, False)]
    for name, release, start, width in (("v1n", v1n_release, 0.0, injp_width),
                                        ("v1p", v1p_release, period / 2, injn_width)):
        for k in range(cycles):
            t = START + k * period + start
            events[name].append((t + RAMP, False))
            if release(k) is None:
                break
            events[name].append((t + width + release(k), True))
    if rise(0) != "stopped":
        for k in range(-1, cycles + 1):
            t = START + k * period
            events["v2n"] += [(t + rise(k) / 360.0 * period, True), (t + fall(k) / 360.0 * period, False)]
        for k in range(-3, cycles + 1):
            t, offset = START + k * period, rise(k)
            for name, stage in zip(("v3n", "v4n"), stages):
                offset += 180.0 + stage
                events[name] += [(t + offset / 360.0 * period, True), (t + (offset + 180.0) / 360.0 * period, False)]

    # Uneven steps of 0.5 to 2 ns, with every ramp corner on the grid so that
    # linear interpolation finds each 50 % point exactly
    shapes = {name: corners(edges, stop, rest=VDD if name in ("v1n", "v1p") else 0.0)
              for name, edges in events.items()}
    steps = random.Random(seed)
    grid, time = set(), 0.0
    while time < stop:
        grid.add(time)
        time += steps.uniform(0.5e-9, 2e-9)
    grid = sorted(grid | {point for shape in shapes.values() for point, _ in shape if point <= stop})

    wave = {"time": grid, "vdd": [VDD] * len(grid)}
    wave.update({name: sample(shape, grid) for name, shape in shapes.items()})
    return wave


def write_wrdata(path, wave, order=lock.COLUMNS):
    lines = [" " + "".join(f"{name:<17}" for name in order).rstrip()]
    for row in zip(*(wave[name] for name in order)):
        lines.append(" " + "  ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, low=None, high=None, log=LOG):
    write_wrdata(folder / "lock_low.txt", tone_wave("low", **(low or {})))
    write_wrdata(folder / "lock_high.txt", tone_wave("high", **(high or {})))
    (folder / "run.log").write_text(log)
    return folder


def trimmed_log(f0):
    """A log whose single trim step, the chosen one, runs at f0."""
    return (LOG.replace("trim step vcs_v = 0.60 edges = 9 f0_hz = 1.95e6\n", "")
               .replace("f0_hz = 2.004e6", f"f0_hz = {f0}")
               .replace("trim_f0_hz = 2.004e6", f"trim_f0_hz = {f0}"))


def run(argv, capsys):
    status = lock.main(argv)
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, err


# ----------------------------------------------------------------------------
# Crossings and wrapping
# ----------------------------------------------------------------------------

def test_crossings_interpolate_between_samples():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.5, 1.5, 1.0, 0.0]
    assert lock.crossings(times, values, 0.9, True) == pytest.approx([1.4])
    assert lock.crossings(times, values, 0.9, False) == pytest.approx([3.1])


@pytest.mark.parametrize("phase, wrapped", [
    (180.5, -179.5), (-180.5, 179.5), (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (10.0, 10.0),
])
def test_wrap(phase, wrapped):
    assert lock.wrap(phase) == pytest.approx(wrapped)


# ----------------------------------------------------------------------------
# Phase and margin
# ----------------------------------------------------------------------------

# +180.5 reads as -179.5, the right sense at the low tone and the wrong one at
# the high tone, and -180.5 the other way round
@pytest.mark.parametrize("tone, rise, phase, margin", [
    ("low",   180.5, -179.5,  179.5),
    ("low",  -180.5,  179.5, -179.5),
    ("high",  180.5, -179.5, -179.5),
    ("high", -180.5,  179.5,  179.5),
])
def test_phase_past_the_wrap_point(tone, rise, phase, margin):
    result = lock.measure_tone(tone_wave(tone, rise=rise), tone)
    assert result.phases == pytest.approx([phase] * 6, abs=0.05)
    assert result.margin == pytest.approx(margin, abs=0.05)
    assert result.spread == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("value", [24.9, 25.1])
@pytest.mark.parametrize("tone, sense", [("low", -1), ("high", 1)])
def test_margin_at_the_limit(tone, sense, value):
    result = lock.measure_tone(tone_wave(tone, rise=sense * value), tone)
    assert result.margin == pytest.approx(value, abs=0.05)
    assert result.edge_distance == pytest.approx(value, abs=0.05)


@pytest.mark.parametrize("value", [24.9, 25.1])
@pytest.mark.parametrize("tone, sense", [("low", -1), ("high", 1)])
def test_falling_edge_nearer_than_rising(tone, sense, value):
    # V2N rises 40 degrees away in the right sense and falls on the other side
    result = lock.measure_tone(tone_wave(tone, rise=sense * 40.0, fall=-sense * value), tone)
    assert result.margin == pytest.approx(40.0, abs=0.05)
    assert result.edge_distance == pytest.approx(value, abs=0.05)


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("tone, sense", [("low", -1), ("high", 1)])
def test_smallest_margin_is_taken(tone, sense, order):
    phases = [30.0] + [40.0] * 5
    if order == "last":
        phases.reverse()
    result = lock.measure_tone(tone_wave(tone, rise=[sense * phase for phase in phases]), tone)
    assert result.margin == pytest.approx(30.0, abs=0.05)
    assert result.edge_distance == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("tone", ["low", "high"])
def test_sliding_ring_fails(tone):
    phases = [-45.0 + 22.5 * cycle for cycle in range(6)]
    result = lock.measure_tone(tone_wave(tone, rise=phases), tone)
    assert result.phases == pytest.approx([lock.wrap(phase) for phase in phases], abs=0.05)
    assert result.margin < 25.0
    assert result.spread == pytest.approx(112.5, abs=0.05)


def test_stopped_ring_fails_without_error(tmp_path, capsys):
    write_run(tmp_path, low={"rise": "stopped"}, high={"rise": "stopped"})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["margin_low_deg"] == -180.0
    assert values["margin_high_deg"] == -180.0
    assert values["edge_distance_deg"] == 0.0
    assert math.isnan(values["check_v2n_s"])


def test_phase_locked_at_the_wrap_point_has_no_spread():
    # V2N rises 179.8 to 180.2 degrees after each edge, which reads as either sign
    result = lock.measure_tone(tone_wave("low", rise=[179.9, 180.1, 180.0, 179.8, 180.2, 180.0]), "low")
    assert min(result.phases) < 0.0 < max(result.phases)
    assert result.spread < 0.45
    assert abs(result.phase) == pytest.approx(180.0, abs=0.2)


# ----------------------------------------------------------------------------
# Pulse widths and release times
# ----------------------------------------------------------------------------

def test_widths_and_largest_release():
    wave = tone_wave("high", injp_width=20e-9, injn_width=30e-9,
                     v1n_release=[3e-9, 3e-9, 8e-9, 3e-9, 3e-9, 3e-9], v1p_release=5e-9)
    result = lock.measure_tone(wave, "high")
    assert result.injp_width == pytest.approx(20e-9, abs=0.1e-9)
    assert result.injn_width == pytest.approx(30e-9, abs=0.1e-9)
    assert result.release_v1n == pytest.approx(8e-9, abs=0.1e-9)
    assert result.release_v1p == pytest.approx(5e-9, abs=0.1e-9)


def test_stuck_node_counts_one_period():
    wave = tone_wave("low", v1p_release=[5e-9] * 5 + [None])
    result = lock.measure_tone(wave, "low")
    assert result.release_v1p == pytest.approx(1 / F_LOW, abs=0.1e-9)
    assert result.release_v1n == pytest.approx(3e-9, abs=0.1e-9)


# ----------------------------------------------------------------------------
# Trim error
# ----------------------------------------------------------------------------

def trim_log(steps, chosen):
    lines = ["step vcs_v = 0.70 edges = 9 f0_hz = 2.0e6"]
    lines += [f"trim step vcs_v = {vcs} edges = {edges} f0_hz = {f0}" for vcs, edges, f0 in steps]
    if chosen is not None:
        lines.append(f"trim_vcs_v = {chosen}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("steps, chosen, error", [
    ([(0.60, 8, 1.95e6), (0.65, 9, 2.0101e6)], 0.65, 0.505),
    ([(0.60, 8, 1.95e6), (0.65, 9, 1.9901e6)], 0.65, 0.495),
    ([(0.60, 9, 2.004e6), (0.65, 9, 2.02e6)], 0.60, 0.2),
    ([(0.65, 9, 2.02e6), (0.60, 9, 2.004e6)], 0.60, 0.2),
    ([(0.60, 9, 1.99e6), (0.65, 9, 2.01e6)], 0.65, 0.5),
    ([(1.40, 2, 0), (0.65, 9, 2.004e6)], 0.65, 0.2),
    ([(1.40, 2, 0)], 1.40, 100.0),
    ([(0.65, 9, 2.004e6)], 0.6500004, 0.2),
], ids=["past", "inside", "nearest-first", "nearest-last", "tie", "zero-hz-skipped", "zero-hz-only", "vcs-tolerance"])
def test_trim_error(steps, chosen, error):
    assert lock.trim_error(trim_log(steps, chosen)) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("text, words", [
    (trim_log([(0.60, 9, 2.004e6), (0.65, 9, 2.02e6)], 0.65), "not the step nearest"),
    (trim_log([(1.40, 2, 0), (0.65, 9, 2.004e6)], 1.40), "not the step nearest"),
    (trim_log([(0.65, 9, 2.004e6)], None), "0 trim_vcs_v lines"),
    (trim_log([], 0.65), "no trim step"),
    (trim_log([(0.65, 9, 2.004e6)], 0.66), "is no trim step"),
    (trim_log([(0.65, 9, "fast")], 0.65), "unparsed trim line"),
], ids=["not-nearest", "zero-hz-chosen", "no-trim-vcs", "no-step", "unknown-vcs", "garbled"])
def test_trim_error_fails(text, words):
    with pytest.raises(lock.LockError, match=words):
        lock.trim_error(text)


@pytest.mark.parametrize("text, f0", [
    ("trim_vcs_v = 0.65\ntrim_f0_hz = 2.004000e+06\n", 2.004e6),
    ("  trim_f0_hz = 1999871.5  \n", 1999871.5),
    ("trim_f0_hz = 0\n", 0.0),
], ids=["ngspice", "plain", "zero"])
def test_trim_frequency(text, f0):
    assert lock.trim_frequency(text) == f0


@pytest.mark.parametrize("text, words", [
    ("trim_vcs_v = 0.65\n", "0 trim_f0_hz lines"),
    ("trim_f0_hz = 2.0e6\ntrim_f0_hz = 2.1e6\n", "2 trim_f0_hz lines"),
    ("trim_f0_hz = nan\n", "unparsed trim_f0_hz line"),
    ("trim_f0_hz = -2.0e6\n", "negative trim_f0_hz"),
], ids=["none", "two", "garbled", "negative"])
def test_trim_frequency_fails(text, words):
    with pytest.raises(lock.LockError, match=words):
        lock.trim_frequency(text)


# ----------------------------------------------------------------------------
# Stage study
# ----------------------------------------------------------------------------

def test_stage_delay_by_hand():
    # Below f0 in Fig. 10, V1N rises at 3.800000 us, a quarter period after the
    # sixth INJP edge, and V2N at 4.130667 us, 46.8 degrees ahead of the seventh
    # edge at 4.200 us, so stage 2 reads
    # 360 * (4.130667 us - 3.800000 us) * 1.875 MHz - 180 = 223.2 - 180 = 43.2 degrees.
    delays = lock.stage_delays([3.2e-6, 4.130667e-6], [3.8e-6], [4.2e-6], 1 / F_LOW)
    assert delays == pytest.approx([223.2], abs=1e-3)


@pytest.mark.parametrize("outputs, inputs", [
    ([], [3.8e-6]),
    ([4.130667e-6], []),
    ([4.130667e-6], [3.5e-6]),
    ([5.0e-6], [3.8e-6]),
], ids=["no-output", "no-input", "input-too-early", "output-too-late"])
def test_stage_delay_without_edges_is_nan(outputs, inputs):
    assert math.isnan(lock.stage_delays(outputs, inputs, [4.2e-6], 1 / F_LOW)[0])


def test_stage_phases_of_the_fig10_ring(tmp_path, capsys):
    write_run(tmp_path, low=FIG10["low"], high=FIG10["high"])
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    expected = {
        "zeta2_low_deg": 43.2, "zeta3_low_deg": 42.0, "zeta4_low_deg": 44.4,
        "zeta_low_deg": 43.2, "zeta_prime_low_deg": 50.4, "theta_low_deg": 1.8, "pd2_low_deg": 313.2,
        "psi2_high_deg": 46.8, "psi3_high_deg": 45.6, "psi4_high_deg": 48.0,
        "psi_high_deg": 46.8, "psi_prime_high_deg": 39.6, "theta_high_deg": 1.8, "pd2_high_deg": 406.8,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=0.05), name


@pytest.mark.parametrize("tone, rise", [
    ("low", -46.8), ("low", -170.0), ("low", -5.0), ("high", 46.8), ("high", 170.0), ("high", 5.0),
])
def test_pd2_against_the_first_v2n_rise(tone, rise):
    # 360 plus the wrapped phase equals the delay to the first V2N rise after
    # the INJP edge when V2N leads it, and that delay plus 360 when V2N lags.
    # That delay can take a whole period, so the wave runs on 1.25 periods past
    # the last measured edge, as the deck's does.
    wave = tone_wave(tone, rise=rise, tail=1.25)
    result = lock.measure_tone(wave, tone)
    rises = lock.crossings(wave["time"], wave["v2n"], VDD / 2, True)
    first = [360.0 * (lock.following(rises, start) - start) / result.period for start in result.injp]
    assert result.pd2 == pytest.approx(lock.mean(first) + (360.0 if result.phase > 0.0 else 0.0), abs=0.05)
    assert result.pd2 == pytest.approx(360.0 + rise, abs=0.05)


def test_equations_at_the_reference_point(tmp_path, capsys):
    # 25 % duty at both tones and f0 = 2 MHz, where the reference prints
    # PD2 = 313.2 degrees below f0 and 406.8 degrees above
    write_run(tmp_path, low={"injp_width": 0.25 / F_LOW}, high={"injp_width": 0.25 / F_HIGH},
              log=trimmed_log("2.0e6"))
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["f0_hz"] == 2.0e6
    assert values["duty_low_pct"] == pytest.approx(25.0, abs=0.01)
    assert values["duty_high_pct"] == pytest.approx(25.0, abs=0.01)
    assert values["pd2_eq_low_deg"] == pytest.approx(313.2, abs=0.1)
    assert values["pd2_eq_high_deg"] == pytest.approx(406.8, abs=0.1)

    low, high = phase.stage_phases(F_LOW, 2.0e6, 4), phase.stage_phases(F_HIGH, 2.0e6, 4)
    assert values["theta_eq_low_deg"] == pytest.approx(low["theta"], abs=1e-5)
    assert values["zeta_eq_low_deg"] == pytest.approx(low["zeta"], abs=1e-4)
    assert values["zeta_prime_eq_low_deg"] == pytest.approx(low["zeta_prime"], abs=1e-4)
    assert values["theta_eq_high_deg"] == pytest.approx(high["theta"], abs=1e-5)
    assert values["psi_eq_high_deg"] == pytest.approx(high["psi"], abs=1e-4)
    assert values["psi_prime_eq_high_deg"] == pytest.approx(high["psi_prime"], abs=1e-4)


def test_equations_follow_the_measured_duty(tmp_path, capsys):
    write_run(tmp_path, low={"injp_width": 0.20 / F_LOW}, log=trimmed_log("2.01e6"))
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["duty_low_pct"] == pytest.approx(20.0, abs=0.01)
    assert values["pd2_eq_low_deg"] == pytest.approx(phase.pd(2, F_LOW, 2.01e6, 0.20, 4), abs=1e-3)
    assert values["pd2_eq_high_deg"] == pytest.approx(phase.pd(2, F_HIGH, 2.01e6, 0.25, 4), abs=1e-3)


@pytest.mark.parametrize("f0, nan_tone", [("1.8e6", "low"), ("2.2e6", "high"), ("0", "both")])
def test_equations_on_the_wrong_side_of_f0_read_nan(tmp_path, capsys, f0, nan_tone):
    write_run(tmp_path, log=trimmed_log(f0))
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    for tone, symbol in (("low", "zeta"), ("high", "psi")):
        names = [f"theta_eq_{tone}_deg", f"{symbol}_eq_{tone}_deg",
                 f"{symbol}_prime_eq_{tone}_deg", f"pd2_eq_{tone}_deg"]
        assert all(math.isnan(values[name]) == (nan_tone in (tone, "both")) for name in names)


def test_stopped_ring_reads_nan_study_figures(tmp_path, capsys):
    write_run(tmp_path, low={"rise": "stopped"}, high={"rise": "stopped"}, log=trimmed_log("2.0e6"))
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["margin_low_deg"] == -180.0
    assert values["margin_high_deg"] == -180.0
    for tone, symbol in (("low", "zeta"), ("high", "psi")):
        for name in (f"{symbol}_{tone}_deg", f"{symbol}_prime_{tone}_deg", f"theta_{tone}_deg",
                     f"pd2_{tone}_deg", *(f"{symbol}{k}_{tone}_deg" for k in (2, 3, 4))):
            assert math.isnan(values[name]), name

        # INJP and the log still give the duty and the equations
        assert values[f"duty_{tone}_pct"] == pytest.approx(100.0 * 20e-9 * TONES[tone], abs=0.01)
        assert math.isfinite(values[f"pd2_eq_{tone}_deg"])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_hand_calculation(tmp_path, capsys):
    # The first measured edge is the seventh, at 1 us + 6 / 1.875 MHz = 4.200 us,
    # and V2N rises 20 ns earlier at 4.180 us, so
    # 360 * (4.180 us - 4.200 us) * 1.875 MHz = -13.5 degrees.
    write_run(tmp_path, low={"rise": -13.5})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["check_injp_s"] == pytest.approx(4.200e-6, abs=1e-13)
    assert values["check_v2n_s"] == pytest.approx(4.180e-6, abs=1e-13)
    assert values["check_phase_deg"] == pytest.approx(-13.5, abs=0.01)
    assert values["margin_low_deg"] == pytest.approx(13.5, abs=0.01)


@pytest.mark.parametrize("low, high, expected", [(30.0, 40.0, 30.0), (40.0, 30.0, 30.0)])
def test_smaller_edge_distance_is_taken(tmp_path, capsys, low, high, expected):
    write_run(tmp_path, low={"rise": -low}, high={"rise": high})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["edge_distance_low_deg"] == pytest.approx(low, abs=0.05)
    assert values["edge_distance_high_deg"] == pytest.approx(high, abs=0.05)
    assert values["edge_distance_deg"] == pytest.approx(expected, abs=0.05)


def test_every_figure_in_order_from_signoff_dir(tmp_path, capsys, monkeypatch):
    # Columns come in another order, with one more that is not used
    wave = tone_wave("low")
    wave["v2p"] = wave["v2n"][::-1]
    write_run(tmp_path)
    write_wrdata(tmp_path / "lock_low.txt", wave,
                 order=("v4n", "v2n", "v2p", "time", "v1n", "v3n", "v1p", "injn", "injp", "vdd"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, values, err = run([], capsys)
    assert status == 0 and err == ""
    assert list(values) == NAMES
    assert values["margin_low_deg"] == pytest.approx(40.0, abs=0.05)
    assert values["margin_high_deg"] == pytest.approx(40.0, abs=0.05)
    assert values["phase_low_deg"] == pytest.approx(-40.0, abs=0.05)
    assert values["spread_high_deg"] == pytest.approx(0.0, abs=0.05)
    assert values["injn_width_low_ns"] == pytest.approx(30.0, abs=0.1)
    assert values["release_v1n_high_ns"] == pytest.approx(3.0, abs=0.1)
    assert values["trim_error_pct"] == pytest.approx(0.2, abs=1e-9)


def drop_column(path, column="v2n"):
    write_wrdata(path, tone_wave("low"), order=[name for name in lock.COLUMNS if name != column])


def garble_number(path):
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "1.0e-0x"
    lines[100] = " " + "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "lock_low.txt").unlink(), "lock_low.txt: no such file"),
    (lambda folder: (folder / "lock_high.txt").unlink(), "lock_high.txt: no such file"),
    (lambda folder: (folder / "run.log").unlink(), "run.log: no such file"),
    (lambda folder: drop_column(folder / "lock_low.txt"), "no column v2n"),
    (lambda folder: drop_column(folder / "lock_high.txt", "v3n"), "no column v3n"),
    (lambda folder: drop_column(folder / "lock_low.txt", "v4n"), "no column v4n"),
    (lambda folder: garble_number(folder / "lock_low.txt"), "'1.0e-0x' is not a number"),
    (lambda folder: write_wrdata(folder / "lock_high.txt", tone_wave("high", cycles=6)),
     "6 rising edges of injp"),
    (lambda folder: write_wrdata(folder / "lock_low.txt", tone_wave("low", frequency=F_LOW / 1.01)),
     "injp period"),
    (lambda folder: (folder / "run.log").write_text("trim step vcs_v = 0.65 edges = 9 f0_hz = 2.0e6\n"),
     "0 trim_vcs_v lines"),
    (lambda folder: (folder / "run.log").write_text(LOG.replace("trim_f0_hz = 2.004e6", "trim_f0_hz = 1.95e6")),
     "not the f0 of the chosen trim step"),
    (lambda folder: (folder / "run.log").write_text(LOG.replace("trim_f0_hz = 2.004e6\n", "")),
     "0 trim_f0_hz lines"),
], ids=["no-low", "no-high", "no-log", "no-column", "no-v3n", "no-v4n", "garbled", "few-edges", "period",
        "no-trim-vcs", "f0-not-chosen", "no-trim-f0"])
def test_bad_input_fails(tmp_path, capsys, damage, words):
    write_run(tmp_path)
    damage(tmp_path)
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 1 and values == {}
    assert err.startswith("error: ") and words in err
    assert len(err.splitlines()) == 1


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, _, err = run([], capsys)
    assert status == 1 and err.startswith("error: ")
