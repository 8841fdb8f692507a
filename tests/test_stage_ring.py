# ============================================================================
# test_stage_ring.py  stage ring testbench on stand-in stages
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import deck_run
from deck_run import FIGURE

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = "build/benches/stage_ring_tb.spice"
STANDIN   = ROOT / "tests" / "cases" / "stage_standin.spice"
LIBRARY   = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
TIMEOUT   = 300

# The stand-in ignores .ic, so its phase is set to start s2n low as the
# deck's .ic does, with the first rise a quarter period in. Soft edges are
# used because a hard edge sampled at the 2 ns step moves each crossing by
# up to 1 ns, which is 0.2 % of f0 over three periods.
RING = {"offset": 0.75, "soft": 1}

STEP   = re.compile(r"^step vcs_v = (\S+) edges = (\S+) f0_hz = (\S+)\s*$", re.M)
ERRORS = ("err_2mhz_pct", "err_2p2mhz_pct", "err_1p8mhz_pct")


class Run(deck_run.Run):
    @property
    def steps(self):
        return [tuple(float(value) for value in step) for step in STEP.findall(self.stdout)]


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------


@pytest.fixture(scope="session")
def netlist():
    for tool in ("make", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-s", TESTBENCH], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return (ROOT / TESTBENCH).read_text()


@pytest.fixture(scope="session")
def constants(netlist):
    """The first value that the control script gives each vector."""
    values = {}
    for name, value in re.findall(r"^let (\w+(?:\[\d+\])?)\s*=\s*([-+0-9.eE]+)\s*$", netlist, re.M):
        values.setdefault(name, float(value))
    return values


def kit_models():
    """The tt section of the kit's library, less its own MC_MM_SWITCH."""
    if not LIBRARY.is_file():
        pytest.fail(f"no model library at {LIBRARY}")
    section = re.search(r"^\.lib tt\n(.*?)^\.endl", LIBRARY.read_text(), re.S | re.M)
    assert section, f"{LIBRARY} holds no tt section"

    # The section names its files relative to the library
    lines = []
    for line in section.group(1).splitlines():
        if re.match(r"\.param\s+mc_mm_switch\b", line, re.I):
            continue
        include = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {LIBRARY.parent / include.group(1)}" if include else line)
    return lines


def compose(netlist, law=None, mismatch=0, omit=()):
    """The netlisted deck on stand-in stages, with what signoff supplies."""
    title, body = netlist.split("\n", 1)
    body, copies = re.subn(r"^\.subckt ilro_delay\b.*?^\.ends\b[^\n]*\n", "", body, flags=re.S | re.M)
    assert copies == 1, f"{copies} copies of ilro_delay in {TESTBENCH}"
    assert "$ROOT/benches/cpu_time.sh" in body
    body = body.replace("$ROOT", str(ROOT))

    conditions = {
        "vdd":          ".param vdd = 1.8",
        "temp":         ".temp 27",
        "MC_MM_SWITCH": f".param MC_MM_SWITCH = {mismatch}",
    }
    lines = [title, *kit_models()]
    lines += [line for name, line in conditions.items() if name not in omit]
    lines.append(STANDIN.read_text())
    lines += [f".param {name} = {value}" for name, value in {**RING, **(law or {})}.items()]
    return "\n".join(lines) + "\n" + body


def simulate(folder, text):
    run = deck_run.simulate(folder, text)
    return Run(run.returncode, run.stdout, run.stderr, run.wall)


def cut_figure(stdout):
    """A figure line that the cpu_s line landed inside, rejoined, or None."""
    for match in re.finditer(r"([^\n]+)\ncpu_s = [-+0-9.eE]+\n([^\n]*)", stdout):
        line = match.group(1) + match.group(2)
        if FIGURE.match(line):
            return line
    return None


def bench(folder, netlist, law=None, mismatch=0):
    """Run the bench on stand-in stages and return the run."""
    run = simulate(folder, compose(netlist, law, mismatch))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    cut = cut_figure(run.stdout)
    assert cut is None, f"cpu_s cut the line {cut!r}"

    # Every run reports its own CPU time
    cpu = run.figures.get("cpu_s")
    assert cpu is not None, "no cpu_s line"
    assert 0 < cpu <= run.wall + 1, f"cpu_s = {cpu} against {run.wall:.2f} s of wall-clock time"
    return run


def frequency(vcs, f_zero=4e6, f_slope=-2.5e6):
    """The stand-in's law below any stall."""
    return max(0.0, f_zero + f_slope * vcs)


def pair_run_length(constants, side):
    """Length of the pair's run below (side -1) or above (side 1) its centre."""
    expected = constants["targets[0]"] + constants["gain_seed"] * side * constants["gain_delta"]
    return constants["periods"] / expected


def gain_pairs(steps, constants):
    """The pair runs, as (below, above) steps, up to the first that brackets 2.0 MHz."""
    spacing = 2 * constants["gain_delta"]

    def paired(i):
        return i + 1 < len(steps) and abs(steps[i + 1][0] - steps[i][0] - spacing) < 1e-4

    pairs = []
    i = next((i for i in range(len(steps)) if paired(i)), len(steps))
    while paired(i):
        pairs.append((steps[i], steps[i + 1]))
        if brackets(pairs[-1], constants["targets[0]"]) or len(pairs) == constants["pairs_max"]:
            break
        i += 2
    return pairs


def brackets(pair, target=2e6):
    (_, _, below), (_, _, above) = pair
    return (below - target) * (above - target) <= 0


def rising(f0, offset, level, length):
    """Times within a run at which a soft stand-in rises through level."""
    shift = math.asin((level - 0.5) / 2) / (2 * math.pi)
    times = []
    n = math.ceil(offset - shift)
    while (n + shift - offset) / f0 <= length:
        times.append((n + shift - offset) / f0)
        n += 1
    return times


def row_limits():
    """The max of every row in sign-off, by name."""
    config = tomllib.loads((ROOT / "signoff" / "demod.toml").read_text())
    return {spec["name"]: spec.get("max") for spec in config["spec"]}


@pytest.fixture(scope="session")
def error_row():
    """Limit of the 2.2 MHz and 1.8 MHz error rows in sign-off."""
    limits = row_limits()
    assert limits["stage_error_2p2mhz"] == limits["stage_error_1p8mhz"]
    return limits["stage_error_2p2mhz"]


@pytest.fixture(scope="session")
def current_row():
    """Limit of the stage current row in sign-off."""
    limit = row_limits()["stage_current"]
    assert limit is not None
    return limit


# ----------------------------------------------------------------------------
# Searches on a known law
# ----------------------------------------------------------------------------


def test_linear_law(tmp_path, netlist):
    figures = bench(tmp_path, netlist).figures
    # f0 = 4 MHz - 2.5 MHz/V * V_CS
    assert figures["vcs_2p2mhz_v"] == pytest.approx(0.72, abs=0.005)
    assert figures["vcs_2mhz_v"] == pytest.approx(0.80, abs=0.005)
    assert figures["vcs_1p8mhz_v"] == pytest.approx(0.88, abs=0.005)
    assert figures["gain_mhz_per_v"] == pytest.approx(2.5, rel=0.03)
    for name in ERRORS:
        assert 0 <= figures[name] < 0.3
    assert figures["unclean_edges"] == 0
    assert figures["swing_pct"] == pytest.approx(100, abs=1)
    assert figures["gain_bracketed"] == 1


def test_rising_law_gives_negative_gain(tmp_path, netlist):
    figures = bench(tmp_path, netlist, {"f_zero": 0.5e6, "f_slope": 2.5e6}).figures
    assert figures["gain_mhz_per_v"] < 0


@pytest.mark.parametrize("shortfall_pct", [0.6, 0.4])
def test_fastest_ring_just_below_2p2mhz(tmp_path, netlist, constants, error_row, shortfall_pct):
    # The fastest ring is at the lowest V_CS the search may try, gain_delta
    clamp = constants["gain_delta"]
    law = {"f_zero": 2.2e6 * (1 - shortfall_pct / 100) + 0.5e6 * clamp, "f_slope": -0.5e6}
    figures = bench(tmp_path, netlist, law).figures
    assert figures["vcs_2p2mhz_v"] == pytest.approx(clamp, abs=1e-3)
    assert figures["err_2p2mhz_pct"] == pytest.approx(shortfall_pct, abs=0.05)

    # One case on either side of the row
    assert (figures["err_2p2mhz_pct"] > error_row) == (shortfall_pct > error_row)


def test_ring_stalled_above_a_voltage(tmp_path, netlist, error_row):
    law = {"v_stall": 0.85}
    run = bench(tmp_path, netlist, law)
    figures = run.figures
    assert figures["vcs_2p2mhz_v"] == pytest.approx(0.72, abs=0.005)

    # A stalled run reads 0 Hz rather than voiding the run
    stalled = [f0 for vcs, _, f0 in run.steps if vcs >= 0.85]
    assert stalled and not any(stalled)

    # 1.8 MHz lies past the stall, so the search settles just below 0.85 V,
    # where the ring runs at about 1.875 MHz
    vcs = figures["vcs_1p8mhz_v"]
    assert 0.83 < vcs < 0.85
    assert figures["err_1p8mhz_pct"] == pytest.approx(100 * (frequency(vcs) - 1.8e6) / 1.8e6, abs=0.05)
    assert figures["err_1p8mhz_pct"] > 5 * error_row


def test_stopped_ring(tmp_path, netlist):
    figures = bench(tmp_path, netlist, {"v_stall": -1}).figures
    for name in ERRORS:
        assert figures[name] == pytest.approx(100)
    assert figures["gain_bracketed"] == 0


@pytest.mark.xfail(strict=True, reason="a run holds three periods of the frequency expected for it, so with "
                   "the first rise a whole period in, a pair run slower than expected sees two rises and reads 0 Hz: "
                   "both pairs read 0 Hz, gain_bracketed 0, err_2mhz_pct 12 after 6 runs; the extracted ring's "
                   "first rise comes 0.52 to 0.66 periods in")
def test_first_rise_a_period_in(tmp_path, netlist):
    # s2n starts high, so the rises of a run come at 1, 2 and 3 periods
    figures = bench(tmp_path, netlist, {"offset": 0}).figures
    assert figures["vcs_2mhz_v"] == pytest.approx(0.80, abs=0.005)
    for name in ERRORS:
        assert figures[name] < 0.3
    assert figures["gain_bracketed"] == 1


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------


def test_glitch_is_counted(tmp_path, netlist):
    # The glitch is drawn on hard edges only
    figures = bench(tmp_path, netlist, {"glitch": 1, "soft": 0}).figures
    assert figures["unclean_edges"] > 0


def test_short_swing_is_unclean(tmp_path, netlist):
    # The node tops out at 70 % of VDD and never crosses 80 %
    figures = bench(tmp_path, netlist, {"top": 0.7}).figures
    assert figures["swing_pct"] == pytest.approx(70, abs=1)
    assert figures["unclean_edges"] > 0


def test_edge_cut_by_the_run_start(tmp_path, netlist, constants):
    # At t = 0 every run is part way up an edge, past 20 % and short of VDD/2
    offset = -0.012
    start = 0.5 + 2 * math.sin(2 * math.pi * offset)
    assert 0.2 < start < 0.5

    run = bench(tmp_path, netlist, {"offset": offset})
    assert run.figures["unclean_edges"] == 0

    # The bench counted the cut edge at VDD/2 in every run of the pairs
    pairs = gain_pairs(run.steps, constants)
    assert pairs
    for pair in pairs:
        for side, (vcs, edges, _) in zip((-1, 1), pair):
            length = pair_run_length(constants, side)
            mid = rising(frequency(vcs), offset, 0.5, length)
            assert mid[0] < rising(frequency(vcs), offset, 0.2, length)[0]
            assert edges == len(mid)


def test_edge_cut_by_the_run_end(tmp_path, netlist, constants):
    # A flat law gives every run the same f0, and the first run of a pair
    # ends 5 ns after the last edge crosses VDD/2 and before it reaches 80 %
    f0 = 2.0e6
    length = pair_run_length(constants, -1)
    offset = constants["periods"] - f0 * (length - 5e-9)
    mid = rising(f0, offset, 0.5, length)
    high = rising(f0, offset, 0.8, length)
    low = rising(f0, offset, 0.2, length)
    assert length - 6e-9 < mid[-1] < length
    assert len(low) == len(mid) == len(high) + 1

    run = bench(tmp_path, netlist, {"f_zero": f0, "f_slope": 0, "offset": offset})
    assert run.figures["unclean_edges"] == 0

    # The bench did count the cut edge at VDD/2
    pairs = gain_pairs(run.steps, constants)
    assert pairs
    for (_, edges, _), _ in pairs:
        assert edges == len(mid)


# ----------------------------------------------------------------------------
# Gain pair
# ----------------------------------------------------------------------------


def test_mismatch_sample(tmp_path, netlist, constants):
    run = bench(tmp_path, netlist, mismatch=1)
    figures = run.figures
    assert set(figures) == {"gain_mhz_per_v", "unclean_edges", "gain_bracketed", "transient_runs", "cpu_s"}
    assert figures["gain_mhz_per_v"] == pytest.approx(2.5, rel=0.03)
    assert figures["unclean_edges"] == 0
    assert figures["gain_bracketed"] == 1
    # The predicted point, then at most pairs_max pairs
    assert figures["transient_runs"] <= 1 + 2 * constants["pairs_max"]


def test_pair_rerun_after_a_miss(tmp_path, netlist, constants):
    # The predicted 0.896 V lies 96 mV past 0.80 V, so the first pair misses
    run = bench(tmp_path, netlist)
    pairs = gain_pairs(run.steps, constants)
    assert len(pairs) >= 2
    assert not brackets(pairs[0])
    assert brackets(pairs[-1])

    # The gain is that of the last pair
    (v0, _, f0), (v1, _, f1) = pairs[-1]
    assert run.figures["gain_bracketed"] == 1
    assert run.figures["gain_mhz_per_v"] == pytest.approx(2.5, rel=0.03)
    assert run.figures["gain_mhz_per_v"] == pytest.approx((f0 - f1) / (v1 - v0) / 1e6, rel=1e-4)


def test_pair_limit_runs_out(tmp_path, netlist, constants):
    # At 0.2 MHz/V the seed gain moves each pair by less than 20 mV, far
    # short of 2.0 MHz at 0.5 V
    law = {"f_zero": 2.1e6, "f_slope": -0.2e6}
    run = bench(tmp_path, netlist, law)
    pairs = gain_pairs(run.steps, constants)
    assert len(pairs) == constants["pairs_max"]
    assert not any(brackets(pair) for pair in pairs)
    assert run.figures["gain_bracketed"] == 0
    assert run.figures["gain_mhz_per_v"] == pytest.approx(0.2, rel=0.03)


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------


def test_running_ring_current(tmp_path, netlist):
    # Four stand-ins of 0.25 uA each
    figures = bench(tmp_path, netlist, {"i_supply": 0.25e-6}).figures
    assert figures["vcs_2mhz_v"] == pytest.approx(0.80, abs=0.005)
    assert figures["ring_current_ua"] == pytest.approx(1.0, rel=0.005)


@pytest.mark.parametrize("total_ua", [1.0, 2.0])
def test_stopped_ring_current(tmp_path, netlist, error_row, current_row, total_ua):
    run = bench(tmp_path, netlist, {"v_stall": -1, "i_supply": total_ua / 4 * 1e-6})
    assert run.steps and not any(f0 for _, _, f0 in run.steps)

    # The current drawn is read, never 0, and the row judges it on either side
    figures = run.figures
    assert figures["ring_current_ua"] == pytest.approx(total_ua, rel=0.005)
    assert (figures["ring_current_ua"] > current_row) == (total_ua > current_row)

    # The error rows fail whatever the current reads
    for name in ERRORS:
        assert figures[name] > error_row


# ----------------------------------------------------------------------------
# Missing conditions
# ----------------------------------------------------------------------------


# The kit's tt section sets MC_MM_SWITCH itself, so compose() takes the
# models without it, as signoff includes them
@pytest.mark.parametrize("condition", ["vdd", "MC_MM_SWITCH"])
def test_missing_condition_stops_ngspice(tmp_path, netlist, condition):
    run = simulate(tmp_path, compose(netlist, omit=(condition,)))
    assert run.returncode != 0
    assert f"Undefined parameter [{condition.lower()}]" in run.stderr
    assert "fatal error" in run.stderr
    assert not set(run.figures) & {"gain_mhz_per_v", "vcs_2mhz_v", "transient_runs"}


def test_missing_temperature_is_reported(tmp_path, netlist):
    # ngspice carries on past the failed $temp and exits 0, so the error
    # shows only in its output
    run = simulate(tmp_path, compose(netlist, omit=("temp",)))
    assert re.search(r"^Error: temp: no such variable", run.stderr, re.M), run.stderr[-2000:]
