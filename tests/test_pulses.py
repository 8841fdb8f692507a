# ============================================================================
# test_pulses.py  slicer testbench measurement on synthetic waveforms
# ============================================================================

import math
import random

import pytest

from thinring import pulses

VDD     = 1.8
RAMP    = 1e-9
DELAY   = 2e-9
WIDTH   = 20e-9
CURRENT = 50e-6
EDGES   = 7
STOP    = 6.75
TAGS    = [f"{tone}_{duty}" for tone in pulses.TONES for duty in pulses.DUTIES]

PER_RUN = ["injp_ns", "injn_ns", "injp_share", "injn_share", "diff_ns", "idd_ua", "pulses_off",
           "injp_max_ns", "injn_max_ns", "injp_max_share", "injn_max_share", "injp_count", "injn_count"]
SUMMARY = ["width_min_ns", "width_max_low_ns", "width_max_mid_ns", "width_max_high_ns", "share_max",
           "width_diff_ns", "idd_ua", "idd_max_ua", "pulses_disabled"]
NAMES   = SUMMARY + [f"{name}_{tag}" for tag in TAGS for name in PER_RUN]


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------

def corners(events, stop, rest=0.0):
    """Corners of a piecewise-linear wave that ramps to each new level centred on its time."""
    level, points = rest, [(0.0, rest)]
    for time, target in sorted(events):
        points += [(time - RAMP / 2, level), (time + RAMP / 2, target)]
        level = target
    points.append((stop, level))
    return points


def sample(points, grid):
    values, index = [], 1
    for time in grid:
        while index < len(points) - 1 and points[index][0] < time:
            index += 1
        (t0, v0), (t1, v1) = points[index - 1], points[index]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def width_at(widths, edge):
    """Width of the pulse after B edge number edge, from a scalar or overrides."""
    if isinstance(widths, dict):
        return widths.get(edge, WIDTH)
    return widths


def slicer_wave(tone, duty, injp=WIDTH, injn=WIDTH, b_edges=EDGES, enable=4.25, current=CURRENT,
                spikes=0.0, slope=0.0, runts=(), seed=1):
    """Columns of one slicer run, edges counted from 0 and times in periods after t0.

    A width of None leaves that pulse out and math.inf leaves it high to the
    end. runts are (signal, periods after INJ_EN falls, peak in V) of 50 ns.
    spikes adds a 10 ns current pulse of that height a quarter period after
    every rising edge of B.
    """
    period = 1e-3 / tone
    t0 = period / 4
    stop = t0 + STOP * period
    disable = None if enable is None else t0 + enable * period

    # Edges
    events = {name: [] for name in ("b", "inj_en", "injp", "injn", "spike")}
    for edge in range(b_edges):
        rise = t0 + edge * period
        events["b"] += [(rise, VDD), (rise + duty / 100 * period, 0.0)]
        events["spike"] += [(rise + period / 4, spikes), (rise + period / 4 + 10e-9, 0.0)]
    if disable is not None:
        events["inj_en"].append((disable, 0.0))
    for name, widths, offset in (("injp", injp, 0.0), ("injn", injn, duty / 100 * period)):
        for edge in range(b_edges):
            start, width = t0 + edge * period + offset + DELAY, width_at(widths, edge)
            if disable is not None and start >= disable:
                break
            if width is None:
                continue
            events[name].append((start, VDD))
            if width == math.inf:
                break
            events[name].append((start + width, 0.0))
    for name, after, peak in runts:
        events[name] += [(disable + after * period, peak), (disable + after * period + 50e-9, 0.0)]
    shapes = {name: corners(edges, stop, rest=VDD if name == "inj_en" else 0.0)
              for name, edges in events.items()}

    # Uneven steps of 2 to 10 ns, every ramp corner on the grid, and 0.1 ns
    # steps through each current spike
    steps = random.Random(seed)
    grid, time = set(), 0.0
    while time < stop:
        grid.add(time)
        time += steps.uniform(2e-9, 10e-9)
    for shape in shapes.values():
        grid |= {point for point, _ in shape if 0.0 <= point <= stop}
    if spikes:
        for start, _ in events["spike"][::2]:
            grid |= {start + step * 0.1e-9 for step in range(-5, 106)}
    grid = sorted(grid)

    wave = {"time": grid, "vdd": [VDD] * len(grid)}
    wave.update({name: sample(shapes[name], grid) for name in ("b", "inj_en", "injp", "injn")})
    wave["idd"] = [current + slope * time + spike
                   for time, spike in zip(grid, sample(shapes["spike"], grid))]
    return wave


