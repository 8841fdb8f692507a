# ============================================================================
# test_cpu_time.py  CPU time of the calling ngspice run
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
CPU_TIME = ROOT / "benches" / "cpu_time.sh"
TIMEOUT  = 300
BLOCK    = 4096
FIGURE   = "gain_mhz_per_v = 2.50658"

BUSY = f"""\
* cpu_time.sh from a busy deck
v1 in 0 pulse(0 1 0 10n 10n 1u 2u)
r1 in out 1k
c1 out 0 1n
.control
tran 1n 200u
let count = 0
while count lt 10000
  let count = count + 1
end
shell sh {CPU_TIME}
.endc
.end
"""


def ngspice(folder, text, line_buffered=False):
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    command = ["ngspice", "-b", "run.sp"]
    if line_buffered:
        command = ["stdbuf", "-oL", *command]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))


def padded(filler, call=True):
    """A deck that echoes filler text, then FIGURE, then calls the script."""
    lines = ["* figure line at a block boundary", "r1 a 0 1k", "v1 a 0 1", ".control", "op"]
    lines += ['echo "' + "x" * 40 + '"'] * 80
    lines.append('echo "' + "x" * filler + '"')
    lines.append(f'echo "{FIGURE}"')
    if call:
        lines.append(f"shell sh {CPU_TIME}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Called from ngspice
# ----------------------------------------------------------------------------


def test_cpu_time_of_the_calling_run(tmp_path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = ngspice(tmp_path, BUSY)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.returncode == 0, result.stderr[-2000:]

    lines = re.findall(r"^cpu_s = (.*)$", result.stdout, re.M)
    assert len(lines) == 1, result.stdout[-2000:]
    cpu = float(lines[0])
    child = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    # Long enough that a factor of 2 or a tick rate off by 10 shows
    assert child > 0.5
    assert cpu == pytest.approx(child, rel=0.1)


# glibc fills a pipe's buffer in 4 KiB blocks, and the script's line is
# written at the last block boundary that ngspice has flushed
@pytest.mark.parametrize("line_buffered", [
    pytest.param(False, marks=pytest.mark.xfail(strict=True, reason="with ngspice's output block-buffered, "
                 "the cpu_s line lands at the last 4 KiB boundary and splits the figure line there into "
                 "'gain_mhz_p' and 'er_v = 2.50658'")),
    True,
], ids=["block", "line"])
def test_figure_line_stays_whole(tmp_path, line_buffered):
    # Filler puts FIGURE ten characters before the first block boundary
    start = ngspice(tmp_path / "bare", padded(0, call=False)).stdout.index(FIGURE)
    filler = BLOCK - 10 - start
    assert filler > 0
    assert ngspice(tmp_path / "filled", padded(filler, call=False)).stdout.index(FIGURE) == BLOCK - 10

    result = ngspice(tmp_path / "called", padded(filler), line_buffered)
    assert result.returncode == 0, result.stderr[-2000:]
    lines = result.stdout.splitlines()
    assert FIGURE in lines
    assert re.search(r"^cpu_s = [0-9.]+$", result.stdout, re.M)


def marked(mark, write=True):
    """A deck that marks, works and prints part_cpu_s since the mark, then cpu_s."""
    lines = ["* cpu_time.sh over part of a run", "v1 in 0 pulse(0 1 0 10n 10n 1u 2u)", "r1 in out 1k",
             "c1 out 0 1n", ".control", "tran 1n 20u"]
    if write:
        lines.append(f"shell sh {CPU_TIME} mark {mark}")
    lines += ["tran 1n 200u", "let count = 0", "while count lt 10000", "  let count = count + 1", "end",
              f"shell sh {CPU_TIME} part_cpu_s {mark}", f"shell sh {CPU_TIME}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_part_of_the_run(tmp_path):
    result = ngspice(tmp_path, marked("part.txt"), line_buffered=True)
    assert result.returncode == 0, result.stderr[-2000:]
    part = re.findall(r"^part_cpu_s = ([0-9.]+)$", result.stdout, re.M)
    whole = re.findall(r"^cpu_s = ([0-9.]+)$", result.stdout, re.M)
    assert len(part) == 1 and len(whole) == 1, result.stdout[-2000:]
    assert 0.3 < float(part[0]) <= float(whole[0])


@pytest.mark.parametrize("mark", [None, "", "12x", "99999999999"], ids=["missing", "empty", "garbled", "later"])
def test_part_without_a_good_mark(tmp_path, mark):
    tmp_path.mkdir(exist_ok=True)
    if mark is not None:
        (tmp_path / "part.txt").write_text(mark + "\n")
    result = ngspice(tmp_path, marked("part.txt", write=False), line_buffered=True)
    assert "part_cpu_s" not in result.stdout
    assert "holds no mark" in result.stdout + result.stderr
    assert re.search(r"^cpu_s = [0-9.]+$", result.stdout, re.M)


# ----------------------------------------------------------------------------
# Called without ngspice
# ----------------------------------------------------------------------------


def test_no_ngspice_above(tmp_path):
    result = subprocess.run(["sh", str(CPU_TIME)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=TIMEOUT)
    assert result.returncode == 1
    assert "cpu_s" not in result.stdout
    assert "no ngspice process" in result.stderr


@pytest.mark.parametrize("arguments", [["mark"], ["part_cpu_s"], ["Part-s", "part.txt"], ["a", "b", "c"]],
                         ids=["mark alone", "name alone", "bad name", "three"])
def test_bad_arguments(tmp_path, arguments):
    (tmp_path / "part.txt").write_text("0\n")
    result = subprocess.run(["sh", str(CPU_TIME), *arguments], cwd=tmp_path, capture_output=True, text=True,
                            timeout=TIMEOUT)
    assert result.returncode == 1
    assert " = " not in result.stdout
