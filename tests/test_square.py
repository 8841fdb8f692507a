# ============================================================================
# test_square.py  limiter testbench measurement on synthetic waveforms
# ============================================================================

import random
import tomllib
from pathlib import Path

import pytest

from thinring import square

VDD     = 1.8
DELAY   = 12e-9
RAMP    = 2e-9
PULSE   = 2e-9
WIDTH   = 55e-9
CURRENT = 0.45e-6
SLICER  = 0.40e-6
CONFIG  = Path(__file__).resolve().parents[1] / "signoff" / "demod.toml"

PER_RUN = ["duty_pct", "high", "low", "rise_ns", "fall_ns", "idd_ua", "slicer_idd_ua",
           "injp_ns", "injn_ns", "injp_max_ns", "injn_max_ns", "injp_count", "injn_count",
           "b_rise_at_ns", "b_fall_at_ns"]
SUMMARY = ["duty_min_pct", "duty_max_pct", "high_min", "low_max", "edge_max_ns", "idd_max_ua",
           "slicer_idd_max_ua", "width_min_ns", "width_max_low_ns", "width_max_high_ns"]
NAMES   = SUMMARY + [f"{name}_{tone}" for tone in square.TONES for name in PER_RUN]


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def per_period(setting, number):
    """Value of a setting for period number, from a scalar or overrides."""
    if isinstance(setting, dict):
        return setting.get(number, setting["rest"])
    return setting


def sample(points, grid):
    values, index = [], 1
    for time in grid:
        while index < len(points) - 1 and points[index][0] < time:
            index += 1
        (t0, v0), (t1, v1) = points[index - 1], points[index]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def limiter_wave(tone, duty=50.0, high=1.0, low=0.0, ramp=RAMP, periods=6.5, frequency=None,
                 edges=None, current=CURRENT, slope=0.0, slicer=SLICER, injp=WIDTH, injn=WIDTH, seed=1):
    """Columns of one limiter run with B rising DELAY after each period starts.

    duty, high, low and ramp may be dicts of period number to value with a
    'rest' entry. edges, when given, stops B after that many periods. Each
    ramp is linear from low to high and centred on its edge time, so its
    10 to 90 % time of VDD is 0.8 ramp when B swings rail to rail.
    """
    frequency = frequency or tone * 1e3
    period = 1.0 / frequency
    stop = periods / tone * 1e-3
    count = int(stop / period) + 1 if edges is None else edges

    # Corners of B, INJP and INJN
    b, injp_points, injn_points = [], [(0.0, 0.0)], [(0.0, 0.0)]
    level = per_period(low, 0) * VDD
    b.append((0.0, level))
    for number in range(count):
        top, bottom = per_period(high, number) * VDD, per_period(low, number) * VDD
        width = per_period(ramp, number)
        rise = number * period + DELAY
        fall = rise + per_period(duty, number) / 100.0 * period
        b += [(rise - width / 2, level), (rise + width / 2, top),
              (fall - width / 2, top), (fall + width / 2, bottom)]
        level = bottom
        for points, edge, pulse in ((injp_points, rise, injp), (injn_points, fall, injn)):
            points += [(edge + PULSE, 0.0), (edge + PULSE + RAMP, VDD),
                       (edge + PULSE + pulse, VDD), (edge + PULSE + pulse + RAMP, 0.0)]
    for points in (b, injp_points, injn_points):
        points[:] = [point for point in points if point[0] <= stop]
        points.append((stop, points[-1][1]))

    # Uneven steps of 1 to 5 ns, every corner on the grid
    steps = random.Random(seed)
    grid, time = set(), 0.0
    while time < stop:
        grid.add(time)
        time += steps.uniform(1e-9, 5e-9)
    for points in (b, injp_points, injn_points):
        grid |= {point for point, _ in points if 0.0 <= point <= stop}
    grid = sorted(grid)

    return {
        "time":       grid,
        "vdd":        [VDD] * len(grid),
        "if_in":      [0.0] * len(grid),
        "b":          sample(b, grid),
        "injp":       sample(injp_points, grid),
        "injn":       sample(injn_points, grid),
        "idd":        [current + slope * time for time in grid],
        "slicer_idd": [slicer] * len(grid),
    }


