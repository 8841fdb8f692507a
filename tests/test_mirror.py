# ============================================================================
# test_mirror.py  current mirror limits, pins and test cell
# ============================================================================

import re
from pathlib import Path

import pytest

from thinring import cells
from thinring.magic import LayoutError, Rect, Script, probe
from thinring.primitives import mirror
from thinring.primitives.mirror import CurrentMirror

ROOT = Path(__file__).resolve().parent.parent

# Test cell unit, as in thinring/cells.py
UNIT = dict(model="nfet_01v8", w=1.0, l=8.0)

# Charge pump mirror of six series segments
PUMP = dict(w=0.8, l=10.0, ratio=(5, 1, 1), pattern="AABACAA", fingers=1, segments=6, sources=("B", "C"))


def build(**changes):
    arguments = dict(UNIT, ratio=(1, 4), pattern="BBABBBBABB", fingers=2)
    arguments.update(changes)
    return CurrentMirror(**arguments)

# ----------------------------------------------------------------------------
# Accepted parameters
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("changes", [
    {},
    dict(ratio=(1, 1), pattern="ABBA", fingers=2),
    dict(ratio=(6, 1, 1), pattern="AACAABAA/AABAACAA", fingers=2),
    dict(ratio=(1, 1, 1, 1), pattern="ABCD/DCBA", fingers=2, w=1.24),
    dict(model="pfet_01v8", ratio=(1, 2), pattern="BAB", fingers=1),
    dict(dummies=4),
    dict(guard=False, diode=False),
    dict(sources=("B",)),
    dict(segments=8),
    PUMP,
    dict(PUMP, model="pfet_01v8", ratio=(1, 1), pattern="ABBA", fingers=2, sources=("A", "B")),
    dict(ratio=(6, 1, 1), pattern="AACAABAA/AABAACAA", segments=3, sources=("B", "C"), w=0.78),
])
def test_good_mirror(changes):
    assert build(**changes).count() > 0


def test_letter_counts():
    assert build().count() == 12
    assert build(ratio=(6, 1, 1), pattern="AACAABAA/AABAACAA", dummies=2).count() == 24
    with pytest.raises(LayoutError, match=r"^pattern holds 9 fingers of B, the ratio asks for 4 x 2 = 8"):
        build(pattern="BBABBBBABBB")
    with pytest.raises(LayoutError, match=r"^pattern holds 7 fingers of B, the ratio asks for 4 x 2 = 8"):
        build(pattern="BABBBBABB")
    with pytest.raises(LayoutError, match=r"^pattern holds 1 fingers of A, the ratio asks for 1 x 2 = 2"):
        build(pattern="BBABBBBBBB")
    with pytest.raises(LayoutError, match=r"^pattern holds 2 fingers of A, the ratio asks for 1 x 1 = 1"):
        build(fingers=1)

# ----------------------------------------------------------------------------
# Refusals, each just past its limit
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("model", ["pfet_01v8_lvt", "nfet", "res_xhigh_po_0p35", None])
def test_model(model):
    with pytest.raises(LayoutError, match="^model "):
        build(model=model)


@pytest.mark.parametrize("changes, name", [
    (dict(w=0.415), "w"),
    (dict(w=1.0025), "w"),
    (dict(l=0.145), "l"),
    (dict(l="8"), "l"),
])
def test_unit(changes, name):
    with pytest.raises(LayoutError, match=rf"^{name} "):
        build(**changes)


@pytest.mark.parametrize("ratio, pattern", [
    ((4,), "BBBB"),
    ((1, 1, 1, 1, 1), "ABCDE"),
    ((1, 0), "A"),
    ((1, -4), "A"),
    ((1, 4.0), "ABBBB"),
    ((1, True), "AB"),
    ((1, "4"), "ABBBB"),
    ("14", "ABBBB"),
    ([], ""),
])
def test_ratio(ratio, pattern):
    with pytest.raises(LayoutError, match="^ratio "):
        build(ratio=ratio, pattern=pattern, fingers=1)


