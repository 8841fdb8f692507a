# ============================================================================
# test_resistor.py  serpentine values, limits and the resistor testbench
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from thinring import cells
from thinring.magic import RESISTORS, LayoutError, Script, probe, run_magic
from thinring.primitives import resistor
from thinring.primitives.resistor import SEGMENTS_MAX, Serpentine, segment_resistance

ROOT      = Path(__file__).resolve().parent.parent
KIT       = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
COMBINED  = KIT / "libs.tech" / "combined"
TESTBENCH = "build/benches/resistor_tb.spice"
TIMEOUT   = 300

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)


def kit_file(path):
    if not path.is_file():
        pytest.fail(f"no kit file at {path}")
    return path.read_text()

# ----------------------------------------------------------------------------
# Kit model and widths
# ----------------------------------------------------------------------------


def test_model_constants_match_the_kit():
    model = kit_file(COMBINED / "continuous" / "models_resistors.spice")
    body = re.search(r"^\.subckt\s+sky130_fd_pr__res_xhigh_po\b(.*?)^\.ends", model, re.S | re.M)
    assert body, "no sky130_fd_pr__res_xhigh_po in the combined resistor models"
    text = re.sub(r"\s+", "", body.group(1))
    loss, slope, corner = resistor.LENGTH_LOSS, *resistor.CROWDING
    numerator, offset = resistor.HEAD
    assert f"leff={{l-{loss:g}}}" in text
    assert f"weff={{w-{resistor.WIDTH_LOSS:g}+2*sw_polycd}}" in text
    assert f"rhead0={{{numerator:g}/(weff-{slope:g}*max({corner:g}-w,0)+{offset:g})}}" in text
    assert f"rbody0={{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-{slope:g}*max({corner:g}-w,0))}}" in text

    # one head at each end of the body
    assert len(re.findall(r"^rend\d\s.*reshead\s+r\s*=\s*\{rhead\}", body.group(1), re.M)) == 2

    nominal = kit_file(COMBINED / "continuous" / "parameters_res_nom.spice")
    sheet = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([-+0-9.eE]+)\+corner_factor", nominal)
    assert sheet and float(sheet.group(1)) == resistor.SHEET_RESISTANCE


def test_widths_are_those_of_the_kit():
    wrappers = kit_file(COMBINED / "rescap" / "sky130_fd_pr__model__res.model.spice")
    offered = re.findall(r"^\.subckt sky130_fd_pr__(res_xhigh_po_\w+) .*\n"
                         r"x0 .* sky130_fd_pr__res_xhigh_po l=l w=([0-9.]+)", wrappers, re.M)
    assert {model: float(width) for model, width in offered} == {
        model: limits["w"] for model, limits in RESISTORS.items()}

    generators = kit_file(KIT / "libs.tech" / "magic" / "sky130A.tcl")
    for model in RESISTORS:
        assert f"proc sky130::sky130_fd_pr__{model}_draw " in generators
        defaults = re.search(rf"proc sky130::sky130_fd_pr__{model}_defaults .*?lmin ([0-9.]+)", generators, re.S)
        assert defaults and float(defaults.group(1)) < RESISTORS[model]["lmin"]


def kit_models():
    """The tt section of the combined library, less its own MC_MM_SWITCH."""
    library = COMBINED / "sky130.lib.spice"
    section = re.search(r"^\.lib tt\n(.*?)^\.endl", kit_file(library), re.S | re.M)
    assert section, f"{library} holds no tt section"
    lines = []
    for line in section.group(1).splitlines():
        if re.match(r"\.param\s+mc_mm_switch\b", line, re.I):
            continue
        include = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {library.parent / include.group(1)}" if include else line)
    return lines + [".param MC_MM_SWITCH = 0", ".temp 27"]


def ngspice(folder, text):
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    # Line-buffered as signoff runs it, so that the CPU time line of
    # cpu_time.sh lands after the figures
    return subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))


def test_segment_value_against_the_kit_model(tmp_path):
    # The heads keep the kit's temperature coefficient from 25 C, which
    # lowers them by 0.09 % at 27 C and a short segment by up to 0.03 %
    cases = [(model, length) for model in RESISTORS for length in (0.51, 21.12)]
    lines = ["* one segment of each width at 10 mV", *kit_models()]
    for index, (model, length) in enumerate(cases):
        lines += [f"x{index} n{index} 0 0 sky130_fd_pr__{model} l={length}", f"v{index} n{index} 0 0.01"]
    lines += [".control", "op"]
    for index in range(len(cases)):
        lines += [f"let r{index} = 0.01 / -i(v{index})", f'echo "r{index} = $&r{index}"']
    lines += [".endc", ".end"]
    run = ngspice(tmp_path, "\n".join(lines) + "\n")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(FIGURE.findall(run.stdout))
    for index, (model, length) in enumerate(cases):
        simulated = float(figures[f"r{index}"])
        expected = segment_resistance(RESISTORS[model]["w"], length)
        assert simulated == pytest.approx(expected, rel=3e-4), (model, length)

