# ============================================================================
# test_cpu_table.py  CPU time table of the sign-off runs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table  # noqa: E402


def configuration(tmp_path, config, *names):
    sources = tmp_path / "sources"
    sources.mkdir(exist_ok=True)
    text = "".join(f'[[bench]]\nname = "{name}"\ndeck = "x.sp"\n' for name in names)
    (sources / f"{config}.toml").write_text(text)
    return sources


def make_run(build, config, bench, run, log):
    folder = build / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    (build / config / "report.json").write_text("{}")


def test_sums_each_bench(tmp_path):
    make_run(tmp_path, "demod", "ring", "tt", "step\n\ncpu_s = 12.50\nNote: done\n")
    make_run(tmp_path, "demod", "ring", "ss", "Reference value : 1e-07\ncpu_s = 7.50\n")
    make_run(tmp_path, "demod", "trim", "tt", "cpu_s = 60\n")
    table = cpu_table.collect(tmp_path, ["demod"], configuration(tmp_path, "demod", "ring", "trim"))
    assert table[("demod", "spec/ring")] == (20.0, 2)
    assert table[("demod", "spec/trim")] == (60.0, 1)
    rows = [line.split() for line in cpu_table.render(table).splitlines()]
    assert ["demod", "total", "3", "1.33"] in rows
    assert ["all", "total", "3", "1.33"] in rows


def test_configuration_without_simulation(tmp_path):
    (tmp_path / "pump").mkdir()
    (tmp_path / "pump" / "report.json").write_text("{}")
    sources = configuration(tmp_path, "pump")
    assert cpu_table.collect(tmp_path, ["pump"], sources) == {("pump", "no simulation"): (0.0, 0)}


def test_bench_without_a_run_fails(tmp_path):
    # The ring ran, the trim bench of the same configuration did not
    make_run(tmp_path, "demod", "ring", "tt", "cpu_s = 1.0\n")
    with pytest.raises(cpu_table.TableError, match="bench trim left no run"):
        cpu_table.collect(tmp_path, ["demod"], configuration(tmp_path, "demod", "ring", "trim"))


def test_command_bench_needs_its_log(tmp_path):
    make_run(tmp_path, "demod", "ring", "tt", "cpu_s = 1.0\n")
    sources = configuration(tmp_path, "demod", "ring")
    with open(sources / "demod.toml", "a") as handle:
        handle.write('[[bench]]\nname = "wiring"\ncommand = "true"\n')
    with pytest.raises(cpu_table.TableError, match="bench wiring left no run"):
        cpu_table.collect(tmp_path, ["demod"], sources)
    folder = tmp_path / "demod" / "spec" / "wiring" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("wiring_max_ff = 16\n")
    assert cpu_table.collect(tmp_path, ["demod"], sources) == {("demod", "spec/ring"): (1.0, 1)}


def test_missing_configuration_fails(tmp_path):
    make_run(tmp_path, "demod", "ring", "tt", "cpu_s = 1.0\n")
    with pytest.raises(cpu_table.TableError, match="no such configuration"):
        cpu_table.collect(tmp_path, ["demod"], tmp_path / "nowhere")


@pytest.mark.parametrize("log, words", [
    ("vcs_2mhz_v = 0.9\n", "0 cpu_s lines"),
    ("cpu_s = 1.0\ncpu_s = 2.0\n", "2 cpu_s lines"),
    ("cpu_s = fast\n", "not a number"),
    ("cpu_s = -3\n", "not a number"),
    ("cpu_s = \n", "not a number"),
])
def test_bad_figure_fails(tmp_path, log, words):
    make_run(tmp_path, "demod", "ring", "tt", log)
    with pytest.raises(cpu_table.TableError, match=words):
        cpu_table.collect(tmp_path, ["demod"], configuration(tmp_path, "demod", "ring"))


def test_missing_log_fails(tmp_path):
    make_run(tmp_path, "demod", "ring", "tt", None)
    with pytest.raises(cpu_table.TableError, match="no run log"):
        cpu_table.collect(tmp_path, ["demod"], configuration(tmp_path, "demod", "ring"))


def test_missing_report_fails(tmp_path, capsys):
    assert cpu_table.main(["--build", str(tmp_path), "demod"]) == 1
    assert "no sign-off report" in capsys.readouterr().err
