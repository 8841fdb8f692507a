# ============================================================================
# test_primitives.py  parameter limits and the Magic runner
# ============================================================================

import pytest

from thinring import cells
from thinring.magic import Device, LayoutError, MagicError, Rect, Script, is_error, probe, run_magic
from thinring.primitives.guard_ring import GuardRing
from thinring.primitives.latch import LatchPair
from thinring.primitives.resistor import Serpentine
from thinring.primitives.switch import InjectionSwitch
from thinring.route import FacingRows, Slot, TwoRows

# ----------------------------------------------------------------------------
# Device limits
# ----------------------------------------------------------------------------


def test_device_at_the_kit_minimum():
    assert Device("nfet_01v8", 0.42, 0.15).w == 0.42
    assert Device("pfet_01v8", 0.42, 0.15).l == 0.15


@pytest.mark.parametrize("w, l, name", [
    (0.415, 0.15, "w"),
    (0.42, 0.145, "l"),
    (0.4225, 0.15, "w"),
    (0.42, 0.1525, "l"),
    (-1.0, 0.15, "w"),
    (0.42, 0.0, "l"),
])
def test_device_just_past_a_limit(w, l, name):
    with pytest.raises(LayoutError, match=rf"^{name} "):
        Device("nfet_01v8", w, l)


def test_low_threshold_pfet_length_limit():
    assert Device("pfet_01v8_lvt", 0.42, 0.35).l == 0.35
    with pytest.raises(LayoutError, match=r"^l = 0.345 is below the minimum of 0.35 um"):
        Device("pfet_01v8_lvt", 0.42, 0.345)


@pytest.mark.parametrize("w", [None, "1.0", float("nan"), float("inf"), True])
def test_device_garbled_width(w):
    with pytest.raises(LayoutError, match="^w "):
        Device("pfet_01v8", w, 0.15)


def test_unknown_device():
    with pytest.raises(LayoutError, match="nokit_nfet"):
        Device("nokit_nfet", 1.0, 0.15)


def test_resistor_width_is_fixed():
    with pytest.raises(LayoutError, match="^w "):
        Device("res_xhigh_po_0p35", 0.69, 10.0)
    with pytest.raises(LayoutError, match="^l "):
        Device("res_xhigh_po_0p35", 0.35, 0.495)


def test_gate_side():
    with pytest.raises(LayoutError, match="^gate "):
        Device("nfet_01v8", 1.0, 0.15, "left")

# ----------------------------------------------------------------------------
# Primitive parameters
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", None])
def test_switch_fingers(fingers):
    with pytest.raises(LayoutError, match="^fingers "):
        InjectionSwitch(w=1.0, l=0.15, fingers=fingers)


def test_switch_width_below_minimum():
    with pytest.raises(LayoutError, match="^w "):
        InjectionSwitch(w=0.415, l=0.15, fingers=2)


@pytest.mark.parametrize("segments", [0, -2, 2.0, None])
def test_serpentine_segments(segments):
    with pytest.raises(LayoutError, match="^segments "):
        Serpentine(segments, 10.0)


def test_serpentine_limits():
    assert Serpentine(1, 0.51).segments == 1
    with pytest.raises(LayoutError, match="^l "):
        Serpentine(4, 0.5)
    with pytest.raises(LayoutError, match="nokit_res"):
        Serpentine(4, 10.0, model="nokit_res")


def test_latch_lengths():
    with pytest.raises(LayoutError, match="^l "):
        LatchPair(nmos_l=0.145)
    with pytest.raises(LayoutError, match="^w "):
        LatchPair(pmos_w=0.4)


def test_guard_ring_limits():
    box = Rect(0.0, 0.0, 2.0, 2.0)
    assert GuardRing(box, "p", 0.41).width == 0.41
    with pytest.raises(LayoutError, match="^width "):
        GuardRing(box, "p", 0.405)
    with pytest.raises(LayoutError, match="^tap "):
        GuardRing(box, "x")
    with pytest.raises(LayoutError, match="enclosed.x2"):
        GuardRing(Rect(0.0, 0.0, 2.0012, 2.0))
    with pytest.raises(LayoutError, match="^enclosed "):
        GuardRing((0, 0, 2, 2))


def test_negative_rectangle():
    with pytest.raises(LayoutError):
        Rect(1.0, 0.0, 0.5, 1.0)


