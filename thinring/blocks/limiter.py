# ============================================================================
# limiter.py  IF limiter, replica-biased class-A stage and gain chain
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, Shifted, probe, snap
from thinring.primitives import capacitor
from thinring.primitives.capacitor import MimArray
from thinring.primitives.guard_ring import GuardRing
from thinring.primitives.resistor import SEGMENT_SPACE, Serpentine
from thinring.route import (RING_CLEARANCE, RING_WIDTH, RISER_WIDTH, FacingRows, Slot, pin_left, pin_right,
                            riser, ring_stub)

PMOS = "pfet_01v8"
NMOS = "nfet_01v8"

# ----------------------------------------------------------------------------
# Devices, as in xschem/limiter.sch
# ----------------------------------------------------------------------------

# Each entry is (name, model, w, l, (left stripe, right stripe, gate)). The
# sources on VBP stand alone in the PMOS row, and their stripes are turned
# so that units of one branch share a stripe net with their neighbours. Each
# gain stage's output is linked on its left, and its sources follow it, so
# that the output runs only as far as the next stage's gate.
COLUMNS = [
    # replica
    (("mpr1", PMOS, 1.0,  4.0,  ("VDD", "VREP", "VBP")), None),
    (None, ("mr",   NMOS, 4.0,  1.0,  ("VREP", "VSS", "VREP"))),
    (("mpr2", PMOS, 1.0,  4.0,  ("VREP", "VDD", "VBP")), None),
    (("mpr3", PMOS, 1.0,  4.0,  ("VDD", "VREP", "VBP")), None),
    (("mpr4", PMOS, 1.0,  4.0,  ("VREP", "VDD", "VBP")), None),
    # input stage
    (("mp14", PMOS, 1.0,  4.0,  ("VDD", "X1", "VBP")), None),
    (("mp13", PMOS, 1.0,  4.0,  ("X1", "VDD", "VBP")), None),
    (("mp11", PMOS, 1.0,  4.0,  ("VDD", "X1", "VBP")), None),
    (None, ("m1",   NMOS, 4.0,  1.0,  ("X1", "VSS", "IN"))),
    (("mp12", PMOS, 1.0,  4.0,  ("X1", "VDD", "VBP")), None),
    # gain stage 2
    (("ms2",  PMOS, 0.42, 0.15, ("X2", "P2", "X1")),   ("m2", NMOS, 0.55, 0.42, ("X2", "VSS", "X1"))),
    (("mp21", PMOS, 1.0,  2.0,  ("P2", "VDD", "VBP")), None),
    # gain stage 3
    (("ms3",  PMOS, 0.42, 0.15, ("X3", "P3", "X2")),   ("m3", NMOS, 0.42, 0.6,  ("X3", "VSS", "X2"))),
    (("mp31", PMOS, 1.0,  2.0,  ("P3", "VDD", "VBP")), None),
    (("mp32", PMOS, 1.0,  2.0,  ("VDD", "P3", "VBP")), None),
    # gain stage 4 and the buffer
    (("ms4",  PMOS, 0.42, 0.15, ("X4", "P4", "X3")),   ("m4", NMOS, 0.42, 0.42, ("X4", "VSS", "X3"))),
    (("mp41", PMOS, 1.0,  0.35, ("P4", "VDD", "VBP")), None),
    (("mbp",  PMOS, 0.42, 0.15, ("B", "VDD", "X4")),   ("mbn", NMOS, 0.42, 0.15, ("B", "VSS", "X4"))),
]

# Bias resistor from VREP to IN and the coupling capacitor from IF_IN to IN
R0 = {"ohms": 5.0e6, "model": "res_xhigh_po_0p35", "segments": 36}
C0 = 0.5e-12

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# C0 stands at the left edge with R0 in its own ring beside it, and the rows
# follow in signal order. IN runs from C0's top plate over R0 on metal4.
COLUMN_GAP   = 0.2
BLOCK_GAP    = 1.0
STRAP_PITCH  = 0.8
STRAP_MARGIN = 0.6
PATCH        = 0.8

# Pins on tracks that end this far inside the left and right edges
PIN_TRACK    = 0.25

# Middle levels from the N row up. VBP lies next to the PMOS gates, so its
# many short links cross no gain node, with an empty level between it and the
# gain nodes. IN and VREP, which run on past the rows over R0, lie next to the
# NMOS gates that they drive.
MIDDLE = [["IN", "X2", "X4"], ["VREP", "X1", "X3", "B"], [], ["VBP"]]


def slot(entry, gate):
    if entry is None:
        return None
    name, model, w, l, (left, right, gate_net) = entry
    return Slot(name, Device(model, w, l, gate), {"s": left, "d": right, "g": gate_net})


def rows():
    return FacingRows([(slot(p, "bottom"), slot(n, "top")) for p, n in COLUMNS], gap=COLUMN_GAP)


