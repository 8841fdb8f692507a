# ============================================================================
# slicer.py  pulse slicer, R1C1 delay and gated injection pulses
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, Shifted, probe, snap
from thinring.primitives import capacitor
from thinring.primitives.capacitor import MimArray
from thinring.primitives.guard_ring import GuardRing
from thinring.primitives.resistor import Serpentine
from thinring.route import (RING_CLEARANCE, RING_WIDTH, RISER_WIDTH, FacingRows, Slot, gap, pin_left,
                            pin_right, riser, ring_stub)

PMOS     = "pfet_01v8"
PMOS_LVT = "pfet_01v8_lvt"
NMOS     = "nfet_01v8"

# ----------------------------------------------------------------------------
# Devices, as in xschem/slicer.sch
# ----------------------------------------------------------------------------

# Each column holds a PMOS over an NMOS on one gate net, with the nets of the
# left stripe, the right stripe and the gate. The stripes are turned so that
# an output lands on the same side of its column in both rows, where a drain
# link joins them, and so that neighbouring stripes of one net can be bridged.
DELAY = [
    (("mp4",  PMOS,     0.42, 0.15, ("DN2", "VDD", "DL")),  ("mn4",  NMOS, 0.42, 0.15, ("DN2", "VSS", "DL"))),
    (("mp3",  PMOS,     0.42, 1.0,  ("DL", "VDD", "DN")),   ("mn3",  NMOS, 0.42, 1.0,  ("DL", "VSS", "DN"))),
    (("mpt",  PMOS_LVT, 0.62, 5.0,  ("DN", "VDD", "RC")),   ("mnt",  NMOS, 0.42, 8.0,  ("DN", "VSS", "RC"))),
]

LOGIC = [
    # input buffers, B to BB and BB to BD
    (("mp2",  PMOS, 0.42, 0.15, ("BD", "VDD", "BB")),     ("mn2",  NMOS, 0.42, 0.15, ("BD", "VSS", "BB"))),
    (("mp1",  PMOS, 0.42, 0.15, ("BB", "VDD", "B")),      ("mn1",  NMOS, 0.42, 0.15, ("BB", "VSS", "B"))),
    # INJP = BD and not DL, the XOR of B and its delayed copy gated by B,
    # as a NAND3 of BD, DN2 and INJ_EN
    (("mbp3", PMOS, 0.42, 0.15, ("VDD", "GP", "INJ_EN")), ("map3", NMOS, 0.42, 0.15, ("VSS", "GPB", "INJ_EN"))),
    (("mbp2", PMOS, 0.42, 0.15, ("GP", "VDD", "BD")),     ("map2", NMOS, 0.42, 0.15, ("GPB", "GPA", "BD"))),
    (("mbp1", PMOS, 0.42, 0.15, ("VDD", "GP", "DN2")),    ("map1", NMOS, 0.42, 0.15, ("GPA", "GP", "DN2"))),
    # INJN = BB and DL, as a NAND3 of DL, BB and INJ_EN
    (("mbn1", PMOS, 0.42, 0.15, ("VDD", "GN", "DL")),     ("man1", NMOS, 0.42, 0.15, ("GNA", "GN", "DL"))),
    (("mbn2", PMOS, 0.42, 0.15, ("GN", "VDD", "BB")),     ("man2", NMOS, 0.42, 0.15, ("GNA", "GNB", "BB"))),
    (("mbn3", PMOS, 0.42, 0.15, ("VDD", "GN", "INJ_EN")), ("man3", NMOS, 0.42, 0.15, ("GNB", "VSS", "INJ_EN"))),
    # output drivers
    (("mopp", PMOS, 0.84, 0.15, ("VDD", "INJP", "GP")),   ("mopn", NMOS, 0.42, 0.15, ("VSS", "INJP", "GP"))),
    (("monp", PMOS, 0.84, 0.15, ("VDD", "INJN", "GN")),   ("monn", NMOS, 0.42, 0.15, ("VSS", "INJN", "GN"))),
]

