# ============================================================================
# cells.py  layouts of the test cells and blocks
# ============================================================================

import argparse
import sys
from pathlib import Path

from thinring.magic import BUILD, Device, MagicError, LayoutError, Rect, Script, probe, run_magic, snap
from thinring.blocks.ilro import Ring
from thinring.blocks.ilro_delay import DelayStage
from thinring.blocks.limiter import Limiter
from thinring.blocks.pump import Pump
from thinring.blocks.slicer import Slicer
from thinring.primitives.capacitor import MimArray
from thinring.primitives.guard_ring import GuardRing
from thinring.primitives.latch import LatchPair
from thinring.primitives.mirror import CurrentMirror
from thinring.primitives.resistor import Serpentine
from thinring.primitives.switch import InjectionSwitch
from thinring.route import RING_CLEARANCE, TwoRows


def ring_around(script, box, tap="p"):
    ring = GuardRing(box.grown(RING_CLEARANCE).snapped(), tap=tap)
    ring.draw(script)
    return ring


def tie_down(script, ring, rail, x):
    """Join a metal1 rail above the ring's bottom side to the ring."""
    _, landing = ring.tie(script, x, "bottom")
    script.paint("metal1", Rect(snap(x - 0.15), landing.y1, snap(x + 0.15), rail.y2))
    return landing


# ----------------------------------------------------------------------------
# Primitive test cells
# ----------------------------------------------------------------------------

def prim_switch(footprints=None):
    switch = InjectionSwitch(w=1.0, l=0.15, fingers=2)
    footprints = footprints or probe(switch.devices())
    script = Script("prim_switch")
    pins = switch.draw(script, footprints, 0, 0)
    ring = ring_around(script, pins["bbox"], "p")
    tie_down(script, ring, pins["s"], pins["s"].x1 + 0.15)
    script.label("D", "metal2", pins["d"])
    script.label("G", "metal1", pins["g"])
    script.label("VSS", "metal1", pins["s"])
    return script


def prim_latch(footprints=None):
    latch = LatchPair(nmos_w=0.42, nmos_l=0.15, pmos_w=0.42, pmos_l=0.15)
    pmos, nmos = latch.slots()
    rows = TwoRows(pmos, nmos, inner=["VSS", "A", "B", "VP", "VDD"], top=["A", "B"], bottom=["A", "B"])
    footprints = footprints or probe(rows.devices())
    script = Script("prim_latch")
    rows.draw(script, footprints)
    rows.finish(script, jumpers=["A", "B"])
    for net in ("A", "B", "VP", "VDD", "VSS"):
        script.label(net, "metal2", rows.track(net, "inner"))
    return script


def prim_guard(footprints=None):
    device = Device("nfet_01v8", 1.0, 0.5, "top")
    footprints = footprints or probe([device])
    script = Script("prim_guard")
    placed = script.place(device, footprints[device.key()], 0, 0)
    ring = GuardRing(placed.bbox.grown(RING_CLEARANCE + 0.2).snapped(), tap="p")
    ring.draw(script)
    _, landing = ring.tie(script, placed["active"].cx, "bottom")
    script.label("D", "metal1", placed["d"])
    script.label("G", "metal1", placed["g"])
    script.label("S", "metal1", placed["s"])
    script.label("VSS", "metal1", landing)
    return script


# Requested values in ohms, as in benches/resistor_tb.sch
PRIM_RESISTORS = {
    "R1": (500e3, "res_xhigh_po_1p41"),
    "R2": (200e3, "res_xhigh_po_0p35"),
}
SERPENTINE_GAP = 1.0


def prim_resistor_serpentines():
    return {name: Serpentine.for_value(ohms, model) for name, (ohms, model) in PRIM_RESISTORS.items()}


