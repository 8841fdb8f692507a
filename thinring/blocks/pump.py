# ============================================================================
# pump.py  V_CS charge pump with steered outputs and loop filter
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, Shifted, probe, snap
from thinring.primitives.capacitor import MimArray
from thinring.primitives.mirror import CurrentMirror
from thinring.route import RING_CLEARANCE, RING_WIDTH, FacingRows, Slot, riser, ring_stub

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
NMOS_MIRROR = {"ratio": (5, 1, 1), "pattern": "AACAABA", "fingers": 1}
PMOS_MIRROR = {"ratio": (1, 1), "pattern": "ABBA", "fingers": 2}

# Inverters for UPB and DNB, and the steering pairs. Each output finger
# conducts all the time, into VCS while its pulse is high and into a dump
# otherwise (XP to VSS, XN to VDD), so its long channel never switches.
# The dump stripes carry names of their own in the rows, DUMPP and DUMPN,
# because the rows tie only their own supply, and are joined to VSS and
# VDD outside. VCS likewise is VCSP and VCSN in the rows.
SWITCH = {"w": 0.42, "l": 0.5}
INVERTER = {"w": 0.42, "l": 0.15}
COLUMNS = [
    (("miup", PMOS, INVERTER, ("VDD", "UPB", "UP")),    ("miun", NMOS, INVERTER, ("VSS", "UPB", "UP"))),
    (("mkp",  PMOS, SWITCH,   ("VCSP", "XP", "UPB")),   None),
    (("mkp2", PMOS, SWITCH,   ("XP", "DUMPP", "UP")),   None),
    (("midp", PMOS, INVERTER, ("VDD", "DNB", "DN")),    ("midn", NMOS, INVERTER, ("VSS", "DNB", "DN"))),
    (None, ("mkn",  NMOS, SWITCH, ("VCSN", "XN", "DN"))),
    (None, ("mkn2", NMOS, SWITCH, ("XN", "DUMPN", "DNB"))),
]

# Loop filter, top plate on VCS and bottom plate on VSS
C_LOOP = 4.0e-12

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The PMOS mirror stands over the NMOS mirror at the left, the switch rows
# follow beside the mirrors' spines, and the capacitor closes the row on
# the right. Wiring between the parts runs on metal4, which crosses the
# mirrors' metal2 and metal3 spines freely, and VSS and VDD run as metal3
# rails along the lower and upper edges. IBIAS, UP and DN are pinned at the
# left edge.
BLOCK_GAP   = 3.0
MIRROR_GAP  = 2.4
RAIL        = 1.0
WIRE        = 0.4
WIRE_PITCH  = 0.8
MARGIN      = 1.0
CAP_GAP     = 2.0

# Landings of the switch rows' tracks at their left end, in the rows' frame
PORT_X = {"UP": 0.4, "DN": 1.6, "XN": 3.0, "XP": 3.0}

# Metal4 levels below the NMOS mirror, from the top
LOW_LEVELS = ["ibias", "up", "dn"]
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