# R1 from BD to RC, C1 from R1's RC end to VSS
R1 = {"ohms": 1.025e6, "model": "res_xhigh_po_0p35", "segments": 8, "ends": ("BD", "RC")}
C1 = 15e-15

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# R1 stands at the left edge with both heads at the bottom. The logic tier
# sits right of it, and the delay tier over the logic tier, moved so that the
# DL and DN2 risers drop straight onto the gate tracks of the NAND3s. C1 stands over
# the delay tier with its top plate's pad over the threshold inverter, and
# RC runs from R1 on metal4 along the top.
DEVICE_GAP   = 0.2
TIER_GAP     = 1.0
STRAP_PITCH  = 0.8
STRAP_MARGIN = 0.6

# Cross-tier risers on metal3, beside the gate that each one feeds
RISERS       = {"DN2": "mbp1", "DL": "mbn1"}
RISER_OFFSET = 0.45
RISER_SPACE  = 0.3

# INJ_EN reaches each gate link through a via2 this far right of it
ENABLE_STEP = 0.45

# Other metal3 must keep 1.34 um from a MIM plate
CAP_CLEARANCE = 1.4


def slot(entry, gate):
    name, model, w, l, (left, right, gate_net) = entry
    return Slot(name, Device(model, w, l, gate), {"s": left, "d": right, "g": gate_net})


def tier(name):
    columns = LOGIC if name == "logic" else DELAY
    return FacingRows([(slot(p, "bottom"), slot(n, "top")) for p, n in columns], gap=DEVICE_GAP)