def prim_resistor(footprints=None):
    serpentines = prim_resistor_serpentines()
    footprints = footprints or probe([s.device for s in serpentines.values()])
    script = Script("prim_resistor")

    # side by side, both ends of each at the bottom
    x = 0.0
    ends = {}
    for name, serpentine in serpentines.items():
        ends[name] = serpentine.draw(script, footprints, x, 0)
        x = snap(ends[name]["bbox"].x2 + SERPENTINE_GAP)
    box = ends["R1"]["bbox"].union(ends["R2"]["bbox"])
    ring = ring_around(script, box, "p")
    _, landing = ring.tie(script, snap(ends["R1"]["bbox"].x2 + SERPENTINE_GAP / 2), "bottom")

    for name, pins in ends.items():
        script.label(f"{name}A", "metal1", pins["a"])
        script.label(f"{name}B", "metal1", pins["b"])
    script.label("VSS", "metal1", landing)
    return script


# Requested values of prim_capacitor, also in benches/capacitor_tb.sch
CAPACITORS = {"C1": 0.2e-12, "C2": 1.0e-12}
CAPACITOR_GAP = 3.0


def capacitor_arrays():
    return {"C1": MimArray(value=CAPACITORS["C1"]),
            "C2": MimArray(value=CAPACITORS["C2"], rows=2, columns=2, dummies=True)}


def prim_capacitor(footprints=None):
    arrays = capacitor_arrays()
    footprints = footprints or probe([d for array in arrays.values() for d in array.devices()])
    script = Script("prim_capacitor")
    x = 0.0
    for name, array in arrays.items():
        pins = array.draw(script, footprints, x, 0.0)
        script.label(f"{name}T", "metal3", pins["top"])
        script.label(f"{name}B", "metal3", pins["bottom"])
        x = snap(pins["bbox"].x2 + CAPACITOR_GAP)
    return script


def prim_mirror_primitive():
    return CurrentMirror("nfet_01v8", w=1.0, l=8.0, ratio=(1, 4), pattern="BBABBBBABB", fingers=2)


def prim_mirror(footprints=None):
    mirror = prim_mirror_primitive()
    footprints = footprints or probe(mirror.devices())
    script = Script("prim_mirror")
    pins = mirror.draw(script, footprints, 0, 0)
    tie_down(script, pins["ring"], pins["s"], pins["s"].x1 + 0.15)
    script.label("IN", "metal1", pins["g"])
    script.label("OUT", "metal2", pins["d"]["B"])
    script.label("VSS", "metal1", pins["s"])
    return script


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def ilro_delay(footprints=None):
    return DelayStage().layout(footprints)


def ilro(footprints=None):
    return Ring().layout(footprints)


def slicer(footprints=None):
    return Slicer().layout(footprints)


def limiter(footprints=None):
    return Limiter().layout(footprints)


def pump(footprints=None):
    return Pump().layout(footprints)


CELLS = {
    "prim_switch": prim_switch,
    "prim_latch": prim_latch,
    "prim_guard": prim_guard,
    "prim_resistor": prim_resistor,
    "prim_capacitor": prim_capacitor,
    "prim_mirror": prim_mirror,
    "ilro_delay": ilro_delay,
    "ilro": ilro,
    "slicer": slicer,
    "limiter": limiter,
    "pump": pump,
}


def build(names, outdir=None):
    outdir = Path(outdir) if outdir else BUILD / "gds"
    outdir.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise LayoutError(f"cell {name!r} is unknown; known cells: {', '.join(CELLS)}")
        script = CELLS[name]()
        gds = outdir / f"{name}.gds"
        if gds.exists():
            gds.unlink()
        run_magic(script.tcl(str(gds.resolve())), BUILD / "magic" / name, name)
        if not gds.is_file():
            raise MagicError(f"Magic wrote no GDS for {name} (log {BUILD / 'magic' / name / (name + '.log')})")
        print(f"{name}: {gds.relative_to(BUILD.parent)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thinring.cells")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)
    try:
        build(args.cells or list(CELLS))
    except (MagicError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
