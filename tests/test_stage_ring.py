# ============================================================================
# test_stage_ring.py  V_CS searches of the stage ring bench
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stage_ring.sp"
STANDIN = ROOT / "tests" / "cases" / "stage_standin.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run(tmp_path, **law):
    """Run the bench on stand-in stages and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not MODELS.is_file():
        pytest.fail(f"no model library at {MODELS}")
    params = "".join(f".param {name} = {value}\n" for name, value in law.items())
    deck = DECK.read_text().splitlines(keepends=True)
    text = (deck[0] + f".lib {MODELS} tt\n.param vdd = 1.8\n.temp 27\n"
            + STANDIN.read_text() + params + "".join(deck[1:]))
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:]
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}


def test_linear_law(tmp_path):
    figures = run(tmp_path)
    # f0 = 4 MHz - 2.5 MHz/V * V_CS
    assert figures["vcs_2p2mhz_v"] == pytest.approx(0.72, abs=0.005)
    assert figures["vcs_1p8mhz_v"] == pytest.approx(0.88, abs=0.005)
    assert figures["vcs_2mhz_v"] == pytest.approx(0.80, abs=0.005)
    assert figures["gain_mhz_per_v"] == pytest.approx(2.5, rel=0.03)
    for name in ("err_2p2mhz_pct", "err_1p8mhz_pct", "err_2mhz_pct"):
        assert 0 <= figures[name] < 0.3
    assert figures["unclean_edges"] == 0
    assert figures["swing_pct"] == pytest.approx(100, abs=1)


def test_rising_law_gives_negative_gain(tmp_path):
    figures = run(tmp_path, f_zero=0.5e6, f_slope=2.5e6)
    assert figures["gain_mhz_per_v"] < 0


def test_target_just_out_of_reach(tmp_path):
    # the fastest ring runs 0.6 % below 2.2 MHz, past the 0.5 % row
    figures = run(tmp_path, f_zero=2.2e6 * 0.994, f_slope=-0.5e6)
    assert figures["err_2p2mhz_pct"] == pytest.approx(0.6, abs=0.05)
    assert figures["vcs_2p2mhz_v"] == pytest.approx(0.0, abs=0.01)


def test_target_just_in_reach(tmp_path):
    figures = run(tmp_path, f_zero=2.2e6 * 0.996, f_slope=-0.5e6)
    assert figures["err_2p2mhz_pct"] == pytest.approx(0.4, abs=0.05)


def test_stalled_ring_past_a_voltage(tmp_path):
    # no oscillation above 0.85 V, so 1.8 MHz is never reached
    figures = run(tmp_path, v_stall=0.85)
    assert figures["vcs_2p2mhz_v"] == pytest.approx(0.72, abs=0.005)
    assert figures["err_1p8mhz_pct"] > 5
    assert figures["f0_at_1p4v_mhz"] == 0


def test_stopped_ring(tmp_path):
    figures = run(tmp_path, v_stall=-1)
    for name in ("err_2p2mhz_pct", "err_1p8mhz_pct", "err_2mhz_pct"):
        assert figures[name] == pytest.approx(100)


def test_glitch_is_counted(tmp_path):
    figures = run(tmp_path, glitch=1)
    assert figures["unclean_edges"] > 0


def test_short_swing_is_unclean(tmp_path):
    # the node tops out at 70 % of VDD and never crosses 80 %
    figures = run(tmp_path, top=0.7)
    assert figures["swing_pct"] == pytest.approx(70, abs=1)
    assert figures["unclean_edges"] > 0


def test_edge_cut_by_the_window_start(tmp_path):
    # at the 2.05 MHz gain point a soft edge crosses VDD/2 right at 2 us
    figures = run(tmp_path, soft=1, offset=5 - 2.05e6 * 2e-6)
    assert figures["unclean_edges"] == 0


def test_edge_cut_by_the_run_end(tmp_path):
    # the last edge crosses VDD/2 at 9.995 us and 80 % of VDD after the run
    figures = run(tmp_path, soft=1, offset=21 - 2.05e6 * 9.995e-6)
    assert figures["unclean_edges"] == 0