# ----------------------------------------------------------------------------
# Choice of count and length
# ----------------------------------------------------------------------------


def aspect(serpentine):
    pitch = serpentine.device.w + resistor.SEGMENT_SPACE
    return abs(math.log((serpentine.length + resistor.HEAD_SPAN) / (serpentine.segments * pitch)))


@pytest.mark.parametrize("ohms, model, segments, length", [
    (500e3, "res_xhigh_po_1p41", 16, 21.12),
    (200e3, "res_xhigh_po_0p35", 12, 2.29),
])
def test_test_cell_values(ohms, model, segments, length):
    serpentine = Serpentine.for_value(ohms, model)
    assert (serpentine.segments, serpentine.length, serpentine.model) == (segments, length, model)
    assert abs(serpentine.error_pct()) < 0.1


def nominal_error(ohms, segments, model):
    length = Serpentine.length_for(ohms / segments, model)
    if length is None:
        return None
    return abs(segments * segment_resistance(RESISTORS[model]["w"], length) / ohms - 1)


@pytest.mark.parametrize("model", sorted(RESISTORS))
def test_nominal_error_over_the_range(model):
    least, greatest = Serpentine.limits(model)
    for step in range(41):
        ohms = min(greatest, least * (greatest / least) ** (step / 40))
        serpentine = Serpentine.for_value(ohms, model)
        error = abs(serpentine.error_pct()) / 100
        assert error < 0.011, (ohms, serpentine.segments, serpentine.length)
        if ohms >= 20 * least:
            assert error <= resistor.ERROR_GOAL, (ohms, serpentine.segments, serpentine.length)
        assert serpentine.segments % 2 == 0 or ohms < 2 * least


@pytest.mark.parametrize("ohms, model", [
    (100e3, "res_xhigh_po_0p35"),
    (2e6, "res_xhigh_po_0p35"),
    (500e3, "res_xhigh_po_1p41"),
    (5e6, "res_xhigh_po_1p41"),
    (50e3, "res_xhigh_po_5p73"),
])
def test_the_squarest_close_count_is_chosen(ohms, model):
    chosen = Serpentine.for_value(ohms, model)
    assert abs(chosen.error_pct()) / 100 <= resistor.ERROR_GOAL
    for segments in range(2, SEGMENTS_MAX + 1, 2):
        error = nominal_error(ohms, segments, model)
        if error is not None and error <= resistor.ERROR_GOAL:
            other = Serpentine(segments, Serpentine.length_for(ohms / segments, model), model)
            assert aspect(chosen) <= aspect(other), segments


@pytest.mark.parametrize("ohms, model", [(9e3, "res_xhigh_po_0p35"), (14244, "res_xhigh_po_0p35"),
                                         (3451, "res_xhigh_po_1p41")])
def test_the_closest_count_where_none_is_close(ohms, model):
    chosen = Serpentine.for_value(ohms, model)
    errors = {n: nominal_error(ohms, n, model) for n in range(2, SEGMENTS_MAX + 1, 2)}
    errors = {n: e for n, e in errors.items() if e is not None}
    assert min(errors.values()) > resistor.ERROR_GOAL
    assert abs(chosen.error_pct()) / 100 == pytest.approx(min(errors.values()))


def test_one_segment_only_below_two_of_the_shortest():
    least, _ = Serpentine.limits("res_xhigh_po_1p41")
    assert Serpentine.for_value(2 * least * 0.999, "res_xhigh_po_1p41").segments == 1
    assert Serpentine.for_value(2 * least * 1.001, "res_xhigh_po_1p41").segments == 2


def test_a_given_count_is_kept():
    serpentine = Serpentine.for_value(1.09e6, "res_xhigh_po_0p35", segments=8)
    assert (serpentine.segments, serpentine.length) == (8, 18.5)
    assert abs(serpentine.error_pct()) < 0.1


def test_a_given_count_just_past_each_limit():
    assert Serpentine.for_value(1.09e6, "res_xhigh_po_0p35", segments=SEGMENTS_MAX).segments == SEGMENTS_MAX
    with pytest.raises(LayoutError, match=rf"^segments = {SEGMENTS_MAX + 1} is above the maximum"):
        Serpentine.for_value(1.09e6, "res_xhigh_po_0p35", segments=SEGMENTS_MAX + 1)
    with pytest.raises(LayoutError, match=r"^segments must be a whole number"):
        Serpentine.for_value(1.09e6, "res_xhigh_po_0p35", segments=8.0)

    # 1.09 MOhm needs about 74 um in two segments and about 148 um in one
    assert Serpentine.for_value(1.09e6, "res_xhigh_po_0p35", segments=2).length < 100
    with pytest.raises(LayoutError, match=r"needs segments outside 0.51 to 100.0 um when drawn as 1 segments"):
        Serpentine.for_value(1.09e6, "res_xhigh_po_0p35", segments=1)


