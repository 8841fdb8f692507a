# ============================================================================
# test_capacitor.py  MIM array limits, arithmetic and testbench
# ============================================================================

import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from thinring import cells
from thinring.magic import Device, LayoutError, MagicError, Rect, Script, probe, read_plates, run_magic
from thinring.primitives import capacitor
from thinring.primitives.capacitor import MAX_SIDE, MimArray, unit_value

ROOT      = Path(__file__).resolve().parent.parent
TESTBENCH = "build/benches/capacitor_tb.spice"
KIT       = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "ngspice"
TIMEOUT   = 300
FIGURE    = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)

SMALLEST = unit_value(2.0, 2.0)
LARGEST  = unit_value(30.0, 30.0)

# ----------------------------------------------------------------------------
# Unit limits
# ----------------------------------------------------------------------------


def test_unit_at_the_generator_limits():
    assert Device("cap_mim_m3_1", 2.0, 30.0).kind == "cap"
    assert Device("cap_mim_m3_1", 30.0, 2.0).key() == "cap_mim_m3_1_w30_l2_c"


@pytest.mark.parametrize("w, l, name, words", [
    (1.99, 10.0, "w", "minimum of 2.0"),
    (10.0, 1.99, "l", "minimum of 2.0"),
    (30.01, 10.0, "w", "maximum of 30.0"),
    (10.0, 30.01, "l", "maximum of 30.0"),
    (9.845, 10.0, "w", "0.01 um grid"),
    (10.0, 10.005, "l", "0.01 um grid"),
])
def test_unit_just_past_a_limit(w, l, name, words):
    with pytest.raises(LayoutError, match=rf"^{name} .*{words}"):
        Device("cap_mim_m3_1", w, l)


@pytest.mark.parametrize("w", [None, "10", float("nan"), True])
def test_unit_garbled_width(w):
    with pytest.raises(LayoutError, match="^w "):
        Device("cap_mim_m3_1", w, 10.0)


def test_top_contact_is_a_stripe():
    assert Device("cap_mim_m3_1", 10.4, 10.0).coverage == 10
    assert Device("cap_mim_m3_1", 2.0, 2.0).coverage == 63
    assert "ccov 10" in Device("cap_mim_m3_1", 10.4, 10.0).gencell()

# ----------------------------------------------------------------------------
# Array parameters
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("value", [0.0, -0.2e-12, SMALLEST * 0.999])
def test_value_below_the_smallest_unit(value):
    with pytest.raises(LayoutError, match=r"^value .*below the minimum"):
        MimArray(value=value)


def test_value_above_the_largest_grid():
    assert MimArray(value=LARGEST * MAX_SIDE ** 2).units == MAX_SIDE ** 2
    with pytest.raises(LayoutError, match=r"^value .*above the maximum"):
        MimArray(value=LARGEST * MAX_SIDE ** 2 * 1.001)


def test_value_at_the_smallest_unit():
    array = MimArray(value=SMALLEST)
    assert (array.device.w, array.units) == (2.0, 1)


@pytest.mark.parametrize("value", [None, "0.2p", float("nan"), True])
def test_value_garbled(value):
    with pytest.raises(LayoutError):
        MimArray(value=value, rows=1, columns=1) if value is None else MimArray(value=value)


def test_value_for_a_given_grid():
    with pytest.raises(LayoutError, match=r"^value .*below the minimum"):
        MimArray(value=4 * SMALLEST * 0.999, rows=2, columns=2)
    with pytest.raises(LayoutError, match=r"^value .*above the maximum"):
        MimArray(value=4 * LARGEST * 1.001, rows=2, columns=2)
    assert MimArray(value=4 * LARGEST, rows=2, columns=2).device.w == 30.0


@pytest.mark.parametrize("name, rows, columns", [
    ("rows", 0, 1), ("columns", 1, 0), ("rows", -1, 2),
    ("rows", MAX_SIDE + 1, 1), ("columns", 1, MAX_SIDE + 1),
    ("rows", 1.5, 2), ("columns", 2, "3"),
])
def test_grid_just_past_a_limit(name, rows, columns):
    with pytest.raises(LayoutError, match=rf"^{name} "):
        MimArray(w=10.0, l=10.0, rows=rows, columns=columns)


def test_grid_at_its_limit():
    assert MimArray(w=2.0, l=2.0, rows=MAX_SIDE, columns=MAX_SIDE).units == MAX_SIDE ** 2


