# ============================================================================
# test_pump.py  charge pump bench, ports and mirrors
# ============================================================================

import importlib.util
import re
import shutil
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from deck_run import simulate
from thinring import cells
from thinring.blocks import pump
from thinring.primitives.mirror import CurrentMirror

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = "build/benches/mismatch_tb.spice"
SCHEMATIC = "build/spice/pump.spice"
STANDIN   = ROOT / "tests" / "cases" / "pump_standin.spice"
FAULT     = ROOT / "tests" / "faults" / "pump_up_mirror_double.patch"
TIMEOUT   = 300

HELD   = {"i_up_na", "i_down_na", "mismatch_pct", "idd_na", "cpu_s"}
PULSED = HELD | {"drift_mv", "drift_signed_mv", "step_up_mv", "step_down_mv", "step_up_5us_mv",
                 "step_down_5us_mv"}


# ----------------------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------------------


def make(target):
    for tool in ("make", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return (ROOT / target).read_text()


@pytest.fixture(scope="session")
def netlist():
    return make(TESTBENCH)


@pytest.fixture(scope="session")
def schematic():
    return make(SCHEMATIC)


@pytest.fixture(scope="session")
def mismatch_row():
    """Limit of the mismatch row that the up mirror fault must fail."""
    config = tomllib.loads((ROOT / "signoff" / "pump.toml").read_text())
    limits = {spec["name"]: spec.get("max") for spec in config["spec"]}
    assert limits["pump_mismatch_tt"] is not None
    return limits["pump_mismatch_tt"]


def compose(netlist, values=None, standin=True):
    """The netlisted deck on the stand-in pump, with the supply that signoff sets."""
    title, body = netlist.split("\n", 1)
    body, copies = re.subn(r"^\.subckt pump\b.*?^\.ends\b[^\n]*\n", "", body, flags=re.S | re.M)
    assert copies == 1, f"{copies} copies of pump in {TESTBENCH}"
    assert "$ROOT/benches/cpu_time.sh" in body
    body = body.replace("$ROOT", str(ROOT))

    # The deck sets pulse and vout on a .param line of its own, and the
    # last definition wins, so the values go after it, just before .end
    end = re.search(r"^\.end\s*\Z", body, re.M)
    assert end, f"{TESTBENCH} does not close with .end"
    values = [f".param {name} = {value}" for name, value in (values or {}).items()]

    # No model library is included. The stand-in is built of ideal
    # elements, and the stack subcircuits left in the deck are never used.
    lines = [title, ".param vdd = 1.8"]
    if standin:
        lines.append(STANDIN.read_text())
    return "\n".join(lines) + "\n" + body[:end.start()] + "\n".join(values + [".end"]) + "\n"


def bench(folder, netlist, **values):
    """Run the bench on the stand-in and return its figures."""
    run = simulate(folder, compose(netlist, values))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert not re.search(r"^error", run.stderr, re.M | re.I), run.stderr[-2000:]

    # Every run reports its own CPU time, once
    assert run.printed["cpu_s"] == 1, f"cpu_s printed {run.printed['cpu_s']} times"
    cpu = run.figures["cpu_s"]
    assert 0 <= cpu <= run.wall + 1, f"cpu_s = {cpu} against {run.wall:.2f} s of wall-clock time"
    return run.figures


# ----------------------------------------------------------------------------
# Currents with the output held
# ----------------------------------------------------------------------------


def test_equal_currents(tmp_path, netlist):
    figures = bench(tmp_path, netlist, i_up=20e-9, i_down=20e-9)
    assert figures["i_up_na"] == pytest.approx(20, rel=1e-3)
    assert figures["i_down_na"] == pytest.approx(20, rel=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(0, abs=0.01)


# 100 * 2 nA / 21 nA = 9.524 %, in either order
@pytest.mark.parametrize("up, down", [(20, 22), (22, 20)])
def test_unequal_currents(tmp_path, netlist, up, down):
    figures = bench(tmp_path, netlist, i_up=up * 1e-9, i_down=down * 1e-9)
    assert figures["i_up_na"] == pytest.approx(up, rel=1e-3)
    assert figures["i_down_na"] == pytest.approx(down, rel=1e-3)
    assert figures["mismatch_pct"] == pytest.approx(9.524, rel=1e-3)


def test_swapped_currents_swap_the_figures(tmp_path, netlist):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = bench(tmp_path / "a", netlist, i_up=20e-9, i_down=22e-9)
    second = bench(tmp_path / "b", netlist, i_up=22e-9, i_down=20e-9)
    assert first["i_up_na"] == pytest.approx(second["i_down_na"], rel=1e-3)
    assert first["i_down_na"] == pytest.approx(second["i_up_na"], rel=1e-3)
    assert first["i_up_na"] < first["i_down_na"]


# The stand-in's current sources take nothing from VDD, so the supply
# carries only the bench's 100 nA IBIAS into the stand-in's load
def test_supply_current_is_ibias(tmp_path, netlist):
    figures = bench(tmp_path, netlist)
    assert figures["idd_na"] == pytest.approx(100.0, rel=1e-3)


# 100 * 2.1 / 21.05 = 9.976 % and 100 * 2.2 / 21.1 = 10.427 %, one on
# either side of the row
@pytest.mark.parametrize("down, expected", [(22.1, 9.976), (22.2, 10.427)])
def test_mismatch_beside_the_limit(tmp_path, netlist, mismatch_row, down, expected):
    figures = bench(tmp_path, netlist, i_up=20e-9, i_down=down * 1e-9)
    assert figures["mismatch_pct"] == pytest.approx(expected, abs=0.005)
    assert (figures["mismatch_pct"] > mismatch_row) == (expected > mismatch_row)


# ----------------------------------------------------------------------------
# Pulse steps and drift
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("pulse, names", [(0, HELD), (1, PULSED)])
def test_figures_of_each_run(tmp_path, netlist, pulse, names):
    run = simulate(tmp_path, compose(netlist, {"pulse": pulse}))
    assert run.returncode == 0, run.stderr[-2000:]
    assert set(run.printed) == names
    assert all(count == 1 for count in run.printed.values()), run.printed


def test_pulse_steps(tmp_path, netlist):
    # 20 nA x 0.5 us / 4 pF = 2.5 mV
    figures = bench(tmp_path, netlist, pulse=1, i_up=20e-9, i_down=20e-9)
    assert figures["step_up_mv"] == pytest.approx(2.5, rel=0.02)
    assert figures["step_down_mv"] == pytest.approx(2.5, rel=0.02)

    # An ideal pump has nothing left to settle after 5 us
    assert figures["step_up_5us_mv"] == pytest.approx(figures["step_up_mv"], rel=1e-3)
    assert figures["step_down_5us_mv"] == pytest.approx(figures["step_down_mv"], rel=1e-3)
    assert figures["drift_mv"] == pytest.approx(0, abs=1e-3)


def test_unequal_steps(tmp_path, netlist):
    # 22 nA x 0.5 us / 4 pF = 2.75 mV
    figures = bench(tmp_path, netlist, pulse=1, i_up=20e-9, i_down=22e-9)
    assert figures["step_up_mv"] == pytest.approx(2.5, rel=0.02)
    assert figures["step_down_mv"] == pytest.approx(2.75, rel=0.02)


@pytest.mark.parametrize("swapped, other", [("up", "down"), ("down", "up")])
def test_swapped_sense_reads_negative(tmp_path, netlist, swapped, other):
    # A negative current flows the wrong way, out of VCS for up. The other
    # current is 22 nA, so that the mean of the two is not 0.
    figures = bench(tmp_path, netlist, pulse=1, **{f"i_{swapped}": -20e-9, f"i_{other}": 22e-9})
    assert figures[f"i_{swapped}_na"] == pytest.approx(-20, rel=1e-3)
    assert figures[f"step_{swapped}_mv"] == pytest.approx(-2.5, rel=0.02)
    assert figures[f"step_{swapped}_5us_mv"] == pytest.approx(-2.5, rel=0.02)
    assert figures[f"step_{other}_mv"] == pytest.approx(2.75, rel=0.02)


def test_cancelling_currents_give_no_mismatch(tmp_path, netlist):
    # The mean is 0, and ngspice exits 0, so only the Error line and the
    # missing figure show it
    run = simulate(tmp_path, compose(netlist, {"i_up": -20e-9, "i_down": 20e-9}))
    assert run.returncode == 0
    assert "mismatch_pct" not in run.figures
    assert re.search(r"^Error: argument out of range for divide", run.stderr, re.M), run.stderr[-2000:]
    assert run.printed["cpu_s"] == 1


@pytest.mark.parametrize("leak, sign", [(16e-12, -1), (-16e-12, 1)])
def test_leakage_drift(tmp_path, netlist, leak, sign):
    # 16 pA x 1 ms / 4 pF = 4.0 mV, falling for a leak out of VCS
    figures = bench(tmp_path, netlist, pulse=1, i_leak=leak)
    assert figures["drift_mv"] == pytest.approx(4.0, rel=0.02)
    assert figures["drift_signed_mv"] == pytest.approx(sign * 4.0, rel=0.02)


# ----------------------------------------------------------------------------
# Missing pump
# ----------------------------------------------------------------------------


def test_deck_without_pump_fails(tmp_path, netlist):
    run = simulate(tmp_path, compose(netlist, standin=False))
    assert run.returncode != 0
    assert "mismatch_pct" not in run.figures
    assert re.search(r"unknown subckt: xdut .* pump$", run.stderr, re.M), run.stderr[-2000:]


# ----------------------------------------------------------------------------
# Layout against schematic
# ----------------------------------------------------------------------------


def test_ports_of_layout_and_schematic(schematic):
    text = (ROOT / "xschem" / "pump.sch").read_text()
    pins = re.findall(r"^C \{devices/(?:ipin|opin|iopin)\.sym\} .*?lab=(\w+)\}", text, re.M)
    symbol = re.findall(r"^B 5 .*?\{name=(\w+) dir=", (ROOT / "xschem" / "pump.sym").read_text(), re.M)
    subckt = re.search(r"^\.subckt pump (.*)$", schematic, re.M).group(1).split()
    assert cells.pump().ports == pins == symbol == subckt == ["VDD", "VSS", "IBIAS", "UP", "DN", "VCS"]


def test_mirror_ratios():
    assert pump.NMOS_MIRROR["ratio"] == (5, 1, 1)
    assert pump.PMOS_MIRROR["ratio"] == (1, 1)
    nmos, pmos = pump.mirrors()
    assert (nmos.ratio, pmos.ratio) == ((5, 1, 1), (1, 1))


@pytest.mark.parametrize("stack, model", [("pump_nstack", "nfet_01v8"), ("pump_pstack", "pfet_01v8")])
def test_segments_of_the_stacks(stack, model):
    text = (ROOT / "xschem" / f"{stack}.sch").read_text()
    devices = re.findall(rf"^C \{{sky130_fd_pr/{model}\.sym\}} .*?L=(\S+) W=(\S+) nf=1 mult=1", text, re.M)
    assert len(devices) == pump.SEGMENTS == 6
    assert {(float(w), float(l)) for l, w in devices} == {(pump.FINGER["w"], pump.FINGER["l"])} == {(0.8, 10.0)}

    mirror = {"nfet_01v8": pump.mirrors()[0], "pfet_01v8": pump.mirrors()[1]}[model]
    assert mirror.segments == len(devices)
    assert (mirror.device.w, mirror.device.l) == (0.8, 10.0)


def test_schematic_fingers_follow_the_ratios(schematic):
    body = re.search(r"^\.subckt pump .*?^\.ends", schematic, re.S | re.M).group(0)
    nstacks = re.findall(r"^x\w+ (\S+) (\S+) (\S+) (\S+) pump_nstack$", body, re.M)
    pstacks = re.findall(r"^x\w+ (\S+) (\S+) (\S+) (\S+) pump_pstack$", body, re.M)

    # Diodes are A, and the NMOS finger that drives the PMOS gate is C
    pmos_gate = {gate for _, gate, _, _ in pstacks}
    assert len(pmos_gate) == 1
    nmos_fingers = Counter("A" if drain == gate else "C" if drain in pmos_gate else "B"
                           for drain, gate, _, _ in nstacks)
    pmos_fingers = Counter("A" if drain == gate else "B" for _, gate, drain, _ in pstacks)

    for fingers, settings in ((nmos_fingers, pump.NMOS_MIRROR), (pmos_fingers, pump.PMOS_MIRROR)):
        expected = {letter: count * settings["fingers"] for letter, count in zip("ABC", settings["ratio"])}
        assert dict(fingers) == expected
        assert Counter(settings["pattern"]) == expected


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------


def test_up_mirror_fault(tmp_path):
    source = ROOT / "thinring" / "blocks" / "pump.py"
    copy = tmp_path / "thinring" / "blocks" / "pump.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(source, copy)

    # Dry run on the clean copy, then applied
    for extra in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--batch", *extra, "-i", str(FAULT)], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    assert source.read_text() != copy.read_text()

    spec = importlib.util.spec_from_file_location("pump_fault", copy)
    fault = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(fault)
    a, b = fault.PMOS_MIRROR["ratio"]
    assert b == 2 * a
    letters = Counter(fault.PMOS_MIRROR["pattern"])
    assert letters["B"] == 2 * letters["A"]
    assert fault.NMOS_MIRROR == pump.NMOS_MIRROR

    # The faulty mirror is still one that the primitive accepts
    nmos, pmos = fault.mirrors()
    assert isinstance(pmos, CurrentMirror) and pmos.ratio == (a, b)
