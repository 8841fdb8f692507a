# ============================================================================
# pump.py  V_CS charge pump with source switches and loop filter
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, Shifted, probe, snap
from thinring.primitives import capacitor
from thinring.primitives.capacitor import MimArray
from thinring.primitives.mirror import CurrentMirror
from thinring.route import (RING_CLEARANCE, RING_WIDTH, RISER_WIDTH, FacingRows, Slot, pin_left, riser,
                            ring_stub)

PMOS = "pfet_01v8"
NMOS = "nfet_01v8"

# ----------------------------------------------------------------------------
# Devices, as in xschem/pump.sch
# ----------------------------------------------------------------------------

# Each finger of both mirrors is six segments of L = 10 um in series, so
# that it matches as one device of L = 60 um while its row stays short.
SEGMENTS = 6
FINGER   = {"w": 0.8, "l": 10.0}

# IBIAS into five A fingers gives 20 nA in the down finger B and in the C
# finger, which feeds the PMOS input A; its output B gives the up current.
NMOS_MIRROR = {"ratio": (5, 1, 1), "pattern": "AABACAA", "fingers": 1, "sources": ("B",)}
PMOS_MIRROR = {"ratio": (1, 1), "pattern": "ABBA", "fingers": 2, "sources": ("B",)}

# Inverters for UPB and DNB, the source switches and their complementary
# dummies, which sit on the switched node with source and drain joined
SWITCH = {"w": 0.42, "l": 2.0}
INVERTER = {"w": 0.42, "l": 0.15}
COLUMNS = [
    (("miup", PMOS, INVERTER, ("VDD", "UPB", "UP")),  ("miun", NMOS, INVERTER, ("VSS", "UPB", "UP"))),
    (("mdp",  PMOS, SWITCH,   ("SU", "SU", "UP")),    None),
    (("msp",  PMOS, SWITCH,   ("SU", "VDD", "UPB")),  None),
    (("midp", PMOS, INVERTER, ("VDD", "DNB", "DN")),  ("midn", NMOS, INVERTER, ("VSS", "DNB", "DN"))),
    (None, ("msn", NMOS, SWITCH, ("VSS", "SD", "DN"))),
    (None, ("mdn", NMOS, SWITCH, ("SD", "SD", "DNB"))),
]

# Loop filter, top plate on VCS and bottom plate on VSS
C_LOOP = 4.0e-12

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The switch rows stand at the left edge with UP and DN pinned there, the
# PMOS mirror over the NMOS mirror follows, and the capacitor closes the
# row on the right. Wiring between the parts runs on metal4, which crosses
# the mirrors' metal2 and metal3 spines freely, and VSS and VDD run as
# metal3 rails along the lower and upper edges.
BLOCK_GAP   = 3.0
MIRROR_GAP  = 2.4
RAIL        = 1.0
WIRE        = 0.4
WIRE_PITCH  = 0.8
PIN_TRACK   = 0.25
MIDDLE      = [["UP"], ["DN"]]


def slot(entry, gate):
    if entry is None:
        return None
    name, model, size, (left, right, gate_net) = entry
    return Slot(name, Device(model, size["w"], size["l"], gate), {"s": left, "d": right, "g": gate_net})


def switch_rows():
    return FacingRows([(slot(p, "bottom"), slot(n, "top")) for p, n in COLUMNS])


def mirrors():
    nmos = CurrentMirror(NMOS, FINGER["w"], FINGER["l"], segments=SEGMENTS, dummies=1, guard=True, diode=True,
                         **NMOS_MIRROR)
    pmos = CurrentMirror(PMOS, FINGER["w"], FINGER["l"], segments=SEGMENTS, dummies=1, guard=True, diode=True,
                         **PMOS_MIRROR)
    return nmos, pmos


def stack(script, x, y, top):
    """Vias from metal2 at x, y up to the given metal, with landings."""
    cuts = {"metal3": ["via2"], "metal4": ["via2", "via3"]}[top]
    for kind in cuts:
        script.contact(kind, x, y, vertical=False)