def test_value_from_the_constructor():
    serpentine = Serpentine(6, 15.0)
    assert serpentine.resistance() == pytest.approx(6 * segment_resistance(0.35, 15.0))
    with pytest.raises(LayoutError, match="no value was requested"):
        serpentine.error_pct()

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("model", ["res_xhigh_po_0p35", "res_xhigh_po_1p41"])
def test_value_just_past_each_limit(model):
    least, greatest = Serpentine.limits(model)
    assert Serpentine.for_value(least, model).length == RESISTORS[model]["lmin"]
    assert Serpentine.for_value(greatest, model).segments == SEGMENTS_MAX
    with pytest.raises(LayoutError, match=r"^ohms .* below the minimum of [0-9.]+ ohm"):
        Serpentine.for_value(least * 0.999, model)
    with pytest.raises(LayoutError, match=r"^ohms .* above the maximum of [0-9.e+]+ ohm"):
        Serpentine.for_value(greatest * 1.001, model)


@pytest.mark.parametrize("ohms", [0, 0.0, -1.0, -500e3])
def test_value_zero_or_negative(ohms):
    with pytest.raises(LayoutError, match=r"^ohms = .* must be above zero"):
        Serpentine.for_value(ohms)


@pytest.mark.parametrize("ohms", [None, "500k", float("nan"), float("inf"), True])
def test_value_garbled(ohms):
    with pytest.raises(LayoutError, match="^ohms must be a finite number"):
        Serpentine.for_value(ohms)


def test_unknown_model_and_width():
    with pytest.raises(LayoutError, match="nokit_res"):
        Serpentine.for_value(500e3, "nokit_res")
    with pytest.raises(LayoutError, match="width 1p00; widths: 0p35, 0p69, 1p41, 2p85, 5p73"):
        Serpentine.for_value(500e3, "res_xhigh_po_1p00")
    with pytest.raises(LayoutError, match="width 1p00"):
        Serpentine(2, 10.0, "res_xhigh_po_1p00")


def test_length_just_past_each_limit():
    assert Serpentine(2, 0.51, "res_xhigh_po_1p41").length == 0.51
    assert Serpentine(2, 100.0, "res_xhigh_po_1p41").length == 100.0
    with pytest.raises(LayoutError, match=r"^l = 0.5 is below the minimum of 0.51 um"):
        Serpentine(2, 0.5, "res_xhigh_po_1p41")
    with pytest.raises(LayoutError, match=r"^l = 100.01 is above the maximum of 100.0 um"):
        Serpentine(2, 100.01, "res_xhigh_po_1p41")
    with pytest.raises(LayoutError, match=r"^l = 10.005 is off the 0.01 um grid"):
        Serpentine(2, 10.005, "res_xhigh_po_1p41")


def test_segments_just_past_the_limit():
    assert Serpentine(SEGMENTS_MAX, 1.0).segments == SEGMENTS_MAX
    with pytest.raises(LayoutError, match=rf"^segments = {SEGMENTS_MAX + 1} is above the maximum"):
        Serpentine(SEGMENTS_MAX + 1, 1.0)

# ----------------------------------------------------------------------------
# Drawn and extracted
# ----------------------------------------------------------------------------


def test_both_ends_face_the_same_side():
    serpentines = [Serpentine(4, 3.0, "res_xhigh_po_1p41"), Serpentine(3, 3.0, "res_xhigh_po_1p41")]
    footprints = probe([s.device for s in serpentines])
    even, odd = (s.draw(Script("t"), footprints, 0, 0) for s in serpentines)
    assert even["a"].y1 == even["b"].y1 and even["b"].x1 > even["a"].x2
    assert odd["b"].y1 > odd["a"].y2