@pytest.mark.parametrize("pattern, message", [
    ("", "^pattern must be"),
    (None, "^pattern must be"),
    ("BBABBBBABB/", "^pattern row 2 is empty"),
    ("/BBABBBBABB", "^pattern row 1 is empty"),
    ("BBABB//BBABB", "^pattern row 2 is empty"),
    ("BBABBB/BABB", "^pattern rows differ in length: 6, 4"),
    ("BBABBBBABE", "^pattern holds 'E'"),
    ("BBABBBBABC", "^pattern holds 'C', which is not a branch of AB"),
    ("BBABBBBABb", "^pattern holds 'b'"),
    ("BBAB BBABB", "^pattern holds ' '"),
])
def test_pattern(pattern, message):
    with pytest.raises(LayoutError, match=message):
        build(pattern=pattern)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", None, True])
def test_fingers(fingers):
    with pytest.raises(LayoutError, match="^fingers "):
        build(fingers=fingers)


@pytest.mark.parametrize("dummies, message", [
    (0, "^dummies = 0 is below the minimum of 1"),
    (5, "^dummies = 5 is above the maximum of 4"),
    (1.0, "^dummies must be a whole number"),
    (None, "^dummies must be a whole number"),
])
def test_dummies(dummies, message):
    with pytest.raises(LayoutError, match=message):
        build(dummies=dummies)


@pytest.mark.parametrize("segments, message", [
    (0, "^segments = 0 is below the minimum of 1"),
    (9, "^segments = 9 is above the maximum of 8"),
    (2.0, "^segments must be a whole number"),
    ("2", "^segments must be a whole number"),
    (True, "^segments must be a whole number"),
    (None, "^segments must be a whole number"),
])
def test_segments(segments, message):
    with pytest.raises(LayoutError, match=message):
        build(segments=segments)


@pytest.mark.parametrize("sources, message", [
    (("C",), "^sources holds 'C', which is not a branch of AB"),
    (("b",), "^sources holds 'b'"),
    (("B", "B"), "^sources lists a letter twice"),
    ("B", "^sources must be a tuple"),
    ((None,), "^sources holds None"),
])
def test_sources(sources, message):
    with pytest.raises(LayoutError, match=message):
        build(sources=sources)


@pytest.mark.parametrize("name", ["guard", "diode"])
def test_switches_are_booleans(name):
    with pytest.raises(LayoutError, match=rf"^{name} must be True or False"):
        build(**{name: 1})


@pytest.mark.parametrize("changes, tracks, least", [
    (dict(diode=False), 2, 0.78),
    (dict(sources=("B",)), 2, 0.78),
    (dict(sources=("A", "B")), 3, 1.24),
    (dict(ratio=(1, 1, 1, 1), pattern="ABCD", fingers=1, diode=False), 4, 1.70),
])
def test_width_for_the_tracks(changes, tracks, least):
    assert build(w=least, **changes).count() > 0
    with pytest.raises(LayoutError, match=rf"^w = {least - 0.005:g} is too narrow for {tracks} metal2 tracks"):
        build(w=round(least - 0.005, 3), **changes)


@pytest.mark.parametrize("changes, tracks, least", [
    (dict(sources=("A", "B")), 2, 0.78),
    (dict(sources=("A", "B"), diode=False), 2, 0.78),
    (dict(ratio=(1, 1, 1, 1), pattern="ABCD", fingers=1, diode=False, sources=("A",)), 4, 1.70),
    (dict(ratio=(1, 1, 1), pattern="ABC", fingers=1, sources=("A", "B", "C")), 3, 1.24),
])
def test_width_for_the_tracks_of_segments(changes, tracks, least):
    assert build(w=least, segments=2, **changes).count() > 0
    with pytest.raises(LayoutError, match=rf"^w = {least - 0.005:g} is too narrow for {tracks} metal2 tracks"
                                          rf".* at least {least:g} um"):
        build(w=round(least - 0.005, 3), segments=2, **changes)


def test_segments_split_the_tracks():
    with pytest.raises(LayoutError, match=r"for 3 metal2 tracks"):
        build(w=0.78, sources=("A", "B"))
    assert build(w=0.78, sources=("A", "B"), segments=2).count() == 12


def test_one_track_fits_the_least_width():
    assert build(w=0.42).count() == 12


def test_bad_mirror_writes_no_layout(tmp_path, monkeypatch):
    def bad():
        build(dummies=0)

    monkeypatch.setitem(cells.CELLS, "prim_bad", bad)
    with pytest.raises(LayoutError):
        cells.build(["prim_bad"], tmp_path)
    assert list(tmp_path.iterdir()) == []

