# ============================================================================
# deck_run.py  ngspice runs of bench decks for the tests
# ============================================================================

import os
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass

import pytest

FIGURE  = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
TIMEOUT = 300


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    wall: float

    @property
    def figures(self):
        return {name: float(value) for name, value in FIGURE.findall(self.stdout)}

    @property
    def printed(self):
        return Counter(name for name, _ in FIGURE.findall(self.stdout))


def simulate(folder, text, timeout=TIMEOUT):
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Line-buffered as signoff runs it, because cpu_time.sh writes to the
    # same output and would otherwise land inside a line ngspice holds back
    start = time.monotonic()
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return Run(result.returncode, result.stdout, result.stderr, time.monotonic() - start)