def write_wrdata(path, wave, order=pulses.COLUMNS):
    lines = [" " + "".join(f"{name:<17}" for name in order).rstrip()]
    for row in zip(*(wave[name] for name in order)):
        lines.append(" " + "  ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, tags=TAGS, **runs):
    """The files of tags, each tag given as 'r1875_48' to change its options."""
    for tag in tags:
        tone, duty = (int(part) for part in tag.split("_"))
        write_wrdata(folder / f"slicer_{tag}.txt", slicer_wave(tone, duty, **runs.get(f"r{tag}", {})))
    return folder


def run(argv, capsys):
    status = pulses.main(argv)
    out, err = capsys.readouterr()
    values = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, err


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("nominal"))


# ----------------------------------------------------------------------------
# Crossings and means
# ----------------------------------------------------------------------------

def test_crossings_follow_the_supply():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    vdd = [2.0, 2.0, 1.0, 1.0]
    assert pulses.crossings(times, values, vdd, 0.5, True) == pytest.approx([1.0])
    assert pulses.crossings(times, values, vdd, 0.5, False) == pytest.approx([2.5])
    assert pulses.crossings(times, values, vdd, 0.25, True) == pytest.approx([0.5])


def test_mean_between_interpolates_the_window_ends():
    # 0 to 4 over 0 to 2 s, then back to 0 at 3 s. From 0.5 s to 2.5 s the
    # area is 0.5 * (1 + 4) * 1.5 + 0.5 * (4 + 2) * 0.5 = 5.25.
    times = [0.0, 2.0, 3.0]
    values = [0.0, 4.0, 0.0]
    assert pulses.mean_between(times, values, 0.5, 2.5) == pytest.approx(5.25 / 2.0)


# ----------------------------------------------------------------------------
# Widths and shares
# ----------------------------------------------------------------------------

def test_width_and_share_by_hand(tmp_path, capsys):
    # 37.3 ns of a 500 ns period at 2 MHz is a share of 0.0746
    write_run(tmp_path, r2000_50={"injp": 37.3e-9, "injn": 41.6e-9})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["injp_ns_2000_50"] == pytest.approx(37.3, abs=0.1)
    assert values["injn_ns_2000_50"] == pytest.approx(41.6, abs=0.1)
    assert values["injp_share_2000_50"] == pytest.approx(0.0746, abs=1e-4)
    assert values["injn_share_2000_50"] == pytest.approx(0.0832, abs=1e-4)
    assert values["diff_ns_2000_50"] == pytest.approx(-4.3, abs=0.1)
    assert values["width_diff_ns"] == pytest.approx(4.3, abs=0.1)


def test_nominal_run_in_order_from_signoff_dir(nominal, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(nominal))
    status, values, err = run([], capsys)
    assert status == 0 and err == ""
    assert list(values) == NAMES
    assert values["width_min_ns"] == pytest.approx(20.0, abs=0.1)
    assert values["width_max_high_ns"] == pytest.approx(20.0, abs=0.1)
    assert values["share_max"] == pytest.approx(20e-9 * 2.125e6, abs=1e-4)
    assert values["idd_ua"] == pytest.approx(50.0, abs=1e-6)
    assert values["pulses_disabled"] == 0

    # Equal widths differ by exactly 0, with no residue below 1 ps
    assert values["width_diff_ns"] == 0.0
    assert all(values[f"diff_ns_{tag}"] == 0.0 for tag in TAGS)

    # INJP from the third to the fifth B edge, INJN up to INJ_EN at 4.25 periods
    assert values["injp_count_1875_48"] == 3
    assert values["injn_count_1875_48"] == 2