def write_wrdata(path, wave, order=square.COLUMNS):
    lines = [" " + "".join(f"{name:<17}" for name in order).rstrip()]
    for row in zip(*(wave[name] for name in order)):
        lines.append(" " + "  ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, **runs):
    """Both files, each tone given as 'r1875' to change its options."""
    for tone in square.TONES:
        write_wrdata(folder / f"limiter_{tone}.txt", limiter_wave(tone, **runs.get(f"r{tone}", {})))
    return folder


def run(argv, capsys):
    status = square.main(argv)
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, err


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write_runs(tmp_path_factory.mktemp("nominal"))


# ----------------------------------------------------------------------------
# Nominal run
# ----------------------------------------------------------------------------

def test_nominal_run_in_order_from_signoff_dir(nominal, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(nominal))
    status, values, err = run([], capsys)
    assert status == 0 and err == ""
    assert list(values) == NAMES
    assert values["duty_min_pct"] == pytest.approx(50.0, abs=1e-3)
    assert values["duty_max_pct"] == pytest.approx(50.0, abs=1e-3)
    assert values["high_min"] == pytest.approx(1.0, abs=1e-9)
    assert values["low_max"] == 0.0
    assert values["edge_max_ns"] == pytest.approx(0.8 * RAMP * 1e9, abs=1e-3)
    assert values["idd_max_ua"] == pytest.approx(0.45, abs=1e-6)
    assert values["slicer_idd_max_ua"] == pytest.approx(0.40, abs=1e-6)
    assert values["width_min_ns"] == pytest.approx(55.0, abs=1e-3)

    # One INJP and one INJN pulse in each of the two measured periods
    for tone in square.TONES:
        assert values[f"injp_count_{tone}"] == 2
        assert values[f"injn_count_{tone}"] == 2


# ----------------------------------------------------------------------------
# Duty
# ----------------------------------------------------------------------------

def test_duty_by_hand_from_one_pair_of_edges(tmp_path, capsys):
    # At 1875 kHz the period is 533.333 ns and the window opens at 4.25
    # periods, 2266.667 ns. The first rise in it is 5 T + 12 ns = 2678.667 ns
    # and its fall 262 ns later at 2940.667 ns, a duty of 262 / 533.333 =
    # 49.125 %.
    # A swapped edge would read 50.875 % and a half period 24.56 %.
    high = 262e-9 * 1.875e6 * 100
    write_runs(tmp_path, r1875={"duty": high})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["b_rise_at_ns_1875"] == pytest.approx(2678.667, abs=1e-3)
    assert values["b_fall_at_ns_1875"] == pytest.approx(2940.667, abs=1e-3)
    assert values["duty_pct_1875"] == pytest.approx(49.125, abs=2e-3)
    edges = (values["b_fall_at_ns_1875"] - values["b_rise_at_ns_1875"]) * 1.875e-3 * 100
    assert values["duty_pct_1875"] == pytest.approx(edges, abs=2e-3)
    assert values["duty_min_pct"] == pytest.approx(49.125, abs=2e-3)


def test_duty_averages_the_measured_periods(tmp_path, capsys):
    # The window from 4.25 to 6.25 periods holds the falls of periods 4 and
    # 5. Period 4 at 46 % and period 5 at 53 % average 49.5 %, and periods 1
    # and 3 before the window count for nothing.
    write_runs(tmp_path, r2125={"duty": {"rest": 50.5, 4: 46.0, 5: 53.0, 1: 30.0, 3: 70.0}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["duty_pct_2125"] == pytest.approx((46.0 + 53.0) / 2, abs=2e-3)


@pytest.mark.parametrize("first, second", [("r1875", "r2125"), ("r2125", "r1875")])
def test_worst_of_both_runs(tmp_path, capsys, first, second):
    # Levels centred on VDD/2 keep each edge's middle at its nominal time
    write_runs(tmp_path, **{first: {"duty": 49.2, "high": 0.96, "low": 0.04, "ramp": 5e-9,
                                    "current": 0.7e-6, "slicer": 0.5e-6},
                            second: {"duty": 51.3, "high": 0.98, "low": 0.02, "ramp": 4e-9,
                                     "current": 0.6e-6, "slicer": 0.8e-6}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["duty_min_pct"] == pytest.approx(49.2, abs=2e-3)
    assert values["duty_max_pct"] == pytest.approx(51.3, abs=2e-3)
    assert values["high_min"] == pytest.approx(0.96, abs=1e-6)
    assert values["low_max"] == pytest.approx(0.04, abs=1e-6)
    assert values["edge_max_ns"] == pytest.approx(0.8 / 0.92 * 5.0, abs=1e-3)
    assert values["idd_max_ua"] == pytest.approx(0.7, abs=1e-6)
    assert values["slicer_idd_max_ua"] == pytest.approx(0.8, abs=1e-6)
    tone = first[1:]
    assert values[f"duty_pct_{tone}"] == pytest.approx(49.2, abs=2e-3)


# ----------------------------------------------------------------------------
# Levels and edges
# ----------------------------------------------------------------------------

def test_least_high_and_greatest_low_of_the_measured_periods(tmp_path, capsys):
    # Period 5 is the second measured one, and period 2 is still settling
    write_runs(tmp_path, r1875={"high": {"rest": 0.99, 5: 0.93, 2: 0.5},
                                "low": {"rest": 0.01, 5: 0.07, 2: 0.4}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["high_1875"] == pytest.approx(0.93, abs=1e-6)
    assert values["low_1875"] == pytest.approx(0.07, abs=1e-6)
    assert values["high_min"] == pytest.approx(0.93, abs=1e-6)
    assert values["low_max"] == pytest.approx(0.07, abs=1e-6)


def test_undershoot_reads_zero(tmp_path, capsys):
    write_runs(tmp_path, r2125={"low": -0.02})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["low_2125"] == 0.0 and values["low_max"] == 0.0


def test_slowest_edge_of_the_measured_periods(tmp_path, capsys):
    # Each ramp sets both edges of its period, 0.8 of it from 10 to 90 %
    write_runs(tmp_path, r2125={"ramp": {"rest": 3e-9, 5: 11e-9, 2: 40e-9}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["rise_ns_2125"] == pytest.approx(8.8, abs=1e-3)
    assert values["fall_ns_2125"] == pytest.approx(8.8, abs=1e-3)
    assert values["rise_ns_1875"] == pytest.approx(1.6, abs=1e-3)
    assert values["edge_max_ns"] == pytest.approx(8.8, abs=1e-3)


def test_edges_short_of_a_rail_print_no_edge_time(tmp_path, capsys):
    # B peaks at 85 % of VDD, so its edges have no 90 % crossing. The edge
    # figures are left out and the edge row fails for want of a figure.
    write_runs(tmp_path, r1875={"high": 0.85})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    for name in ("rise_ns_1875", "fall_ns_1875", "edge_max_ns"):
        assert name not in values
    assert values["rise_ns_2125"] == pytest.approx(1.6, abs=1e-3)
    assert values["high_min"] == pytest.approx(0.85, abs=1e-6)
    assert values["duty_pct_1875"] == pytest.approx(50.0, abs=0.2)


# ----------------------------------------------------------------------------
# Currents and slicer pulses
# ----------------------------------------------------------------------------

def test_current_by_hand(tmp_path, capsys):
    # 0.3 uA and a ramp of 0.02 uA/us, averaged over 4.25 to 6.25 periods
    # at 2125 kHz, 2.0 to 2.941 us, add 0.02 * 2.4706 = 0.04941 uA
    write_runs(tmp_path, r2125={"current": 0.3e-6, "slope": 0.02})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["idd_ua_2125"] == pytest.approx(0.34941, abs=1e-5)
    assert values["idd_max_ua"] == pytest.approx(0.45, abs=1e-6)


def test_slicer_widths_at_each_tone(tmp_path, capsys):
    write_runs(tmp_path, r1875={"injp": 61e-9, "injn": 58e-9}, r2125={"injp": 52e-9, "injn": 57e-9})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["injp_ns_1875"] == pytest.approx(61.0, abs=1e-3)
    assert values["injn_ns_1875"] == pytest.approx(58.0, abs=1e-3)
    assert values["injp_ns_2125"] == pytest.approx(52.0, abs=1e-3)
    assert values["injn_ns_2125"] == pytest.approx(57.0, abs=1e-3)
    assert values["width_min_ns"] == pytest.approx(52.0, abs=1e-3)
    assert values["width_max_low_ns"] == pytest.approx(61.0, abs=1e-3)
    assert values["width_max_high_ns"] == pytest.approx(57.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Rows of signoff/demod.toml
# ----------------------------------------------------------------------------

# figure: option of the 1875 kHz run, a value just inside the row and one just past it
CASES = {
    "duty_min_pct":      ("duty", 48.05, 47.95),
    "duty_max_pct":      ("duty", 51.95, 52.05),
    "high_min":          ("high", 0.905, 0.895),
    "low_max":           ("low", 0.095, 0.105),
    "edge_max_ns":       ("ramp", 19.95e-9 / 0.8, 20.05e-9 / 0.8),
    "idd_max_ua":        ("current", 0.995e-6, 1.005e-6),
    "slicer_idd_max_ua": ("slicer", 0.995e-6, 1.005e-6),
}


def limiter_rows():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return [row for row in rows if row.get("cell") == "limiter" and "samples" not in row]


def holds(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def test_every_row_has_a_case():
    figures = {row["figure"].split(".", 1)[1] for row in limiter_rows()}
    assert figures == set(CASES)


@pytest.mark.parametrize("row", limiter_rows(), ids=lambda row: row["name"])
def test_row_just_inside_and_just_past(tmp_path, capsys, row):
    figure = row["figure"].split(".", 1)[1]
    option, inside, past = CASES[figure]
    for value, verdict in ((inside, True), (past, False)):
        write_runs(tmp_path, r1875={option: value})
        status, values, _ = run([str(tmp_path)], capsys)
        assert status == 0
        assert holds(row, values[figure]) is verdict, (figure, values[figure])


def test_mismatch_rows_match_their_corner_rows():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    plain = {row["figure"]: row for row in limiter_rows()}
    sampled = [row for row in rows if row.get("cell") == "limiter" and "samples" in row]
    assert {row["figure"] for row in sampled} == {"limiter.duty_min_pct", "limiter.duty_max_pct"}
    for row in sampled:
        assert row["samples"] == 30
        assert (row.get("min"), row.get("max")) == (plain[row["figure"]].get("min"),
                                                    plain[row["figure"]].get("max"))


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def rewrite(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def set_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " " + "  ".join(fields)


def swap_times(lines):
    first, second = lines[300].split(), lines[301].split()
    first[0], second[0] = second[0], first[0]
    lines[300], lines[301] = " " + "  ".join(first), " " + "  ".join(second)


def drop_column(path, column):
    tone = int(path.stem.split("_")[1])
    write_wrdata(path, limiter_wave(tone), order=[name for name in square.COLUMNS if name != column])


def silence(path, column):
    tone = int(path.stem.split("_")[1])
    wave = limiter_wave(tone)
    wave[column] = [0.0] * len(wave[column])
    write_wrdata(path, wave)


def replace(path, **options):
    tone = int(path.stem.split("_")[1])
    write_wrdata(path, limiter_wave(tone, **options))


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "limiter_2125.txt").unlink(), "limiter_2125.txt: no such file"),
    (lambda folder: (folder / "limiter_1875.txt").unlink(), "limiter_1875.txt: no such file"),
    (lambda folder: write_wrdata(folder / "limiter_2000.txt", limiter_wave(2000)), "a run of another tone"),
    (lambda folder: (folder / "limiter_1875.txt").write_text(""), "limiter_1875.txt: empty file"),
    (lambda folder: drop_column(folder / "limiter_2125.txt", "slicer_idd"), "no column slicer_idd"),
    (lambda folder: drop_column(folder / "limiter_1875.txt", "b"), "no column b"),
    (lambda folder: rewrite(folder / "limiter_1875.txt", lambda lines: set_field(lines, 100, 3, "1.8e+0q")),
     "'1.8e+0q' is not a number"),
    (lambda folder: rewrite(folder / "limiter_2125.txt", lambda lines: set_field(lines, 100, 6, "nan")),
     "'nan' is not finite"),
    (lambda folder: rewrite(folder / "limiter_2125.txt", lambda lines: lines.__setitem__(200, lines[200] + " 0.0")),
     "9 fields, 8 expected"),
    (lambda folder: rewrite(folder / "limiter_1875.txt", swap_times), "time runs backwards"),
    (lambda folder: replace(folder / "limiter_2125.txt", periods=6.0), "file ends at"),
    (lambda folder: replace(folder / "limiter_1875.txt", edges=6), "1 rising edges of b"),
    (lambda folder: replace(folder / "limiter_1875.txt", frequency=1.9e6, periods=6.6), "b period"),
    (lambda folder: replace(folder / "limiter_2125.txt", periods=6.26, injn=450e-9), "injn rises in the measured"),
    (lambda folder: silence(folder / "limiter_1875.txt", "injp"), "0 injp pulses"),
    (lambda folder: replace(folder / "limiter_2125.txt", slicer=-0.2e-6), "mean slicer_idd is -0.2 uA"),
    (lambda folder: replace(folder / "limiter_1875.txt", current=-1e-9), "mean idd is -0.001 uA"),
], ids=["missing-2125", "missing-1875", "third-run", "empty", "no-slicer-idd", "no-b", "garbled", "nan",
        "extra-field", "backwards", "short", "few-edges", "wrong-tone", "unfinished-pulse", "no-injp",
        "slicer-into-supply",
        "limiter-into-supply"])
def test_bad_input_fails(tmp_path, capsys, damage, words):
    write_runs(tmp_path)
    damage(tmp_path)
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 1 and values == {}
    assert err.startswith("error: ") and words in err
    assert len(err.splitlines()) == 1


def test_one_run_fails(tmp_path, capsys):
    write_wrdata(tmp_path / "limiter_1875.txt", limiter_wave(1875))
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 1 and values == {}
    assert "not the two runs" in err and "found limiter_1875.txt" in err


def test_missing_folder_and_arguments_fail(tmp_path, capsys, monkeypatch):
    status, values, err = run([str(tmp_path / "gone")], capsys)
    assert status == 1 and values == {} and "no such folder" in err

    status, values, err = run([str(tmp_path), str(tmp_path)], capsys)
    assert status == 1 and values == {} and "usage" in err

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, values, err = run([], capsys)
    assert status == 1 and values == {} and err.startswith("error: ")


def test_crash_fails(nominal, capsys, monkeypatch):
    def broken(*_):
        raise ZeroDivisionError("float division by zero")
    monkeypatch.setattr(square, "time_above", broken)
    status, values, err = run([str(nominal)], capsys)
    assert status == 1 and values == {}
    assert err.startswith("error: ZeroDivisionError")