@pytest.mark.parametrize("arguments", [
    {"value": 1e-12, "w": 10.0, "l": 10.0, "rows": 1, "columns": 1},
    {"w": 10.0, "l": 10.0},
    {"w": 10.0, "rows": 1, "columns": 1},
    {"value": 1e-12, "rows": 2},
    {},
])
def test_parameters_that_do_not_fit(arguments):
    with pytest.raises(LayoutError):
        MimArray(**arguments)


def test_unit_size_past_its_limit():
    with pytest.raises(LayoutError, match=r"^w .*maximum of 30.0"):
        MimArray(w=30.01, l=10.0, rows=1, columns=1)
    with pytest.raises(LayoutError, match=r"^l .*minimum of 2.0"):
        MimArray(w=10.0, l=1.99, rows=1, columns=1)


@pytest.mark.parametrize("dummies", [1, "yes", None])
def test_dummies_garbled(dummies):
    with pytest.raises(LayoutError, match="^dummies "):
        MimArray(value=1e-12, dummies=dummies)


def test_bad_array_writes_no_layout(tmp_path, monkeypatch):
    def bad():
        MimArray(value=-1e-12)

    monkeypatch.setitem(cells.CELLS, "prim_bad", bad)
    with pytest.raises(LayoutError):
        cells.build(["prim_bad"], tmp_path)
    assert list(tmp_path.iterdir()) == []

# ----------------------------------------------------------------------------
# Arithmetic and the choice of grid
# ----------------------------------------------------------------------------


def test_unit_value_by_hand():
    # 9.815 um a side after the model's shrink of 25 nm
    area = 2.00e-15 * 9.815 ** 2
    perimeter = 0.19e-15 * 4 * 9.815
    assert unit_value(9.84, 9.84) == pytest.approx(area + perimeter, rel=1e-12)
    assert unit_value(9.84, 9.84) == pytest.approx(200.128e-15, abs=0.001e-15)


def test_unit_size_mode_is_nominal():
    array = MimArray(w=10.0, l=12.0, rows=2, columns=3)
    assert array.nominal() == pytest.approx(6 * unit_value(10.0, 12.0))
    assert array.requested == array.nominal()


@pytest.mark.parametrize("value, grid", [
    (0.2e-12, (1, 1)),
    (LARGEST, (1, 1)),
    (LARGEST * 1.0001, (1, 2)),
    (2 * LARGEST, (1, 2)),
    (2 * LARGEST * 1.0001, (2, 2)),
    (4 * LARGEST * 1.0001, (2, 3)),
    (6 * LARGEST * 1.0001, (3, 3)),
])
def test_smallest_grid_is_chosen(value, grid):
    array = MimArray(value=value)
    assert (array.rows, array.columns) == grid


@pytest.mark.parametrize("value", [0.0094e-12, 0.05e-12, 0.2e-12, 0.2013e-12, 1e-12, 4e-12, 17.3e-12])
def test_side_is_the_nearest_on_the_grid(value):
    array = MimArray(value=value)
    side, units = array.device.w, array.units
    miss = abs(units * unit_value(side, side) - value)
    for other in (side - 0.01, side + 0.01):
        if 2.0 <= other <= 30.0:
            assert miss <= abs(units * unit_value(other, other) - value)
    assert array.nominal() == pytest.approx(value, rel=0.005)


def test_kit_values_are_the_models():
    corner = KIT / "r+c" / "res_typical__cap_typical__lin.spice"
    shrink = KIT / "sky130_fd_pr__model__r+c.model.spice"
    for path in (corner, shrink):
        if not path.is_file():
            pytest.fail(f"no kit file at {path}")
    text = corner.read_text()
    area = re.search(r"camimc\s*=\s*([-+0-9.eE]+)", text)
    perimeter = re.search(r"cpmimc\s*=\s*([-+0-9.eE]+)", text)
    dw = re.search(r"m3_dw\s*=\s*([-+0-9.eE]+)u", shrink.read_text())
    assert area and perimeter and dw, "camimc, cpmimc or m3_dw not found"
    assert float(area.group(1)) == capacitor.AREA_CAP
    assert float(perimeter.group(1)) == capacitor.PERIMETER_CAP
    assert float(dw.group(1)) == capacitor.SIDE_SHRINK

# ----------------------------------------------------------------------------
# Test cell, schematic and testbench agree
# ----------------------------------------------------------------------------