class Pump:
    """Mirrors, source switches with complementary dummies, and the loop filter."""

    def __init__(self, name="pump"):
        self.name = name
        self.nmos, self.pmos = mirrors()
        self.capacitor = MimArray(value=C_LOOP)

    def devices(self):
        return (switch_rows().devices() + self.nmos.devices() + self.pmos.devices()
                + self.capacitor.devices())

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, script, footprints):
        reach = RING_CLEARANCE + RING_WIDTH

        # mirrors sized first, so that the switch rows can face their middle
        nsize = self.nmos.draw(Script("size"), footprints, 0.0, 0.0)["bbox"]
        psize = self.pmos.draw(Script("size"), footprints, 0.0, 0.0)["bbox"]
        tier = switch_rows().place(footprints)

        rows_x = 0.0
        rows_width = snap(tier.right_devices + reach)
        mirror_x = snap(rows_x + rows_width + BLOCK_GAP)
        bottom = snap(RAIL + BLOCK_GAP + 3 * WIRE_PITCH)
        n_y = bottom
        p_y = snap(n_y + nsize.height + MIRROR_GAP)
        mirror_right = snap(mirror_x + max(nsize.width, psize.width))
        cap_x = snap(mirror_right + BLOCK_GAP + 4 * WIRE_PITCH)

        nmos = self.nmos.draw(script, footprints, mirror_x, n_y)
        pmos = self.pmos.draw(script, footprints, mirror_x, p_y)
        top = snap(pmos["bbox"].y2 + BLOCK_GAP + 2 * WIRE_PITCH)

        # switch rows, with their landings for SU, SD, UP and DN
        ports = [("top", "SU", snap(tier.right_devices)), ("bottom", "SD", snap(tier.right_devices - 1.0)),
                 ("middle", "UP", snap(PIN_TRACK - rows_x)), ("middle", "DN", snap(PIN_TRACK - rows_x))]
        tier.route(ports, middle=MIDDLE)
        rows_y = snap((n_y + pmos["bbox"].y2) / 2 - tier.height / 2)
        tracks = {key: rect.moved(rows_x, rows_y) for key, rect in
                  tier.draw(Shifted(script, rows_x, rows_y)).items()}

        # capacitor, its bottom strip down onto the VSS rail clear of the
        # top plate's pad
        cap = self.capacitor.draw(script, footprints, cap_x, snap(RAIL + BLOCK_GAP))
        strip = cap["bottom"]
        script.paint("metal3", Rect(strip.x1, 0.0, strip.x2, strip.y2))
        right = cap["bbox"].x2
        top = max(top, snap(cap["bbox"].y2 + BLOCK_GAP))

        # supply rails along the edges
        vss = Rect(0.0, 0.0, right, RAIL)
        vdd = Rect(0.0, snap(top - RAIL), right, top)
        script.paint("metal3", vss)
        script.paint("metal3", vdd)

        self.tie_supplies(script, tier, rows_x, rows_y, nmos, pmos, vss, vdd)
        pins = self.wire(script, tracks, nmos, pmos, cap, top, right)
        pins.update({"VDD": vdd, "VSS": vss})
        bbox = Rect(0.0, 0.0, right, top)
        return {"pins": pins, "bbox": bbox}

    def tie_supplies(self, script, tier, rows_x, rows_y, nmos, pmos, vss, vdd):
        # switch rings onto risers down to VSS and up to VDD
        straps = {}
        for ring, net, rail in ((tier.nring, "VSS", vss), (tier.pring, "VDD", vdd)):
            band = ring.sides()[3].moved(rows_x, rows_y)
            x = snap(band.x2 + 0.6 + (0.0 if net == "VSS" else 0.8))
            y = ring_stub(script, band, x)
            straps[net] = riser(script, x, [y], [rail.cy])

        # mirror source spines onto their rings, and the rings onto the rails
        for mirror, net, rail, side in ((nmos, "VSS", vss, "bottom"), (pmos, "VDD", vdd, "top")):
            spine = mirror["s"]
            ring = mirror["ring"]
            _, landing = ring.tie(script, spine.cx, side)
            if side == "bottom":
                script.paint("metal1", Rect(spine.x1, landing.y1, spine.x2, spine.y1 + 0.3))
            else:
                script.paint("metal1", Rect(spine.x1, spine.y2 - 0.3, spine.x2, landing.y2))
            x = snap(spine.cx)
            script.contact("via1", x, landing.cy, vertical=False)
            y = landing.cy
            riser(script, snap(x + 0.0), [y], [rail.cy])

    def wire(self, script, tracks, nmos, pmos, cap, top, right):
        """Metal4 between the switch rows, the mirrors' spines and the capacitor.

        Each spine runs on in its own metal to a level of its own outside the
        mirror rings, where a metal4 run leaves it. Runs on one level never
        share an x span, and metal4 verticals cross only metal2 and metal3.
        """
        pins = {}

        def rise(spine, y, layer):
            """Spine continued to y, and vias up to metal4 there."""
            script.paint(layer, Rect(spine.x1, snap(min(y - 0.3, spine.y1)), spine.x2, snap(max(y + 0.3, spine.y2))))
            x = snap(spine.cx)
            if layer == "metal2":
                script.contact("via2", x, y, vertical=True)
                script.paint("metal3", Rect(snap(x - 0.17), snap(y - 0.4), snap(x + 0.17), snap(y + 0.4)))
            script.contact("via3", x, y, vertical=True)
            return x

        def run(x1, x2, y):
            script.paint("metal4", Rect(snap(min(x1, x2) - WIRE / 2), snap(y - WIRE / 2),
                                        snap(max(x1, x2) + WIRE / 2), snap(y + WIRE / 2)))

        def drop(x, y1, y2):
            script.paint("metal4", Rect(snap(x - WIRE / 2), snap(min(y1, y2) - WIRE / 2),
                                        snap(x + WIRE / 2), snap(max(y1, y2) + WIRE / 2)))

        def landing(track, x):
            y = track.cy
            script.contact("via2", x, y, vertical=False)
            script.paint("metal3", Rect(snap(x - 0.4), snap(y - 0.17), snap(x + 0.4), snap(y + 0.17)))
            script.contact("via3", x, y, vertical=False)
            return y

        # levels in the gap between the mirrors, above the PMOS and below the NMOS
        gap = snap(nmos["bbox"].y2)
        level = {"vcs_n": snap(gap + 0.6), "pb": snap(gap + 0.6 + WIRE_PITCH),
                 "vcs_p": snap(pmos["bbox"].y2 + 0.8), "su": snap(pmos["bbox"].y2 + 0.8 + WIRE_PITCH),
                 "sd": snap(nmos["bbox"].y1 - 0.8), "ibias": snap(nmos["bbox"].y1 - 0.8 - 2 * WIRE_PITCH)}
        spine = cap["top_metal4"]
        x_vcs = snap(max(nmos["bbox"].x2, pmos["bbox"].x2) + WIRE_PITCH)

        # VCS from both B drains to the capacitor's top plate and the top edge
        for mirror, key in ((nmos, "vcs_n"), (pmos, "vcs_p")):
            x = rise(mirror["d"]["B"], level[key], "metal3")
            run(x, spine.cx, level[key])
        drop(x_vcs, level["vcs_n"], top - WIRE / 2)
        pins["VCS"] = Rect(snap(x_vcs - WIRE / 2), snap(top - 1.0), snap(x_vcs + WIRE / 2), top)

        # PB from the NMOS C drain to the PMOS gate spine
        x1 = rise(nmos["d"]["C"], level["pb"], "metal3")
        x2 = rise(pmos["g"], level["pb"], "metal2")
        run(x1, x2, level["pb"])

        # SU and SD from the B source spines to the switch rows
        for net, mirror, channel in (("SU", pmos, "top"), ("SD", nmos, "bottom")):
            key = net.lower()
            x = rise(mirror["sources"]["B"], level[key], "metal3")
            track = tracks[(channel, net)]
            x_track = snap(track.x2 - 0.4)
            y = landing(track, x_track)
            run(x_track, x, level[key])
            drop(x_track, y, level[key])

        # IBIAS from the NMOS gate spine to the left edge
        x = rise(nmos["g"], level["ibias"], "metal2")
        run(0.0, x, level["ibias"])
        pins["IBIAS"] = Rect(0.0, snap(level["ibias"] - WIRE / 2), 1.0, snap(level["ibias"] + WIRE / 2))

        pins["UP"] = pin_left(tracks[("middle", "UP")])
        pins["DN"] = pin_left(tracks[("middle", "DN")])
        return pins

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script(self.name)
        drawn = self.draw(script, footprints)
        layers = {"VDD": "metal3", "VSS": "metal3", "VCS": "metal4", "IBIAS": "metal4", "UP": "metal2",
                  "DN": "metal2"}
        for net in ("VDD", "VSS", "IBIAS", "UP", "DN", "VCS"):
            script.label(net, layers[net], drawn["pins"][net])
        return script