class Pump:
    """Segmented mirrors, steering pairs on the output drains, and the loop filter."""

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
        tier = switch_rows().place(footprints)
        nsize = self.nmos.draw(Script("size"), footprints, 0.0, 0.0)["bbox"]

        # mirrors at the left, above the levels of IBIAS, UP and DN
        n_y = snap(RAIL + BLOCK_GAP + len(LOW_LEVELS) * WIRE_PITCH)
        p_y = snap(n_y + nsize.height + MIRROR_GAP)
        nmos = self.nmos.draw(script, footprints, MARGIN, n_y)
        pmos = self.pmos.draw(script, footprints, MARGIN, p_y)
        mirror_right = max(nmos["bbox"].x2, pmos["bbox"].x2)

        # switch rows beside the output spines, centred on the gap
        rows_x = snap(mirror_right + BLOCK_GAP)
        ring_right = snap(tier.right_devices + reach)
        x_vss, x_vdd = snap(ring_right + 0.6), snap(ring_right + 1.4)
        x_dumpp, x_dumpn = snap(ring_right + 2.2), snap(ring_right + 3.0)
        right_end = snap(tier.right_devices)
        ports = [("middle", "UP", PORT_X["UP"]), ("middle", "DN", PORT_X["DN"]),
                 ("bottom", "XN", PORT_X["XN"]), ("top", "XP", PORT_X["XP"]),
                 ("top", "VCSP", snap(right_end + 0.4)), ("bottom", "VCSN", snap(right_end + 0.4)),
                 ("top", "DUMPP", x_dumpp), ("bottom", "DUMPN", x_dumpn)]
        tier.route(ports, middle=MIDDLE)
        rows_y = snap(nmos["bbox"].y2 + MIRROR_GAP / 2 - tier.height / 2)
        tracks = {key: rect.moved(rows_x, rows_y) for key, rect in
                  tier.draw(Shifted(script, rows_x, rows_y)).items()}

        # capacitor, its bottom strip down onto the VSS rail clear of the
        # top plate's pad
        cap_x = snap(rows_x + x_dumpn + CAP_GAP)
        cap = self.capacitor.draw(script, footprints, cap_x, snap(RAIL + BLOCK_GAP))
        strip = cap["bottom"]
        script.paint("metal3", Rect(strip.x1, 0.0, strip.x2, strip.y2))
        right = cap["bbox"].x2
        top = snap(max(pmos["bbox"].y2 + BLOCK_GAP + 2 * WIRE_PITCH, cap["bbox"].y2 + BLOCK_GAP,
                       rows_y + tier.height + BLOCK_GAP))

        # supply rails along the edges
        vss = Rect(0.0, 0.0, right, RAIL)
        vdd = Rect(0.0, snap(top - RAIL), right, top)
        script.paint("metal3", vss)
        script.paint("metal3", vdd)

        # switch rings onto risers, and the dumps onto risers of their own
        for ring, x, rail in ((tier.nring, x_vss, vss), (tier.pring, x_vdd, vdd)):
            y = ring_stub(script, ring.sides()[3].moved(rows_x, rows_y), snap(rows_x + x))
            riser(script, snap(rows_x + x), [y], [rail.cy])
        for net, channel, x, rail in (("DUMPP", "top", x_dumpp, vss), ("DUMPN", "bottom", x_dumpn, vdd)):
            track = tracks[(channel, net)]
            riser(script, snap(rows_x + x), [track.cy], [rail.cy])

        # mirror source spines onto their rings, and the rings onto the rails
        for mirror, rail, side in ((nmos, vss, "bottom"), (pmos, vdd, "top")):
            spine = mirror["s"]
            _, landing = mirror["ring"].tie(script, spine.cx, side)
            if side == "bottom":
                script.paint("metal1", Rect(spine.x1, landing.y1, spine.x2, snap(spine.y1 + 0.3)))
            else:
                script.paint("metal1", Rect(spine.x1, snap(spine.y2 - 0.3), spine.x2, landing.y2))
            x = snap(spine.cx)
            script.contact("via1", x, landing.cy, vertical=False)
            riser(script, x, [landing.cy], [rail.cy])

        pins = self.wire(script, tracks, nmos, pmos, cap, top)
        pins.update({"VDD": vdd, "VSS": vss})
        return {"pins": pins, "bbox": Rect(0.0, 0.0, right, top)}

    def wire(self, script, tracks, nmos, pmos, cap, top):
        """Metal4 between the mirrors' spines, the switch rows and the capacitor.

        Each spine runs on in its own metal to a level of its own outside the
        mirror rings, where a metal4 run leaves it. UP and DN drop from their
        tracks on metal3 to levels below the NMOS mirror and run on metal4
        to the left edge, as IBIAS does.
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

        def drop(x, y1, y2, layer="metal4"):
            width = WIRE if layer == "metal4" else 0.34
            script.paint(layer, Rect(snap(x - width / 2), snap(min(y1, y2) - width / 2),
                                     snap(x + width / 2), snap(max(y1, y2) + width / 2)))

        def landing(track, x, upper="metal4"):
            y = track.cy
            script.contact("via2", x, y, vertical=False)
            script.paint("metal3", Rect(snap(x - 0.4), snap(y - 0.17), snap(x + 0.4), snap(y + 0.17)))
            if upper == "metal4":
                script.contact("via3", x, y, vertical=False)
            return y

        gap = snap(nmos["bbox"].y2)
        low = snap(nmos["bbox"].y1 - 0.8)
        level = {"xn": snap(gap + 0.6), "pb": snap(gap + 0.6 + WIRE_PITCH), "xp": snap(pmos["bbox"].y2 + 0.8)}
        level.update({net: snap(low - index * WIRE_PITCH) for index, net in enumerate(LOW_LEVELS)})

        # XP and XN from the output drains to the steering pairs
        for net, mirror, channel in (("XP", pmos, "top"), ("XN", nmos, "bottom")):
            key = net.lower()
            x = rise(mirror["d"]["B"], level[key], "metal3")
            track = tracks[(channel, net)]
            x_track = snap(track.x1 + 0.4)
            y = landing(track, x_track)
            run(x, x_track, level[key])
            drop(x_track, y, level[key])

        # VCS from both steering pairs along their tracks to the capacitor
        spine = cap["top_metal4"]
        ys = []
        for net, channel in (("VCSP", "top"), ("VCSN", "bottom")):
            track = tracks[(channel, net)]
            x_track = snap(track.x2 - 0.4)
            y = landing(track, x_track)
            run(x_track, spine.cx, y)
            ys.append(y)
        if not all(spine.y1 + 0.5 <= y <= spine.y2 - 0.5 for y in ys):
            raise LayoutError("a VCS track misses the capacitor's top plate spine")
        pins["VCS"] = Rect(snap(spine.cx - WIRE / 2), snap(ys[0] - WIRE / 2), snap(spine.cx + WIRE / 2),
                           snap(ys[0] + WIRE / 2))

        # PB from the NMOS C drain to the PMOS gate spine
        x1 = rise(nmos["d"]["C"], level["pb"], "metal3")
        x2 = rise(pmos["g"], level["pb"], "metal2")
        run(x1, x2, level["pb"])

        # IBIAS from the NMOS gate spine, UP and DN from their tracks, to the left edge
        x = rise(nmos["g"], level["ibias"], "metal2")
        run(0.0, x, level["ibias"])
        for net in ("UP", "DN"):
            track = tracks[("middle", net)]
            x = snap(track.x1 + 0.4)
            y = landing(track, x, upper="metal3")
            drop(x, y, level[net.lower()], "metal3")
            script.contact("via3", x, level[net.lower()], vertical=True)
            run(0.0, x, level[net.lower()])
        for net in ("IBIAS", "UP", "DN"):
            y = level[net.lower()]
            pins[net] = Rect(0.0, snap(y - WIRE / 2), 1.0, snap(y + WIRE / 2))
        return pins

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script(self.name)
        drawn = self.draw(script, footprints)
        layers = {"VDD": "metal3", "VSS": "metal3", "VCS": "metal4", "IBIAS": "metal4", "UP": "metal4",
                  "DN": "metal4"}
        for net in ("VDD", "VSS", "IBIAS", "UP", "DN", "VCS"):
            script.label(net, layers[net], drawn["pins"][net])
        return script