def test_bad_cell_writes_no_layout(tmp_path, monkeypatch):
    def bad():
        InjectionSwitch(w=1.0, l=0.15, fingers=0)

    monkeypatch.setitem(cells.CELLS, "prim_bad", bad)
    with pytest.raises(LayoutError):
        cells.build(["prim_bad"], tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_unknown_cell(tmp_path):
    with pytest.raises(LayoutError, match="prim_nothing"):
        cells.build(["prim_nothing"], tmp_path)

# ----------------------------------------------------------------------------
# Placement checks
# ----------------------------------------------------------------------------


def draw_inverter(pmos_drain, nmos_drain, inner):
    """An inverter's two devices in rows, with the drains on the given nets."""
    nmos = Device("nfet_01v8", 1.0, 0.15, "bottom")
    pmos = Device("pfet_01v8", 1.0, 0.15, "top")
    rows = TwoRows([Slot("p", pmos, {"s": "VDD", "d": pmos_drain, "g": "A"})],
                   [Slot("n", nmos, {"s": "VSS", "d": nmos_drain, "g": "A"})],
                   inner=inner, top=["A"], bottom=["A"])
    rows.draw(Script("t"), probe([nmos, pmos]))


def test_net_without_track():
    with pytest.raises(LayoutError, match="net Y has no track"):
        draw_inverter("Y", "Y", ["VSS", "VDD"])


def test_crossing_spurs_are_refused():
    # the NMOS drain climbs to Y above the PMOS drain's landing on Z
    with pytest.raises(LayoutError, match="spurs of"):
        draw_inverter("Z", "Y", ["VSS", "Z", "Y", "VDD"])


def test_stacked_spurs_pass():
    draw_inverter("Y", "Z", ["VSS", "Z", "Y", "VDD"])


def test_channel_lists_a_net_once():
    with pytest.raises(LayoutError, match="lists Y more than once"):
        draw_inverter("Y", "Y", ["VSS", "Y", "Y", "VDD"])


# ----------------------------------------------------------------------------
# Facing rows
# ----------------------------------------------------------------------------

FACING_PMOS = Device("pfet_01v8", 0.42, 0.15, "bottom")
FACING_NMOS = Device("nfet_01v8", 0.42, 0.15, "top")


def facing(columns, ports=(), joined=()):
    """Facing rows of (pmos nets, nmos nets, gate) columns, placed, routed and drawn."""
    rows = FacingRows([(Slot(f"p{index}", FACING_PMOS, {"s": p[0], "d": p[1], "g": gate}),
                        Slot(f"n{index}", FACING_NMOS, {"s": n[0], "d": n[1], "g": gate}))
                       for index, (p, n, gate) in enumerate(columns)])
    rows.place(probe([FACING_PMOS, FACING_NMOS]))
    rows.route(ports, joined)
    rows.draw(Script("t"))
    return rows


@pytest.mark.parametrize("gap, bad", [(0.2, False), (0.195, True), (0.2025, True), ("0.2", True)])
def test_facing_device_gap(gap, bad):
    column = (Slot("p", FACING_PMOS, {"s": "VDD", "d": "Y", "g": "A"}),
              Slot("n", FACING_NMOS, {"s": "VSS", "d": "Y", "g": "A"}))
    if bad:
        with pytest.raises(LayoutError, match="^gap "):
            FacingRows([column], gap=gap)
    else:
        assert FacingRows([column], gap=gap).gap == gap


def test_facing_inverter_chain():
    rows = facing([(("VDD", "Y"), ("VSS", "Y"), "A"), (("VDD", "Z"), ("VSS", "Z"), "Y")])
    assert sorted(link.net for link in rows.links) == ["Y", "Z"]
    assert sorted(rows.tracks) == [("middle", "Y")]
    assert rows.bridges == []


def test_facing_bridges_and_an_outer_track():
    rows = facing([(("VDD", "Y"), ("VSS", "M"), "A"), (("Y", "VDD"), ("M", "VSS"), "B"),
                   (("VDD", "Y"), ("VSS", "VSS"), "C")])
    assert sorted(net for net, _, _ in rows.bridges) == ["M", "Y"]
    assert sorted(rows.tracks) == [("top", "Y")]


def test_facing_net_left_in_pieces():
    with pytest.raises(LayoutError, match="net Y is left in 2 pieces"):
        facing([(("VDD", "Y"), ("Y", "VSS"), "A")])


def test_facing_joined_net_is_left_to_the_caller():
    columns = [(("VDD", "Y"), ("VSS", "Y"), "A"), (("VDD", "Y"), ("VSS", "Y"), "A")]
    assert ("middle", "A") in facing(columns).tracks
    assert ("middle", "A") not in facing(columns, joined=["A"]).tracks


@pytest.mark.parametrize("pmos_gate, nmos_gate, message", [
    ("top", "top", "needs its gate at the bottom"),
    ("bottom", "bottom", "needs its gate on top"),
])
def test_facing_gate_sides(pmos_gate, nmos_gate, message):
    pmos = Slot("p", Device("pfet_01v8", 0.42, 0.15, pmos_gate), {"s": "VDD", "d": "Y", "g": "A"})
    nmos = Slot("n", Device("nfet_01v8", 0.42, 0.15, nmos_gate), {"s": "VSS", "d": "Y", "g": "A"})
    with pytest.raises(LayoutError, match=message):
        FacingRows([(pmos, nmos)])


def test_facing_column_of_two_gate_nets():
    pmos = Slot("p", FACING_PMOS, {"s": "VDD", "d": "Y", "g": "A"})
    nmos = Slot("n", FACING_NMOS, {"s": "VSS", "d": "Y", "g": "B"})
    with pytest.raises(LayoutError, match="share a column but not a gate net"):
        FacingRows([(pmos, nmos)])


@pytest.mark.parametrize("space, bad", [(0.14, False), (0.135, True), (0.0, True), (-0.1, True)])
def test_facing_metal1_spacing(space, bad):
    rows = FacingRows([])
    a, b = ("P", Rect(0.0, 0.0, 0.2, 1.0)), ("Q", Rect(round(0.2 + space, 3), 0.5, round(0.4 + space, 3), 2.0))
    for shapes in ([a, b], [b, a]):
        rows.metal1 = shapes
        if bad:
            with pytest.raises(LayoutError, match="metal1 of [PQ] and [PQ]"):
                rows._check_metal1()
        else:
            rows._check_metal1()
    rows.metal1 = [a, ("P", b[1])]
    rows._check_metal1()


def single(entries, middle=(), ports=()):
    """Facing rows of (row, left, right, gate) single devices or full columns, routed and drawn."""
    columns = []
    for index, entry in enumerate(entries):
        if entry[0] == "pn":
            _, left, right, gate = entry
            columns.append((Slot(f"p{index}", FACING_PMOS, {"s": left, "d": right, "g": gate}),
                            Slot(f"n{index}", FACING_NMOS, {"s": left.replace("VDD", "VSS"),
                                                            "d": right.replace("VDD", "VSS"), "g": gate})))
            continue
        row, left, right, gate = entry
        device = FACING_PMOS if row == "p" else FACING_NMOS
        slot = Slot(f"{row}{index}", device, {"s": left, "d": right, "g": gate})
        columns.append((slot, None) if row == "p" else (None, slot))
    rows = FacingRows(columns, gap=0.4)
    rows.place(probe([FACING_PMOS, FACING_NMOS]))
    rows.route(ports, middle=middle)
    rows.draw(Script("t"))
    return rows


def test_facing_single_devices_reach_the_middle():
    # an inverter whose output is loaded by an N-only switch and read by a P-only gate
    rows = single([("pn", "VDD", "Y", "A"), ("n", "VSS", "Y", "G"), ("p", "VDD", "Q", "Y")],
                  ports=[("middle", "G", 0.0), ("top", "Q", 10.0)])
    half = [link for link in rows.links if len(link.stripes) == 1]
    assert [(link.net, link.stripes) for link in half] == [("Y", [("n", 1, "d")])]
    track = rows.tracks[("middle", "Y")]
    assert half[0].rect.y2 >= track.cy > half[0].rect.y1
    assert track.x1 < half[0].rect.x1 and track.x2 > rows.gate_x[2]
    assert ("middle", "G") in rows.tracks and ("top", "Q") in rows.tracks


def test_facing_column_needs_a_device():
    with pytest.raises(LayoutError, match="at least one device"):
        FacingRows([(None, None)])


CHAIN = [("pn", "VDD", "Y", "A"), ("pn", "Y", "VDD", "A"), ("pn", "VDD", "Z", "Y"), ("pn", "Z", "VDD", "Y")]


def test_facing_middle_levels_in_order():
    free = single(CHAIN)
    assert free.track_y[("middle", "A")] < free.track_y[("middle", "Y")]
    ordered = single(CHAIN, middle=[["Y"], [], ["A"]])
    assert ordered.track_y[("middle", "A")] - ordered.track_y[("middle", "Y")] == pytest.approx(1.12)


def bridge_metal(tall_left):
    """P-only pair of unequal widths joined on net P; returns both stripes and the metal1 of P."""
    tall, short = Device("pfet_01v8", 1.0, 2.0, "bottom"), FACING_PMOS
    devices = [tall, short] if tall_left else [short, tall]
    nets = [{"s": "VDD", "d": "P", "g": "A"}, {"s": "P", "d": "VDD", "g": "A"}]
    rows = FacingRows([(Slot(f"p{index}", device, net), None) for index, (device, net) in enumerate(zip(devices, nets))]
                      + [(None, Slot("n", FACING_NMOS, {"s": "VSS", "d": "VSS", "g": "A"}))])
    rows.place(probe([tall, short, FACING_NMOS]))
    rows.route()
    rows.draw(Script("t"))
    return rows.placed[0]["p"]["d"], rows.placed[1]["p"]["s"], [rect for net, rect in rows.metal1 if net == "P"]


@pytest.mark.parametrize("tall_left", [True, False])
def test_facing_bridge_of_unequal_stripes(tall_left):
    left, right, metal = bridge_metal(tall_left)
    assert left.y2 != right.y2
    bridge = max(metal, key=lambda rect: rect.width)
    assert bridge.x1 <= left.x1 and bridge.x2 >= right.x2
    for stripe in (left, right):
        # the stripe, any run-on of it and the bridge form one column of metal1
        column = [rect for rect in metal if rect.x1 <= stripe.cx <= rect.x2]
        top = stripe.y2
        for rect in sorted(column, key=lambda rect: rect.y1):
            if rect.y1 <= top + 1e-9:
                top = max(top, rect.y2)
        assert top >= bridge.y2


def test_facing_middle_level_overfull():
    with pytest.raises(LayoutError, match="does not fit on middle level 0"):
        single(CHAIN, middle=[["Y", "A"]])

# ----------------------------------------------------------------------------
# Magic runner
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("line, bad", [
    ("Error parsing \"x.tcl\": invalid command name \"pain\"", True),
    ("invalid command name \"pain\"", True),
    ("Generating output for cell prim_switch", False),
    ("Loading \"x.tcl\" from command line.", False),
])
def test_error_lines(line, bad):
    assert is_error(line) is bad


def test_magic_error_names_the_log(tmp_path):
    with pytest.raises(MagicError, match=r"log .*broken\.log"):
        run_magic("pain metal1\nquit -noprompt\n", tmp_path, "broken")


def test_magic_missing(tmp_path, monkeypatch):
    monkeypatch.setattr("shutil.which", lambda name: None)
    with pytest.raises(MagicError, match="not on PATH"):
        run_magic("quit -noprompt\n", tmp_path, "none")


def test_kit_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(MagicError, match="nokit"):
        run_magic("quit -noprompt\n", tmp_path, "nokit")


def test_low_threshold_pfet_is_drawn(tmp_path):
    import klayout.db as kdb

    device = Device("pfet_01v8_lvt", 0.62, 5.0, "top")
    footprint = probe([device], tmp_path / "probe")[device.key()]
    assert round(footprint.terminals["active"].height, 3) == 0.62
    assert round(footprint.terminals["active"].width, 3) == 5.58
    gds = next((tmp_path / "probe").glob("pfet_01v8_lvt_*.gds"))
    layout = kdb.Layout()
    layout.read(str(gds))
    lvtn = layout.find_layer(125, 44)
    assert lvtn is not None and not layout.top_cell().bbox_per_layer(lvtn).empty()


def test_probe_moves_with_the_box(tmp_path):
    import klayout.db as kdb

    device = Device("nfet_01v8", 1.0, 0.15, "top")
    footprint = probe([device], tmp_path / "probe")[device.key()]
    script = Script("moved")
    placed = script.place(device, footprint, 10.0, 5.0)
    gds = tmp_path / "moved.gds"
    run_magic(script.tcl(str(gds)), tmp_path, "moved")
    layout = kdb.Layout()
    layout.read(str(gds))
    metal = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(68, 20))).merged()
    boxes = {tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
             for b in (p.bbox() for p in metal.each())}
    for name in ("s", "d", "g"):
        rect = placed[name]
        assert (rect.x1, rect.y1, rect.x2, rect.y2) in boxes
