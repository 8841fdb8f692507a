# ============================================================================
# test_phase_study.py  PVT table of ring stage phases
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

from test_lock import F_HIGH, F_LOW, FIG10, trimmed_log, write_run
from thinring import phase

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import phase_study  # noqa: E402

# Points written out of order, f0 telling each row apart
POINTS = {
    "ff_temp_80":  2.01e6,
    "tt_temp_27":  2.0e6,
    "tt_temp_-20": 2.002e6,
    "ss_temp_27":  1.99e6,
}
ORDER = ["ss 27 C", "tt -20 C", "tt 27 C", "ff 80 C"]


def make_point(folder, name, f0, **waves):
    point = folder / name
    point.mkdir(parents=True)
    write_run(point, low=waves.get("low", FIG10["low"]), high=waves.get("high", FIG10["high"]),
              log=trimmed_log(f"{f0}"))
    return point


def run(argv, capsys):
    status = phase_study.main(argv)
    out, err = capsys.readouterr()
    return status, out, err


def table_lines(text):
    """Rule and the heading and body lines of each simple table in text."""
    found, lines = [], text.splitlines()
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( =+)*", line)]
    assert len(rules) % 3 == 0
    for top, middle, bottom in zip(rules[::3], rules[1::3], rules[2::3]):
        assert middle == top + 2 and lines[top] == lines[middle] == lines[bottom]
        found.append((lines[top], [lines[top + 1]] + lines[middle + 1:bottom]))
    return found


def tables(text):
    """Rows of each simple table in text, as lists of cells."""
    found = []
    for rule, rows in table_lines(text):
        spans = [match.span() for match in re.finditer(r"=+", rule)]
        found.append([[row[start:stop].strip() for start, stop in spans] for row in rows])
    return found


# ----------------------------------------------------------------------------
# Run points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, point", [
    ("tt_temp_27", ("tt", 27.0)),
    ("ss_temp_-20", ("ss", -20.0)),
    ("ff_temp_80", ("ff", 80.0)),
    ("tt_temp_27.5", ("tt", 27.5)),
    ("tt_sample_3", None),
    ("ss_sample_1230004", None),
    ("tt", None),
])
def test_run_point(name, point):
    assert phase_study.run_point(name) == point


@pytest.mark.parametrize("name, words", [
    ("tt_27", "not a run point name"),
    ("tt_temp_hot", "not a run point name"),
    ("sf_temp_27", "corner sf is not one of ss, tt, ff"),
])
def test_run_point_fails(name, words):
    with pytest.raises(phase_study.StudyError, match=words):
        phase_study.run_point(name)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_tables_in_corner_and_temperature_order(tmp_path, capsys):
    for name, f0 in POINTS.items():
        make_point(tmp_path, name, f0)

    # Neither a mismatch sample nor a file is read
    (tmp_path / "tt_sample_3").mkdir()
    (tmp_path / "notes.txt").write_text("not a point\n")

    status, out, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    low, high = tables(out)
    assert low[0] == ["corner", "f0 MHz", "duty %", "zeta", "zeta'", "theta", "theta_eq", "PD2", "PD2_eq"]
    assert high[0] == ["corner", "f0 MHz", "duty %", "psi", "psi'", "theta", "theta_eq", "PD2", "PD2_eq"]
    for rows in (low, high):
        assert [row[0] for row in rows[1:]] == ORDER
        assert [row[1] for row in rows[1:]] == ["1.990", "2.002", "2.000", "2.010"]

    # The tt 27 C row, a 20 ns INJP pulse at f0 = 2 MHz, each cell to 0.1
    for rows, frequency, stage, prime, pd2 in ((low, F_LOW, 43.2, 50.4, 313.2), (high, F_HIGH, 46.8, 39.6, 406.8)):
        duty = 20e-9 * frequency
        expected = [100 * duty, stage, prime, 1.8, phase.theta(frequency, 2.0e6, 4),
                    pd2, phase.pd(2, frequency, 2.0e6, duty, 4)]
        assert all(re.fullmatch(r"-?\d+\.\d", cell) for cell in rows[3][2:])
        assert [float(cell) for cell in rows[3][2:]] == pytest.approx(expected, abs=0.051)