# ----------------------------------------------------------------------------
# Drawn mirrors
# ----------------------------------------------------------------------------


def painted(script):
    """Rectangles painted on each layer, in the order drawn."""
    shapes, box = {}, None
    for line in script.lines:
        if line.startswith("box "):
            box = Rect(*(float(v[:-2]) for v in line.split()[1:]))
        elif line.startswith("paint "):
            shapes.setdefault(line.split()[1], []).append(box)
    return shapes


def blocked(shapes, pin, corridor):
    """Shapes that cross the corridor and are not part of the pin."""
    inside = pin.grown(0.001)
    return [r for r in shapes
            if r.x1 < corridor.x2 and r.x2 > corridor.x1 and r.y1 < corridor.y2 and r.y2 > corridor.y1
            and not (r.x1 >= inside.x1 and r.x2 <= inside.x2 and r.y1 >= inside.y1 and r.y2 <= inside.y2)]


def corridor(pin, bbox, side):
    return {"top": Rect(pin.x1, pin.y2, pin.x2, bbox.y2), "bottom": Rect(pin.x1, bbox.y1, pin.x2, pin.y1),
            "left": Rect(bbox.x1, pin.y1, pin.x1, pin.y2), "right": Rect(pin.x2, pin.y1, bbox.x2, pin.y2)}[side]


def draw(mirror_, x=0.0, y=0.0):
    script = Script("t")
    pins = mirror_.draw(script, probe(mirror_.devices()), x, y)
    return script, pins


@pytest.mark.parametrize("changes, layers", [
    ({}, {"g": ("metal1", "top"), "s": ("metal1", "bottom"), "d": ("metal2", "left")}),
    (dict(sources=("A", "B"), guard=False, w=1.24),
     {"g": ("metal1", "top"), "s": ("metal1", "bottom"), "d": ("metal2", "right"),
      "sources": ("metal2", "left")}),
    (dict(ratio=(6, 1, 1), pattern="AACAABAA/AABAACAA", sources=("B", "C"), w=2.0),
     {"g": ("metal2", "top"), "s": ("metal1", "left"), "d": ("metal3", "bottom"),
      "sources": ("metal3", "top")}),
    (PUMP, {"g": ("metal2", "top"), "s": ("metal1", "left"), "d": ("metal3", "bottom"),
            "sources": ("metal3", "top")}),
    (dict(PUMP, model="pfet_01v8", ratio=(1, 1), pattern="AB/BA", fingers=2, segments=2, sources=("A", "B")),
     {"g": ("metal2", "bottom"), "s": ("metal1", "left"), "d": ("metal3", "top"),
      "sources": ("metal3", "bottom")}),
])
def test_pins_are_free_towards_an_edge(changes, layers):
    mirror_ = build(**changes)
    script, pins = draw(mirror_)
    shapes = painted(script)
    for key, (layer, side) in layers.items():
        rects = pins[key].values() if isinstance(pins[key], dict) else [pins[key]]
        for pin in rects:
            if pin is pins["g"] and key == "d":
                continue
            assert pin.snapped() in [r.snapped() for r in shapes[layer]], (key, pin)
            assert not blocked(shapes[layer], pin, corridor(pin, pins["bbox"], side)), (key, pin)


def test_lower_left_corner_and_ring():
    mirror_ = build()
    _, pins = draw(mirror_, 3.0, -2.0)
    assert (pins["bbox"].x1, pins["bbox"].y1) == pytest.approx((3.0, -2.0))
    assert pins["ring"].tap == "p" and pins["ring"].outer == pins["bbox"]
    assert draw(build(model="pfet_01v8", ratio=(1, 2), pattern="BAB", fingers=1))[1]["ring"].tap == "n"
    _, pins = draw(build(guard=False), 1.0, 1.0)
    assert pins["ring"] is None and (pins["bbox"].x1, pins["bbox"].y1) == pytest.approx((1.0, 1.0))


@pytest.mark.parametrize("changes", [dict(w=2.0), dict(w=0.8, segments=4)])
def test_one_pin_per_net_over_rows(changes):
    _, pins = draw(build(ratio=(6, 1, 1), pattern="AACAABAA/AABAACAA", sources=("B", "C"), **changes))
    assert sorted(pins["d"]) == ["A", "B", "C"] and sorted(pins["sources"]) == ["B", "C"]
    assert pins["d"]["A"] == pins["g"]