def test_requested_values_in_the_testbench():
    text = (ROOT / "benches" / "capacitor_tb.sch").read_text()
    found = {f"C{index}": float(value)
             for index, value in re.findall(r"^let c(\d)_requested\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}
    assert found == cells.CAPACITORS
    arrays = cells.capacitor_arrays()
    assert {name: array.requested for name, array in arrays.items()} == cells.CAPACITORS


def test_schematic_sizes_are_the_layouts():
    text = (ROOT / "xschem" / "prim_capacitor.sch").read_text()
    found = {name: (float(w), float(l), int(units)) for name, w, l, units in
             re.findall(r"\{name=(C\d) model=cap_mim_m3_1 W=(\S+) L=(\S+) MF=(\d+)", text)}
    arrays = cells.capacitor_arrays()
    assert found == {name: (array.device.w, array.device.l, array.units) for name, array in arrays.items()}

# ----------------------------------------------------------------------------
# Probe and drawing
# ----------------------------------------------------------------------------


def fake_boxes(shapes):
    return lambda name: shapes.get(name, [])


def test_plates_read_back():
    cap = Rect(0.2, 0.2, 10.2, 10.2)
    plates = read_plates(Device("cap_mim_m3_1", 10.0, 10.0), fake_boxes({
        "capm": [cap], "m3": [Rect(0.0, 0.0, 11.86, 10.4)],
        "m4": [Rect(4.7, 0.395, 5.7, 10.005), Rect(11.36, 0.06, 11.84, 10.34)]}))
    assert plates["top"].x1 == 4.7 and plates["contact"].x1 == 11.36


@pytest.mark.parametrize("drop, extra", [
    ("capm", None),
    ("m3", None),
    ("m4", None),
    (None, ("m4", Rect(1.0, 1.0, 2.0, 2.0))),
    (None, ("capm", Rect(20.0, 0.2, 30.0, 10.2))),
])
def test_plates_garbled(drop, extra):
    shapes = {"capm": [Rect(0.2, 0.2, 10.2, 10.2)], "m3": [Rect(0.0, 0.0, 11.86, 10.4)],
              "m4": [Rect(4.7, 0.395, 5.7, 10.005), Rect(11.36, 0.06, 11.84, 10.34)]}
    if drop:
        shapes[drop] = []
    if extra:
        shapes[extra[0]] = shapes[extra[0]] + [extra[1]]
    with pytest.raises(MagicError):
        read_plates(Device("cap_mim_m3_1", 10.0, 10.0), fake_boxes(shapes))


def test_probe_of_a_unit(tmp_path):
    import klayout.db as kdb

    device = Device("cap_mim_m3_1", 4.0, 6.0)
    footprint = probe([device], tmp_path / "probe")[device.key()]
    cap, top, bottom = (footprint.terminals[name] for name in ("cap", "top", "bottom"))
    assert (cap.width, cap.height) == pytest.approx((4.0, 6.0))
    assert cap.x1 < top.x1 < top.x2 < cap.x2
    assert bottom.x1 <= cap.x1 - 0.14 and bottom.y1 <= cap.y1 - 0.14

    # placed elsewhere, the plate moves with the box
    script = Script("moved")
    placed = script.place(device, footprint, 10.0, 5.0)
    gds = tmp_path / "moved.gds"
    run_magic(script.tcl(str(gds)), tmp_path, "moved")
    layout = kdb.Layout()
    layout.read(str(gds))
    plates = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(89, 44))).merged()
    boxes = [tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
             for b in (p.bbox() for p in plates.each())]
    rect = placed["cap"]
    assert boxes == [(rect.x1, rect.y1, rect.x2, rect.y2)]


def painted(script, layer):
    rects = []
    for box, paint in zip(script.lines, script.lines[1:]):
        if paint == f"paint {layer}" and box.startswith("box "):
            rects.append(Rect(*(float(v.removesuffix("um")) for v in box.split()[1:])))
    return rects


def gap(a, b):
    dx = max(a.x1 - b.x2, b.x1 - a.x2, 0.0)
    dy = max(a.y1 - b.y2, b.y1 - a.y2, 0.0)
    return math.hypot(dx, dy)