def test_extracted_segments(tmp_path):
    """Magic extracts every segment with the model and length drawn."""
    serpentines = [Serpentine.for_value(ohms, model) for ohms, model in [
        (500e3, "res_xhigh_po_1p41"), (200e3, "res_xhigh_po_0p35"), (60e3, "res_xhigh_po_0p69"),
        (30e3, "res_xhigh_po_2p85"), (15e3, "res_xhigh_po_5p73"), (5e3, "res_xhigh_po_1p41")]]
    footprints = probe([s.device for s in serpentines], tmp_path / "probe")
    extracted = {}
    for index, serpentine in enumerate(serpentines):
        script = Script(f"serpentine{index}")
        serpentine.draw(script, footprints, 0, 0)
        extraction = (f"flatten flat{index}\nload flat{index}\nextract all\next2spice lvs\n"
                      f"ext2spice\nquit -noprompt\n")
        tcl = script.tcl(str(tmp_path / f"serpentine{index}.gds")).replace("quit -noprompt\n", extraction)
        run_magic(tcl, tmp_path, f"serpentine{index}")
        extracted[index] = re.findall(r"^X\S+ \S+ \S+ \S+ sky130_fd_pr__(\S+) l=(\S+)",
                                      (tmp_path / f"flat{index}.spice").read_text(), re.M)
    for index, serpentine in enumerate(serpentines):
        devices = extracted[index]
        assert len(devices) == serpentine.segments, serpentine.model
        assert {model for model, _ in devices} == {serpentine.model}
        assert {float(length) for _, length in devices} == {serpentine.length}
        total = sum(segment_resistance(RESISTORS[model]["w"], float(length)) for model, length in devices)
        assert total == pytest.approx(serpentine.resistance(), rel=1e-9)

# ----------------------------------------------------------------------------
# Test cell, schematic and testbench agree
# ----------------------------------------------------------------------------


def test_schematic_holds_the_drawn_segments():
    text = (ROOT / "xschem" / "prim_resistor.sch").read_text()
    instances = re.findall(r"^C \{sky130_fd_pr/(res_xhigh_po_\w+)\.sym\} .*?\{name=(R\d)_\d+\s+L=(\S+)\s+model=(\S+)",
                           text, re.S | re.M)
    for name, serpentine in cells.prim_resistor_serpentines().items():
        own = [(symbol, float(length), model) for symbol, owner, length, model in instances if owner == name]
        assert own == [(serpentine.model, serpentine.length, serpentine.model)] * serpentine.segments, name


def test_ports_of_layout_and_schematic():
    text = (ROOT / "xschem" / "prim_resistor.sch").read_text()
    ports = sorted(re.findall(r"\{devices/iopin\.sym\} .*?lab=(\w+)\}", text))
    assert cells.prim_resistor().ports == ["R1A", "R1B", "R2A", "R2B", "VSS"] == ports


def test_requested_values_agree():
    text = (ROOT / "benches" / "resistor_tb.sch").read_text()
    deck = {name: float(value) for name, value in re.findall(r"^\.param (r\d)_requested = (\S+)$", text, re.M)}
    layout = {name.lower(): ohms for name, (ohms, _) in cells.PRIM_RESISTORS.items()}
    assert deck == layout


@pytest.fixture(scope="module")
def deck():
    for tool in ("make", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-s", TESTBENCH], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (ROOT / TESTBENCH).read_text()
    text, copies = re.subn(r"^\.subckt prim_resistor\b.*?^\.ends\b[^\n]*\n", "", text, flags=re.S | re.M)
    assert copies == 1, f"{copies} copies of prim_resistor in {TESTBENCH}"
    return text.replace("$ROOT", str(ROOT))


def bench(folder, deck, r1, r2):
    """The testbench on ideal resistors in place of the extracted cell."""
    title, body = deck.split("\n", 1)
    standin = (".subckt prim_resistor R1A R1B R2A R2B VSS\n"
               f"r1 R1A R1B {r1}\nr2 R2A R2B {r2}\n.ends\n")
    return ngspice(folder, f"{title}\n{standin}{body}")


@pytest.mark.parametrize("scale_1, scale_2", [(1.05, 0.99), (0.99, 1.05), (0.95, 1.0)])
def test_bench_error_figures(tmp_path, deck, scale_1, scale_2):
    run = bench(tmp_path, deck, 500e3 * scale_1, 200e3 * scale_2)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = FIGURE.findall(run.stdout)
    names = [name for name, _ in figures]
    assert names == ["r1_ohm", "r2_ohm", "error_pct", "error_pct", "cpu_s"]
    values = [float(value) for _, value in figures]
    assert values[0] == pytest.approx(500e3 * scale_1, rel=1e-6)
    assert values[1] == pytest.approx(200e3 * scale_2, rel=1e-6)
    assert values[2] == pytest.approx(abs(100 * (scale_1 - 1)), abs=1e-4)
    assert values[3] == pytest.approx(abs(100 * (scale_2 - 1)), abs=1e-4)
    assert values[4] >= 0


def test_bench_open_resistor_fails_the_row(tmp_path, deck):
    run = bench(tmp_path, deck, 1e15, 200e3)
    errors = [float(value) for name, value in FIGURE.findall(run.stdout) if name == "error_pct"]
    assert run.returncode != 0 or max(errors) > 5


def test_bench_without_the_cell_fails(tmp_path, deck):
    run = ngspice(tmp_path, deck)
    assert run.returncode != 0
    assert not [name for name, _ in FIGURE.findall(run.stdout) if name == "error_pct"]