# INJP pulses follow B edges 2 to 4 and INJN pulses edges 2 to 3
@pytest.mark.parametrize("injp, injn", [(2, 2), (4, 3)], ids=["odd-first", "odd-last"])
def test_shortest_pulse_of_a_run(tmp_path, capsys, injp, injn):
    write_run(tmp_path, r2125_48={"injp": {injp: 15e-9}, "injn": {injn: 25e-9}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["injp_ns_2125_48"] == pytest.approx(15.0, abs=0.1)
    assert values["injp_max_ns_2125_48"] == pytest.approx(20.0, abs=0.1)
    assert values["injn_ns_2125_48"] == pytest.approx(20.0, abs=0.1)
    assert values["injn_max_ns_2125_48"] == pytest.approx(25.0, abs=0.1)
    assert values["width_min_ns"] == pytest.approx(15.0, abs=0.1)
    assert values["width_max_high_ns"] == pytest.approx(25.0, abs=0.1)


def test_pulses_before_the_third_edge_are_not_counted(tmp_path, capsys):
    write_run(tmp_path, r1875_50={"injp": {0: 5e-9, 1: 5e-9}, "injn": {1: 60e-9}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["injp_ns_1875_50"] == pytest.approx(20.0, abs=0.1)
    assert values["injn_max_ns_1875_50"] == pytest.approx(20.0, abs=0.1)


def test_columns_in_another_order(tmp_path, capsys):
    write_run(tmp_path)
    wave = slicer_wave(2000, 48, injp=31e-9)
    wave["v1n"] = wave["b"][::-1]
    write_wrdata(tmp_path / "slicer_2000_48.txt", wave,
                 order=("idd", "injn", "v1n", "time", "inj_en", "b", "injp", "vdd"))
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["injp_ns_2000_48"] == pytest.approx(31.0, abs=0.1)
    assert values["idd_ua_2000_48"] == pytest.approx(50.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [("r1875_48", "r2125_52"), ("r2125_52", "r1875_48")])
def test_least_and_greatest_over_runs(tmp_path, capsys, first, second):
    write_run(tmp_path, **{first: {"injp": 14e-9, "injn": 30e-9, "current": 80e-6},
                           second: {"injp": 35e-9, "injn": 17e-9, "current": 90e-6}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["width_min_ns"] == pytest.approx(14.0, abs=0.1)
    assert values["width_max_mid_ns"] == pytest.approx(20.0, abs=0.1)
    assert values["width_diff_ns"] == pytest.approx(18.0, abs=0.1)
    assert values["idd_max_ua"] == pytest.approx(90.0, abs=1e-6)
    assert values["idd_ua"] == pytest.approx(50.0, abs=1e-6)
    assert values["share_max"] == pytest.approx(35e-9 * (2.125e6 if first == "r1875_48" else 1.875e6), abs=1e-4)
    low, high = (30.0, 35.0) if first == "r1875_48" else (35.0, 30.0)
    assert values["width_max_low_ns"] == pytest.approx(low, abs=0.1)
    assert values["width_max_high_ns"] == pytest.approx(high, abs=0.1)


@pytest.mark.parametrize("first, second", [("r2000_48", "r2000_52"), ("r2000_52", "r2000_48")])
def test_greatest_width_among_the_duties_of_a_tone(tmp_path, capsys, first, second):
    write_run(tmp_path, **{first: {"injn": 28e-9}, second: {"injp": 33e-9}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["width_max_mid_ns"] == pytest.approx(33.0, abs=0.1)
    assert values["width_max_low_ns"] == pytest.approx(20.0, abs=0.1)


def test_run_without_pulses_reads_zero(tmp_path, capsys):
    write_run(tmp_path, r2000_52={"injn": None})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["injn_ns_2000_52"] == 0.0
    assert values["injn_share_2000_52"] == 0.0
    assert values["injn_count_2000_52"] == 0
    assert values["width_min_ns"] == 0.0
    assert values["diff_ns_2000_52"] == pytest.approx(20.0, abs=0.1)


def test_pulse_that_never_ends_runs_to_the_end(tmp_path, capsys):
    # The INJP pulse of the fifth B edge rises at t0 + 4 T + 2 ns and the
    # file ends at t0 + 6.75 T, so it is 2.75 T - 2 ns = 1464.7 ns long at
    # 1875 kHz.
    write_run(tmp_path, r1875_52={"injp": {4: math.inf}})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["injp_ns_1875_52"] == pytest.approx(20.0, abs=0.1)
    assert values["injp_max_ns_1875_52"] == pytest.approx(1464.7, abs=0.1)
    assert values["width_max_low_ns"] == pytest.approx(1464.7, abs=0.1)
    assert values["pulses_off_1875_52"] == 0


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def test_current_by_hand(tmp_path, capsys):
    # From the third to the fifth B edge at 2 MHz, t0 + 2 T = 1.125 us to
    # t0 + 4 T = 2.125 us: 40 uA, a ramp of 10 uA/us that averages
    # 10 uA/us * 1.625 us = 16.25 uA, and two spikes of 1 mA for 10 ns that
    # add 2 * 1 mA * 10 ns / 1 us = 20 uA, 76.25 uA in all. The spikes are
    # sampled every 0.1 ns, so a mean of the samples would read far higher.
    write_run(tmp_path, r2000_50={"current": 40e-6, "slope": 10.0, "spikes": 1e-3})
    status, values, _ = run([str(tmp_path)], capsys)
    assert status == 0
    assert values["idd_ua"] == pytest.approx(76.25, abs=0.01)
    assert values["idd_ua_2000_50"] == values["idd_ua"]
    assert values["idd_max_ua"] == pytest.approx(76.25, abs=0.01)

    wave = pulses.read_wrdata(tmp_path / "slicer_2000_50.txt")
    inside = [value for time, value in zip(wave["time"], wave["idd"]) if 1.125e-6 <= time <= 2.125e-6]
    assert sum(inside) / len(inside) > 150e-6


# ----------------------------------------------------------------------------
# Pulses while disabled
# ----------------------------------------------------------------------------

def test_pulses_after_inj_en_falls(tmp_path, capsys):
    # Runts of 0.5 V and full pulses count, one of 0.4 V stays under vdd / 4
    write_run(tmp_path,
              r1875_48={"runts": [("injp", 0.5, VDD), ("injn", 1.0, 0.5), ("injn", 1.5, 0.4)]},
              r2125_50={"runts": [("injn", 0.25, VDD)]})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["pulses_off_1875_48"] == 2
    assert values["pulses_off_2125_50"] == 1
    assert values["pulses_off_2000_50"] == 0
    assert values["pulses_disabled"] == 3

    # Neither the full pulse after INJ_EN falls nor the runts give a width
    assert values["injp_max_ns_1875_48"] == pytest.approx(20.0, abs=0.1)
    assert values["injn_max_ns_1875_48"] == pytest.approx(20.0, abs=0.1)
    assert values["injp_count_1875_48"] == 3


# ----------------------------------------------------------------------------
# Run sets
# ----------------------------------------------------------------------------

def test_mismatch_sample_set(tmp_path, capsys):
    write_run(tmp_path, tags=pulses.SAMPLE, r2125_52={"injp": 17e-9}, r1875_48={"injn": 31e-9})
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    assert values["width_min_ns"] == pytest.approx(17.0, abs=0.1)
    assert values["width_max_low_ns"] == pytest.approx(31.0, abs=0.1)
    assert values["width_max_high_ns"] == pytest.approx(20.0, abs=0.1)
    for name in ("width_max_mid_ns", "idd_ua", "injp_ns_2000_50", "injp_ns_1875_50"):
        assert name not in values


@pytest.mark.parametrize("change, words", [
    (lambda folder: (folder / "slicer_2125_48.txt").unlink(), "slicer_2125_48.txt: no such file"),
    (lambda folder: write_run(folder, tags=["2000_50"]), "slicer_1875_50.txt: no such file"),
], ids=["three-of-four", "four-and-one"])
def test_a_broken_sample_set_fails(tmp_path, capsys, change, words):
    write_run(tmp_path, tags=pulses.SAMPLE)
    change(tmp_path)
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 1 and values == {}
    assert "neither the nine runs nor the four of a mismatch sample" in err and words in err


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
    first, second = lines[200].split(), lines[201].split()
    first[0], second[0] = second[0], first[0]
    lines[200], lines[201] = " " + "  ".join(first), " " + "  ".join(second)


def drop_column(path, column):
    tone, duty = (int(part) for part in path.stem.split("_")[1:])
    write_wrdata(path, slicer_wave(tone, duty), order=[name for name in pulses.COLUMNS if name != column])


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "slicer_2125_52.txt").unlink(), "slicer_2125_52.txt: no such file"),
    (lambda folder: (folder / "slicer_1875_48.txt").write_text(""), "slicer_1875_48.txt: empty file"),
    (lambda folder: drop_column(folder / "slicer_2000_50.txt", "idd"), "no column idd"),
    (lambda folder: drop_column(folder / "slicer_2000_48.txt", "inj_en"), "no column inj_en"),
    (lambda folder: rewrite(folder / "slicer_1875_50.txt", lambda lines: set_field(lines, 100, 4, "1.0e-0x")),
     "'1.0e-0x' is not a number"),
    (lambda folder: rewrite(folder / "slicer_2125_48.txt", lambda lines: set_field(lines, 100, 6, "nan")),
     "'nan' is not finite"),
    (lambda folder: rewrite(folder / "slicer_2000_52.txt", swap_times), "time runs backwards"),
    (lambda folder: write_wrdata(folder / "slicer_2125_50.txt", slicer_wave(2125, 50, b_edges=4)),
     "4 rising edges of b"),
    (lambda folder: write_wrdata(folder / "slicer_1875_52.txt", slicer_wave(1875, 52, enable=None)),
     "inj_en never falls"),
    (lambda folder: write_wrdata(folder / "slicer_2000_50.txt", slicer_wave(2125, 50)), "b period"),
], ids=["missing", "empty", "no-idd", "no-inj-en", "garbled", "nan", "backwards", "few-edges",
        "never-disabled", "wrong-tone"])
def test_bad_input_fails(tmp_path, capsys, damage, words):
    write_run(tmp_path)
    damage(tmp_path)
    status, values, err = run([str(tmp_path)], capsys)
    assert status == 1 and values == {}
    assert err.startswith("error: ") and words in err
    assert len(err.splitlines()) == 1


def test_missing_folder_fails(tmp_path, capsys, monkeypatch):
    status, values, err = run([str(tmp_path / "gone")], capsys)
    assert status == 1 and values == {} and "no such folder" in err

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, values, err = run([], capsys)
    assert status == 1 and values == {} and err.startswith("error: ")


def test_crash_fails(nominal, capsys, monkeypatch):
    def broken(*_):
        raise ZeroDivisionError("float division by zero")
    monkeypatch.setattr(pulses, "mean_between", broken)
    status, values, err = run([str(nominal)], capsys)
    assert status == 1 and values == {}
    assert err.startswith("error: ZeroDivisionError")