class Slicer:
    """R1C1 delay of B, threshold inverter and the gated output drivers."""

    def __init__(self, name="slicer"):
        self.name = name
        self.resistor = Serpentine.for_value(R1["ohms"], R1["model"], segments=R1["segments"])
        self.capacitor = MimArray(value=C1)
        for pmos, nmos in DELAY + LOGIC:
            if pmos[4][2] != nmos[4][2]:
                raise LayoutError(f"{pmos[0]} and {nmos[0]} share a column but not a gate net")

    def instances(self):
        """Every MOSFET as (name, model, w, l, nets of left stripe, right stripe and gate)."""
        return [entry for column in DELAY + LOGIC for entry in column]

    def devices(self):
        mos = [device for name in ("logic", "delay") for device in tier(name).devices()]
        return mos + self.resistor.devices() + self.capacitor.devices()

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, script, footprints):
        """Everything in the cell's frame; returns the pins, tracks, risers and bounding box."""
        logic, delay = tier("logic").place(footprints), tier("delay").place(footprints)
        reach = RING_CLEARANCE + RING_WIDTH

        # R1 in its own ring at the left edge
        segment = footprints[self.resistor.device.key()].bbox
        ends = self.resistor.draw(script, footprints, reach, snap(reach - segment.y1))
        r1_ring = GuardRing(ends["bbox"].grown(RING_CLEARANCE).snapped(), "p", RING_WIDTH)
        r1_ring.draw(script)
        band = r1_ring.sides()[3]
        bd_head, rc_head = ends["b"], ends["a"]

        # risers beside the NAND3 gates, and the delay tier moved over them
        logic_x = snap(r1_ring.outer.x2 + TIER_GAP)
        names = [pmos.name for pmos, _ in logic.columns]
        riser_x = {net: snap(logic_x + logic.gate_x[names.index(gate)] + RISER_OFFSET)
                   for net, gate in RISERS.items()}
        last = next(link for link in delay.links if link.net == "DN2")
        delay_x = max(snap(riser_x["DN2"] + RISER_OFFSET - last.rect.cx), logic_x)

        # C1 over the delay tier, its top plate's pad over the threshold
        # inverter's gate; the straps clear the tiers and C1's plate
        threshold = delay.gate_x[[pmos.name for pmos, _ in delay.columns].index("mpt")]
        rc_x = snap(delay_x + threshold + RISER_OFFSET)
        c1_size = self.capacitor.draw(Script("size"), footprints, 0.0, 0.0)["bbox"]
        c1_x = snap(rc_x - capacitor.SPINE / 2)
        unit = footprints[self.capacitor.device.key()]
        plate_x2 = c1_x + (c1_size.x2 - c1_size.x1) - (unit.bbox.x2 - unit.terminals["cap"].x2)
        vss_x = snap(max(logic_x + logic.right_devices + reach + STRAP_MARGIN,
                         delay_x + delay.right_devices + reach + STRAP_MARGIN,
                         plate_x2 + CAP_CLEARANCE + RISER_WIDTH / 2))
        vdd_x = snap(vss_x + STRAP_PITCH)
        edge = snap(vdd_x + STRAP_MARGIN)

        # tracks of both tiers
        logic.route([("middle", "BD", snap(band.cx - logic_x)), ("middle", "B", snap(0.2 - logic_x)),
                     ("top", "INJP", snap(edge - 0.2 - logic_x)), ("bottom", "INJN", snap(edge - 0.2 - logic_x))]
                    + [("middle", net, snap(x - logic_x)) for net, x in riser_x.items()], joined=["INJ_EN"])
        delay.route([("middle", "RC", snap(rc_x - delay_x))]
                    + [("middle", net, snap(x - delay_x)) for net, x in riser_x.items()])
        logic_y = 0.0
        delay_y = snap(logic_y + logic.height + TIER_GAP)
        frames = {"logic": (logic, logic_x, logic_y), "delay": (delay, delay_x, delay_y)}
        tracks = {}
        for name, (rows, x0, y0) in frames.items():
            for key, rect in rows.draw(Shifted(script, x0, y0)).items():
                tracks[(name,) + key] = rect.moved(x0, y0)

        top = max(r1_ring.outer.y2, snap(delay_y + delay.height + TIER_GAP + c1_size.height))
        c1 = self.capacitor.draw(script, footprints, c1_x, snap(top - c1_size.height))
        plate = unit.terminals["cap"].moved(c1["bottom"].x1 - unit.bbox.x1, c1["bottom"].y2 - unit.bbox.y1)

        # DL and DN2 from the delay tier down onto the NAND3s' gate tracks
        painted = []
        for net, x in riser_x.items():
            ys = [tracks[("logic", "middle", net)].cy, tracks[("delay", "middle", net)].cy]
            painted.append(riser(script, x, ys))

        # BD: the head along R1's ring and up its right side into the BD track
        bd_y = tracks[("logic", "middle", "BD")].cy
        script.paint("metal1", Rect(bd_head.x1, bd_head.y1, snap(band.cx + 0.13), snap(bd_head.y1 + 0.3)))
        script.paint("metal1", Rect(snap(band.cx - 0.13), bd_head.y1, snap(band.cx + 0.13), snap(bd_y + 0.16)))
        script.contact("via1", band.cx, bd_y, vertical=True)

        # RC: via1 and via2 on the head, metal3 up over the first segment,
        # metal4 along the top to C1's spine, and metal3 from C1's pad down
        # onto the threshold inverter's gate
        rc_y = snap(c1["top_metal4"].y2 - capacitor.STRAP / 2)
        low = snap(rc_head.y1 + 0.4)
        script.contact("via1", rc_head.cx, low)
        script.paint("metal2", Rect(snap(rc_head.cx - 0.13), snap(low - 0.2),
                                    snap(rc_head.cx + 0.13), snap(low + 0.6)))
        script.contact("via2", rc_head.cx, snap(low + 0.4))
        painted.append(Rect(snap(rc_head.cx - RISER_WIDTH / 2), snap(low + 0.2),
                            snap(rc_head.cx + RISER_WIDTH / 2), snap(rc_y + 0.2)))
        script.paint("metal3", painted[-1])
        script.contact("via3", rc_head.cx, rc_y)
        painted.append(riser(script, rc_x, [tracks[("delay", "middle", "RC")].cy], [c1["top"].cy]))
        script.paint("metal4", Rect(snap(rc_head.cx - 0.2), snap(rc_y - 0.2),
                                    c1["top_metal4"].x2, snap(rc_y + 0.2)))
        self._check_risers(painted, plate)

        # INJ_EN: metal2 under R1, then metal3 along the bottom edge and up to
        # each of its gates, to keep it out of the middle channel
        inj_en = self._enable(script, logic, logic_x, logic_y, snap(r1_ring.outer.x2 + TIER_GAP / 2))

        # R1's ring onto the logic tier's NMOS ring on local interconnect
        nband = logic.nring.sides()[0]
        script.paint("locali", Rect(band.x1, snap(logic_y + nband.y1), snap(logic_x + logic.nring.outer.x1 + 0.1),
                                    snap(logic_y + nband.y2)))

        # rings onto the supply straps; C1's strip runs on in metal3 into the VSS strap
        ties = {"VSS": [], "VDD": []}
        for rows, x0, y0 in frames.values():
            for ring, net in ((rows.nring, "VSS"), (rows.pring, "VDD")):
                ties[net].append(ring_stub(script, ring.sides()[3].moved(x0, y0), vss_x if net == "VSS" else vdd_x))
        straps = {net: riser(script, x, ties[net])
                  for net, x in (("VSS", vss_x), ("VDD", vdd_x))}
        strip = c1["bottom"]
        script.paint("metal3", Rect(strip.x1, strip.y1, vss_x, strip.y2))
        straps["VSS"] = straps["VSS"].union(Rect(vss_x, strip.y1, vss_x, strip.y2))
        script.paint("metal3", straps["VSS"])

        pins = {
            "B":      pin_left(tracks[("logic", "middle", "B")]),
            "INJ_EN": pin_left(inj_en),
            "INJP":   pin_right(tracks[("logic", "top", "INJP")]),
            "INJN":   pin_right(tracks[("logic", "bottom", "INJN")]),
            "VDD":    straps["VDD"],
            "VSS":    straps["VSS"],
        }
        bbox = Rect(0.0, 0.0, edge, snap(max(top, c1["bbox"].y2)))
        return {"pins": pins, "bbox": bbox, "tracks": tracks, "risers": riser_x,
                "rows": {name: rows for name, (rows, _, _) in frames.items()}}

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script(self.name)
        drawn = self.draw(script, footprints)
        for net, rect in drawn["pins"].items():
            layer = "metal3" if net in ("VDD", "VSS") else "metal2"
            script.label(net, layer, rect)
        return script

    # ------------------------------------------------------------------------
    # Pieces
    # ------------------------------------------------------------------------

    @staticmethod
    def _enable(script, rows, x0, y0, turn):
        """INJ_EN from the left edge onto the gate links of its columns; returns the pin's metal2."""
        y = snap(y0 + RING_WIDTH / 2)
        pin = Rect(0.0, snap(y - 0.13), snap(turn + 0.2), snap(y + 0.13))
        script.paint("metal2", pin)
        script.contact("via2", turn, y, vertical=False)
        columns = [index for index, (pmos, _) in enumerate(rows.columns) if pmos.nets["g"] == "INJ_EN"]
        far = turn
        for index in columns:
            x = snap(x0 + rows.gate_x[index])
            pad = rows.placed[index]["n"]["g"].moved(x0, y0)
            top = snap(pad.y1 + 0.16)
            landing = snap(x + ENABLE_STEP)
            script.paint("via1", Rect(snap(x - 0.13), snap(top - 0.13), snap(x + 0.13), snap(top + 0.13)))
            script.paint("metal1", Rect(snap(x - 0.13), snap(top - 0.16), snap(x + 0.13), snap(top + 0.16)))
            script.paint("metal2", Rect(snap(x - 0.16), snap(top - 0.13), snap(landing + 0.19), snap(top + 0.13)))
            script.contact("via2", landing, top, vertical=False)
            script.paint("metal3", Rect(snap(landing - 0.17), snap(y - 0.15), snap(landing + 0.17), snap(top + 0.17)))
            far = max(far, landing)
        script.paint("metal3", Rect(snap(turn - 0.2), snap(y - 0.15), snap(far + 0.17), snap(y + 0.15)))
        return pin

    @staticmethod
    def _check_risers(rects, plate):
        for index, a in enumerate(rects):
            for b in rects[index + 1:]:
                if a.y1 < b.y2 and b.y1 < a.y2 and max(a.x1 - b.x2, b.x1 - a.x2) < RISER_SPACE - 1e-9:
                    raise LayoutError(f"metal3 risers at x = {a.cx:g} and {b.cx:g} come closer "
                                      f"than {RISER_SPACE} um")
        for rect in rects:
            if gap(rect, plate) < CAP_CLEARANCE - 1e-9:
                raise LayoutError(f"the metal3 riser at x = {rect.cx:g} comes within "
                                  f"{CAP_CLEARANCE} um of C1")