def test_tracks_keep_to_their_vias():
    pattern = "ABBBBABBBB"
    mirror_ = build(pattern=pattern)
    _, pins = draw(mirror_)
    footprint = probe(mirror_.devices())[mirror_.device.key()]
    pitch = footprint.terminals["active"].width + mirror.FINGER_GAP
    span = pattern.rindex("B") - pattern.index("B")
    assert pins["d"]["B"].width == pytest.approx(span * pitch + 0.26, abs=0.006)


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8"])
def test_rows_keep_their_gap(model):
    script, _ = draw(build(model=model, w=1.0, l=0.15, ratio=(1, 1), pattern="AB/BA", guard=False, diode=False))
    metal1 = painted(script)["metal1"]
    upper = max(r.y1 for r in metal1 if r.height == pytest.approx(mirror.BAR))
    below = max(r.y2 for r in metal1 if r.y2 < upper)
    assert upper - below >= mirror.ROW_GAP - 1e-9


def test_gencell_calls_of_a_small_mirror():
    for changes, count in [(dict(ratio=(1, 1), pattern="ABBA", fingers=2, dummies=2), 8),
                           (dict(ratio=(1, 1), pattern="AB/BA", fingers=2), 8),
                           (dict(ratio=(1, 1), pattern="ABBA", fingers=2, segments=3), 18),
                           (dict(ratio=(1, 1), pattern="AB/BA", fingers=2, dummies=2, segments=2), 24)]:
        script, _ = draw(build(**changes))
        assert sum(line.startswith("magic::gencell") for line in script.lines) == count


def test_one_segment_draws_as_before():
    assert draw(build(segments=1))[0].lines == draw(build())[0].lines


@pytest.mark.parametrize("changes", [PUMP, dict(PUMP, pattern="AACAABAA/AABAACAA", ratio=(6, 1, 1), fingers=2,
                                                segments=3)])
def test_series_links_stay_in_their_fingers(changes):
    mirror_ = build(**changes)
    script, _ = draw(mirror_)
    footprint = probe(mirror_.devices())[mirror_.device.key()]
    pitch = footprint.terminals["active"].width + mirror.FINGER_GAP
    links = [r for r in painted(script)["metal1"]
             if r.width == pytest.approx(mirror.LINK) and r.height > footprint.bbox.height]
    rows = mirror_.rows
    assert len(links) == len(rows) * len(rows[0]) * (mirror_.segments - 1)
    starts = sorted({p[1] for p in script.placements})
    for link in links:
        left = starts[0] + (link.cx - starts[0] - footprint.bbox.x1) // pitch * pitch
        assert left + footprint.bbox.x1 <= link.x1 and link.x2 <= left + footprint.bbox.x2

# ----------------------------------------------------------------------------
# Test cell against its schematic
# ----------------------------------------------------------------------------


def test_ports_of_layout_and_schematic():
    text = (ROOT / "xschem" / "prim_mirror.sch").read_text()
    ports = sorted(re.findall(r"\{devices/(?:ipin|opin|iopin)\.sym\} .*?lab=(\w+)\}", text))
    assert cells.prim_mirror().ports == ["IN", "OUT", "VSS"] == ports


def test_schematic_holds_the_drawn_fingers():
    text = (ROOT / "xschem" / "prim_mirror.sch").read_text()
    fingers = re.findall(r"^C \{sky130_fd_pr/nfet_01v8\.sym\} .*?\{name=M(\w)\d+ L=(\S+) W=(\S+) nf=1 mult=1",
                         text, re.M)
    cell = cells.prim_mirror_primitive()
    assert len(fingers) == cell.count()
    assert {(float(l), float(w)) for _, l, w in fingers} == {(cell.device.l, cell.device.w)}
    kinds = "".join(sorted(kind for kind, _, _ in fingers))
    assert kinds == "AA" + "B" * 8 + "DD"


def test_bench_ratio_agrees_with_the_cell():
    text = (ROOT / "benches" / "mirror_tb.sch").read_text()
    ratio = float(re.search(r"^\.param ratio = (\S+)$", text, re.M).group(1))
    cell = cells.prim_mirror_primitive()
    assert ratio == cell.ratio[1] / cell.ratio[0]