@pytest.mark.parametrize("dummies", [False, True])
def test_drawn_grid(tmp_path, dummies):
    array = MimArray(w=2.0, l=3.0, rows=2, columns=3, dummies=dummies)
    footprints = probe(array.devices(), tmp_path / "probe")
    footprint = footprints[array.device.key()]
    script = Script("grid")
    pins = array.draw(script, footprints, 5.0, 7.0)

    ring = 2 if dummies else 0
    units = [footprint.at(x, y)["cap"] for _, x, y in script.placements]
    assert len(units) == (2 + ring) * (3 + ring)
    assert (pins["bbox"].x1, pins["bbox"].y1) == (5.0, 7.0)

    # the pad on metal3 keeps clear of every plate, the strip lies below them
    assert min(gap(pins["top"], cap) for cap in units) >= capacitor.CAP_CLEARANCE
    assert all(pins["bottom"].y2 <= cap.y1 - 0.14 for cap in units)
    assert all(pins["bbox"].x1 <= cap.x1 and cap.x2 <= pins["bbox"].x2 for cap in units)

    # one metal4 strap for each row of live units, shorts only on dummies
    straps = [r for r in painted(script, "metal4") if r.x1 == pins["top"].x1 and r.height < 1]
    assert len(straps) == 2
    shorts = [r for r in painted(script, "metal4") if r.height == capacitor.SHORT]
    assert len(shorts) == (2 + ring) * (3 + ring) - 6 if dummies else not shorts

# ----------------------------------------------------------------------------
# Testbench on stand-in arrays
# ----------------------------------------------------------------------------

STANDIN = """\
.subckt prim_capacitor C1T C1B C2T C2B
C1 C1T C1B {c1_standin}
C2 C2T C2B {c2_standin}
Csub1 C1T 0 {substrate}
Csub2 C1B 0 {substrate}
Csub3 C2T 0 {substrate}
Csub4 C2B 0 {substrate}
Ccross C1B C2T {cross}
.ends
"""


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
def value_row():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "capacitor_value")
    assert row["figure"] == "capacitor.error_pct"
    return row["max"]


def bench(folder, netlist, c1=0.2e-12, c2=1.0e-12, substrate=5e-15, cross=0.0, standin=STANDIN):
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    title, body = netlist.split("\n", 1)
    body, copies = re.subn(r"^\.subckt prim_capacitor\b.*?^\.ends\b[^\n]*\n", "", body, flags=re.S | re.M)
    assert copies == 1, f"{copies} copies of prim_capacitor in {TESTBENCH}"
    body = body.replace("$ROOT", str(ROOT))
    parameters = f".param c1_standin={c1} c2_standin={c2} substrate={substrate} cross={cross}\n"
    (folder / "run.sp").write_text(f"{title}\n{parameters}{standin}{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return result


def figures(result):
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for name, value in FIGURE.findall(result.stdout):
        values.setdefault(name, []).append(float(value))
    return values


def test_exact_arrays(tmp_path, netlist):
    values = figures(bench(tmp_path, netlist))
    assert values["c1_f"] == [pytest.approx(0.2e-12, rel=1e-4)]
    assert values["c2_f"] == [pytest.approx(1.0e-12, rel=1e-4)]
    assert values["error_pct"] == [pytest.approx(0, abs=0.01)] * 2
    assert values["c1_charge_f"] == [pytest.approx(0.2e-12, rel=2e-3)]
    assert values["c2_charge_f"] == [pytest.approx(1.0e-12, rel=2e-3)]
    assert len(values["cpu_s"]) == 1 and values["cpu_s"][0] >= 0


@pytest.mark.parametrize("c1_scale, c2_scale", [(1.051, 0.995), (0.995, 1.051), (0.949, 1.049), (1.049, 0.949)])
def test_error_just_past_the_row(tmp_path, netlist, value_row, c1_scale, c2_scale):
    values = figures(bench(tmp_path, netlist, c1=0.2e-12 * c1_scale, c2=1.0e-12 * c2_scale))
    expected = [100 * abs(c1_scale - 1), 100 * abs(c2_scale - 1)]
    assert values["error_pct"] == [pytest.approx(e, abs=0.01) for e in expected]
    assert [e > value_row for e in values["error_pct"]] == [e > value_row for e in expected]


def test_substrate_and_crosstalk_stay_out(tmp_path, netlist):
    values = figures(bench(tmp_path, netlist, substrate=200e-15, cross=50e-15))
    assert values["c1_f"] == [pytest.approx(0.2e-12, rel=1e-4)]
    assert values["c2_f"] == [pytest.approx(1.0e-12, rel=1e-4)]


def test_open_plate_fails_the_row(tmp_path, netlist, value_row):
    values = figures(bench(tmp_path, netlist, standin=STANDIN.replace("C1 C1T C1B", "C1 C1T nowhere")))
    assert values["c1_f"][0] < 1e-18
    assert values["error_pct"][0] > value_row


def test_missing_array_stops_ngspice(tmp_path, netlist):
    result = bench(tmp_path, netlist, standin="")
    assert result.returncode != 0
    assert "unknown subckt" in result.stdout + result.stderr
    assert "c1_f =" not in result.stdout