def test_table_columns_are_aligned(tmp_path, capsys):
    make_point(tmp_path, "ss_temp_-20", 1.99e6)
    make_point(tmp_path, "ff_temp_80", 2.01e6)
    status, out, _ = run([str(tmp_path)], capsys)
    assert status == 0
    found = table_lines(out)
    assert len(found) == 2
    for rule, rows in found:
        spans = [match.span() for match in re.finditer(r"=+", rule)]
        for row in rows:
            assert len(row) <= len(rule)

            # Gaps stay blank, the corner sits left and every number right
            assert all(row[stop:stop + 1] in ("", " ") for _, stop in spans)
            assert row[0] != " "
            for start, stop in spans[1:]:
                assert row[stop - 1] != " "
                if row is not rows[0]:
                    assert re.fullmatch(r" *-?\d+\.\d+", row[start:stop])


def test_largest_difference_keeps_its_sign(tmp_path, capsys):
    # A 30 % INJP pulse at ss puts PD2 further below the equations than a
    # 22 % pulse at ff puts it above
    widths = {"ss_temp_-20": 0.30 / F_LOW, "ff_temp_80": 0.22 / F_LOW}
    for name, width in widths.items():
        make_point(tmp_path, name, 2.0e6, low=dict(FIG10["low"], injp_width=width))
    status, out, _ = run([str(tmp_path)], capsys)
    assert status == 0
    difference = 313.2 - phase.pd(2, F_LOW, 2.0e6, 0.30, 4)
    assert difference < -17.0
    lines = out.splitlines()
    assert lines[-2] == f"Largest PD2 - PD2_eq at the low tone is {difference:+.1f} degrees, at ss -20 C."
    assert lines[-1] == "Largest PD2 - PD2_eq at the high tone is " \
        f"{406.8 - phase.pd(2, F_HIGH, 2.0e6, 20e-9 * F_HIGH, 4):+.1f} degrees, at ss -20 C."


def test_stopped_ring_shows_nan(tmp_path, capsys):
    make_point(tmp_path, "tt_temp_27", 2.0e6)
    make_point(tmp_path, "ss_temp_27", 2.0e6, low={"rise": "stopped"}, high={"rise": "stopped"})
    status, out, err = run([str(tmp_path)], capsys)
    assert status == 0 and err == ""
    low, _ = tables(out)
    assert low[1][3:6] == ["nan", "nan", "nan"]
    assert out.splitlines()[-2] == "Largest PD2 - PD2_eq at the low tone is nan degrees, at ss 27 C."


def test_default_folder(tmp_path, capsys, monkeypatch):
    make_point(tmp_path, "tt_temp_27", 2.0e6)
    monkeypatch.setattr(phase_study, "DEFAULT", tmp_path)
    status, out, _ = run([], capsys)
    assert status == 0
    assert [row[0] for row in tables(out)[0][1:]] == ["tt 27 C"]


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def only_samples(folder):
    (folder / "tt_sample_3").mkdir()
    (folder / "tt").mkdir()


def broken_point(folder):
    make_point(folder, "tt_temp_27", 2.0e6)
    (make_point(folder, "ss_temp_-20", 1.99e6) / "lock_high.txt").unlink()


def stray_folder(folder):
    make_point(folder, "tt_temp_27", 2.0e6)
    (folder / "old_runs").mkdir()


@pytest.mark.parametrize("setup, argv, words", [
    (lambda folder: None, None, "no PVT run point"),
    (only_samples, None, "no PVT run point"),
    (broken_point, None, "ss_temp_-20: "),
    (stray_folder, None, "old_runs: not a run point name"),
    (lambda folder: None, ["nowhere"], "no such folder"),
    (lambda folder: None, ["one", "two"], "usage: "),
], ids=["empty", "only-samples", "broken-point", "stray-folder", "no-folder", "two-folders"])
def test_bad_folder_fails(tmp_path, capsys, setup, argv, words):
    setup(tmp_path)
    status, out, err = run([str(tmp_path)] if argv is None else [str(tmp_path / name) for name in argv], capsys)
    assert status == 1 and out == ""
    assert err.startswith("error: ") and words in err
    assert len(err.splitlines()) == 1


def test_broken_point_names_the_file(tmp_path, capsys):
    broken_point(tmp_path)
    _, _, err = run([str(tmp_path)], capsys)
    assert "lock_high.txt: no such file" in err