class Limiter:
    """Coupling capacitor, replica-biased input stage, gain stages and buffer."""

    def __init__(self, name="limiter"):
        self.name = name
        self.resistor = Serpentine.for_value(R0["ohms"], R0["model"], segments=R0["segments"])
        self.capacitor = MimArray(value=C0)

    def devices(self):
        return rows().devices() + self.resistor.devices() + self.capacitor.devices()

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, script, footprints):
        """Everything in the cell's frame; returns the pins, tracks and bounding box."""
        reach = RING_CLEARANCE + RING_WIDTH
        tier = rows().place(footprints)

        # x of C0 at the left edge, R0 in its ring, the rows and the straps
        c0_size = self.capacitor.draw(Script("size"), footprints, 0.0, 0.0)["bbox"]
        segment = footprints[self.resistor.device.key()].bbox
        pitch = snap(self.resistor.device.w + SEGMENT_SPACE)
        r_x = snap(c0_size.x2 + BLOCK_GAP + reach + RING_CLEARANCE)
        r_width = snap((self.resistor.segments - 1) * pitch + segment.width)
        rows_x = snap(r_x + r_width + RING_CLEARANCE + reach + BLOCK_GAP)
        vss_x = snap(rows_x + tier.right_devices + reach + STRAP_MARGIN)
        vdd_x = snap(vss_x + STRAP_PITCH)
        edge = snap(vdd_x + STRAP_MARGIN)

        # R0's heads, first and last, at their segments' x
        head = footprints[self.resistor.device.key()].terminals["m"]
        in_x = snap(r_x - segment.x1 + head.cx)
        vrep_x = snap(in_x + (self.resistor.segments - 1) * pitch)
        spine_x = snap(capacitor.SPINE / 2)

        # tracks: IN from C0's spine over R0, VREP from R0's far head, VBP
        # from the left edge and B to the right edge
        ports = [("middle", "IN", snap(spine_x - rows_x)), ("middle", "IN", snap(in_x - rows_x)),
                 ("middle", "VREP", snap(vrep_x - rows_x)), ("middle", "VBP", snap(PIN_TRACK - rows_x)),
                 ("middle", "B", snap(edge - PIN_TRACK - rows_x))]
        tier.route(ports, middle=MIDDLE)
        tracks = {key: rect.moved(rows_x, 0.0) for key, rect in tier.draw(Shifted(script, rows_x, 0.0)).items()}
        in_y, vrep_y = tracks[("middle", "IN")].cy, tracks[("middle", "VREP")].cy

        # R0 placed so that both its heads span the IN and VREP tracks
        r_y = snap((in_y + vrep_y) / 2 - head.cy)
        ends = self.resistor.draw(script, footprints, r_x, r_y)
        r_ring = GuardRing(ends["bbox"].grown(RING_CLEARANCE).snapped(), "p", RING_WIDTH)
        r_ring.draw(script)
        for end, y in ((ends["a"], in_y), (ends["b"], vrep_y)):
            if not end.y1 + 0.2 <= y <= end.y2 - 0.2:
                raise LayoutError(f"a head of R0 misses its track at y = {y:g}")
            script.contact("via1", end.cx, y, vertical=True)

        # C0 from the bottom of R0's ring, its spine down onto the IN track
        c0_y = snap(min(r_ring.outer.y1, 0.0))
        c0 = self.capacitor.draw(script, footprints, 0.0, c0_y)
        if not c0["top_metal4"].y1 + 0.5 <= in_y <= c0["top_metal4"].y2 - 0.5:
            raise LayoutError("C0's spine does not reach the IN track")
        script.contact("via3", spine_x, in_y)
        script.contact("via2", spine_x, in_y, vertical=False)
        script.paint("metal3", Rect(snap(spine_x - RISER_WIDTH / 2), snap(in_y - PATCH / 2),
                                    snap(spine_x + RISER_WIDTH / 2), snap(in_y + PATCH / 2)))

        # R0's ring onto the NMOS ring on local interconnect
        band = tier.nring.sides()[0]
        script.paint("locali", Rect(r_ring.outer.x2 - RING_WIDTH, band.y1, snap(rows_x + tier.nring.outer.x1 + 0.1),
                                    band.y2))

        # rings onto the supply straps
        ties = {"VSS": [], "VDD": []}
        for ring, net in ((tier.nring, "VSS"), (tier.pring, "VDD")):
            ties[net].append(ring_stub(script, ring.sides()[3].moved(rows_x, 0.0), vss_x if net == "VSS" else vdd_x))
        straps = {net: riser(script, x, ties[net], [0.0, tier.height])
                  for net, x in (("VSS", vss_x), ("VDD", vdd_x))}

        bbox = Rect(0.0, min(c0_y, r_ring.outer.y1, 0.0), edge,
                    max(c0["bbox"].y2, r_ring.outer.y2, tier.height))
        pins = {
            "IF_IN": c0["bottom"],
            "VBP":   pin_left(tracks[("middle", "VBP")]),
            "B":     pin_right(tracks[("middle", "B")]),
            "VDD":   straps["VDD"],
            "VSS":   straps["VSS"],
        }
        return {"pins": pins, "bbox": bbox, "tracks": tracks, "rows": tier, "rows_x": rows_x}

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script(self.name)
        drawn = self.draw(script, footprints)
        for net, rect in drawn["pins"].items():
            layer = "metal3" if net in ("VDD", "VSS", "IF_IN") else "metal2"
            script.label(net, layer, rect)
        return script
