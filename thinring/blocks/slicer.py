# ============================================================================
# slicer.py  pulse slicer, R1C1 delay, XOR and injection gates
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, Shifted, probe, snap
from thinring.primitives import capacitor
from thinring.primitives.capacitor import MimArray
from thinring.primitives.guard_ring import GuardRing
from thinring.primitives.resistor import Serpentine
from thinring.route import RING_CLEARANCE, RING_WIDTH, Slot, TwoRows, gap

PMOS     = "pfet_01v8"
PMOS_LVT = "pfet_01v8_lvt"
NMOS     = "nfet_01v8"

# ----------------------------------------------------------------------------
# Devices, as in xschem/slicer.sch
# ----------------------------------------------------------------------------

# Each column holds a PMOS over an NMOS on one gate net, with the nets of the
# left stripe, the right stripe and the gate. Stripes are turned so that at
# every x the PMOS net lands above the NMOS net in the inner channel.
DELAY = [
    (("mpt",  PMOS_LVT, 0.62, 5.0,  ("VDD", "DN", "RC")),   ("mnt",  NMOS, 0.42, 8.0,  ("VSS", "DN", "RC"))),
    (("mp3",  PMOS,     0.42, 1.0,  ("VDD", "DL", "DN")),   ("mn3",  NMOS, 0.42, 1.0,  ("VSS", "DL", "DN"))),
    (("mp4",  PMOS,     0.42, 0.15, ("VDD", "DN2", "DL")),  ("mn4",  NMOS, 0.42, 0.15, ("VSS", "DN2", "DL"))),
]

LOGIC = [
    # input buffers, B to BB and BD, BD to BB2 and BD2
    (("mp1",  PMOS, 0.42, 0.15, ("VDD", "BB", "B")),      ("mn1",  NMOS, 0.42, 0.15, ("VSS", "BB", "B"))),
    (("mp2",  PMOS, 0.42, 0.15, ("VDD", "BD", "BB")),     ("mn2",  NMOS, 0.42, 0.15, ("VSS", "BD", "BB"))),
    (("mp5",  PMOS, 0.42, 0.15, ("VDD", "BB2", "BD")),    ("mn5",  NMOS, 0.42, 0.15, ("VSS", "BB2", "BD"))),
    (("mp6",  PMOS, 0.42, 0.15, ("VDD", "BD2", "BB2")),   ("mn6",  NMOS, 0.42, 0.15, ("VSS", "BD2", "BB2"))),
    # NAND3 of X, BD2 and INJ_EN
    (("mbp3", PMOS, 0.42, 0.15, ("VDD", "GP", "INJ_EN")), ("map3", NMOS, 0.42, 0.15, ("VSS", "GPB", "INJ_EN"))),
    (("mbp2", PMOS, 0.42, 0.15, ("GP", "VDD", "BD2")),    ("map2", NMOS, 0.42, 0.15, ("GPB", "GPA", "BD2"))),
    (("mbp1", PMOS, 0.42, 0.15, ("VDD", "GP", "X")),      ("map1", NMOS, 0.42, 0.15, ("GPA", "GP", "X"))),
    # XOR of BD2 and DL as an AOI22, X = not(BD2 DL + BB2 DN2)
    (("mxp1", PMOS, 0.42, 0.15, ("VDD", "XC", "BD2")),    ("mxn1", NMOS, 0.42, 0.15, ("X", "XA", "BD2"))),
    (("mxp2", PMOS, 0.42, 0.15, ("XC", "VDD", "DL")),     ("mxn2", NMOS, 0.42, 0.15, ("XA", "VSS", "DL"))),
    (("mxp4", PMOS, 0.42, 0.15, ("X", "XC", "DN2")),      ("mxn4", NMOS, 0.42, 0.15, ("VSS", "XB", "DN2"))),
    (("mxp3", PMOS, 0.42, 0.15, ("XC", "X", "BB2")),      ("mxn3", NMOS, 0.42, 0.15, ("XB", "X", "BB2"))),
    # NAND3 of X, BB2 and INJ_EN
    (("mbn1", PMOS, 0.42, 0.15, ("GN", "VDD", "X")),      ("man1", NMOS, 0.42, 0.15, ("GN", "GNA", "X"))),
    (("mbn2", PMOS, 0.42, 0.15, ("VDD", "GN", "BB2")),    ("man2", NMOS, 0.42, 0.15, ("GNA", "GNB", "BB2"))),
    (("mbn3", PMOS, 0.42, 0.15, ("GN", "VDD", "INJ_EN")), ("man3", NMOS, 0.42, 0.15, ("GNB", "VSS", "INJ_EN"))),
    # output drivers
    (("mopp", PMOS, 0.84, 0.15, ("VDD", "INJP", "GP")),   ("mopn", NMOS, 0.42, 0.15, ("VSS", "INJP", "GP"))),
    (("monp", PMOS, 0.84, 0.15, ("VDD", "INJN", "GN")),   ("monn", NMOS, 0.42, 0.15, ("VSS", "INJN", "GN"))),
]

# R1 from BD to RC, C1 from R1's RC end to VSS
R1 = {"ohms": 1.09e6, "model": "res_xhigh_po_0p35", "segments": 8, "ends": ("BD", "RC")}
C1 = 27e-15

# ----------------------------------------------------------------------------
# Channels
# ----------------------------------------------------------------------------

# Levels from the bottom of each channel; a tuple shares one level. Gates
# reach no outer channel, so those hold only the input pins and a VSS track
# between the threshold inverter's RC pad and the logic tier.
TIERS = {
    "logic": {
        "bottom": ["INJ_EN", "B"],
        "inner":  ["VSS", ("BB", "GPB", "XA", "XB", "GNB"), ("BD", "GPA", "XC", "GNA"), "BB2", ("BD2", "GN"),
                   ("X", "INJP"), ("GP", "INJN"), "VDD"],
        "top":    [],
    },
    "delay": {
        "bottom": ["VSS"],
        "inner":  ["VSS", ("DN", "DN2"), "DL", "VDD"],
        "top":    [],
    },
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# R1 stands at the left edge over the logic tier's pin channel, with its BD
# end next to the input buffers. The delay tier sits over the logic tier and
# is moved so that the gate riser of mp4 is that of mxp2. C1 stands in the
# upper right corner, so that RC runs on metal4 above the delay tier and
# crosses no other net's riser.
ALIGNED      = ("mp4", "mxp2")
DEVICE_GAP   = 0.2
TIER_GAP     = 1.0
C1_GAP       = 0.5
STRAP_PITCH  = 0.8
STRAP_MARGIN = 0.6
PIN_LENGTH   = 0.5

# Gate risers: metal2 from the gate pad out of the row, then metal3 from
# the PMOS pad to the NMOS pad across the inner channel
RISER_WIDTH = 0.34
RISER_SPACE = 0.3
JOG         = 0.45

# Other metal3 must keep 1.34 um from a MIM plate
CAP_CLEARANCE = 1.4


def slot(entry, gate):
    name, model, w, l, (left, right, _) = entry
    return Slot(name, Device(model, w, l, gate), {"s": left, "d": right})


def tier(name):
    columns = LOGIC if name == "logic" else DELAY
    return TwoRows([slot(p, "top") for p, _ in columns], [slot(n, "bottom") for _, n in columns],
                   columns=True, gap=DEVICE_GAP, **TIERS[name])


class Slicer:
    """R1C1 delay of B, threshold inverter, XOR and the gated output drivers."""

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
        mos = [device for name in TIERS for device in tier(name).devices()]
        return mos + self.resistor.devices() + self.capacitor.devices()

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, script, footprints):
        """Everything in the cell's frame; returns the pins, tracks, risers and bounding box."""
        logic, delay = tier("logic"), tier("delay")
        reach = RING_CLEARANCE + RING_WIDTH

        # R1 in its own ring over the logic tier's pin channel
        segment = footprints[self.resistor.device.key()].bbox
        lift = logic.channels["bottom"].height
        ends = self.resistor.draw(script, footprints, reach, snap(lift + reach - segment.y1))
        r1_ring = GuardRing(ends["bbox"].grown(RING_CLEARANCE).snapped(), "p", RING_WIDTH)
        r1_ring.draw(script)

        # the tiers, moved apart in x until the aligned risers meet
        left = snap(r1_ring.outer.x2 + TIER_GAP)
        dry = {name: tier(name).draw(Script("size"), footprints) for name in TIERS}
        gate_x = {slot.name: slot.placed["g"].cx for rows in dry.values() for slot in rows.pmos}
        shift = snap(gate_x[ALIGNED[1]] - gate_x[ALIGNED[0]])
        logic_x, delay_x = max(left, snap(left - shift)), max(snap(left + shift), left)
        logic_y = 0.0
        logic.draw(Shifted(script, logic_x, logic_y), footprints)
        delay_y = snap(logic_y + logic.channels["top"].y2)
        delay.draw(Shifted(script, delay_x, delay_y), footprints)
        frames = {"logic": (logic, logic_x, logic_y), "delay": (delay, delay_x, delay_y)}

        def level(name, channel, net):
            rows, _, y = frames[name]
            return snap(y + rows.channels[channel].tracks[net])

        # C1 in the upper right corner
        c1_size = self.capacitor.draw(Script("size"), footprints, 0.0, 0.0)["bbox"]
        c1_x = snap(delay_x + delay.right + C1_GAP)
        c1 = self.capacitor.draw(script, footprints, c1_x, snap(r1_ring.outer.y2 - c1_size.height))
        unit = footprints[self.capacitor.device.key()]
        plate = unit.terminals["cap"].moved(c1["bottom"].x1 - unit.bbox.x1, c1["bottom"].y2 - unit.bbox.y1)

        landings = {}

        def land(name, channel, net, x):
            landings.setdefault(name, {}).setdefault((channel, net), []).append(snap(x))

        # gate risers, one for each column, joined where two columns share x
        risers, homes = {}, {}
        for name, (rows, x0, y0) in frames.items():
            for pmos, nmos in zip(rows.pmos, rows.nmos):
                net = self._gate(pmos.name)
                x = snap(x0 + pmos.placed["g"].cx)
                top, bottom = snap(y0 + pmos.placed["g"].cy), snap(y0 + nmos.placed["g"].cy)
                self._jog(script, x, top, JOG)
                self._jog(script, x, bottom, -JOG)
                risers.setdefault((net, x), []).extend([snap(top + JOG), snap(bottom - JOG)])
                homes.setdefault((net, x), set()).add(name)

        # a riser lands on its net's tracks in its own tiers, or else reaches
        # into the tier that drives the net
        def has_track(name, net):
            return any(net in channel.tracks for channel in frames[name][0].channels.values())

        for key, ys in risers.items():
            net = key[0]
            targets = [name for name in homes[key] if has_track(name, net)]
            for name in targets or [name for name in frames if has_track(name, net)]:
                for channel in frames[name][0].channels.values():
                    if net in channel.tracks:
                        land(name, channel.name, net, key[1])
                        ys.append(level(name, channel.name, net))

        # R1: BD end up a metal2 jog into its track, RC end up a metal3
        # column over its own segment
        bd, rc = R1["ends"]
        bd_head, rc_head = ends["b"], ends["a"]
        land("logic", "inner", bd, bd_head.cx)
        band = r1_ring.sides()[3]
        land("logic", "inner", "VSS", band.cx)

        # VSS track under the threshold inverter, between its RC pad and the logic tier
        threshold = next(s for s in delay.nmos if s.name == "mnt").placed.bbox
        for x in (threshold.x1, threshold.x2):
            land("delay", "bottom", "VSS", delay_x + x)

        # supply straps right of the rows and clear of C1's plate, output pins beyond them
        vss_x = snap(max(logic_x + logic.right + STRAP_MARGIN, plate.x2 + CAP_CLEARANCE + RISER_WIDTH / 2))
        vdd_x = snap(vss_x + STRAP_PITCH)
        edge = snap(vdd_x + STRAP_MARGIN)
        for name in frames:
            land(name, "inner", "VSS", vss_x)
            land(name, "inner", "VDD", vdd_x)
        land("delay", "bottom", "VSS", vss_x)
        for net in ("INJP", "INJN"):
            land("logic", "inner", net, edge - 0.2)
        for net in ("B", "INJ_EN"):
            land("logic", "bottom", net, 0.2)

        # tracks
        tracks = {}
        for name, (rows, x0, y0) in frames.items():
            local = {key: [snap(x - x0) for x in xs] for key, xs in landings.get(name, {}).items()}
            rows.finish(Shifted(script, x0, y0), extra_landings=local)
            for key, rect in rows.tracks.items():
                tracks[(name,) + key] = rect.moved(x0, y0)

        # the threshold inverter's riser goes on up to RC's metal4
        rc_y = snap(c1["top_metal4"].y2 - capacitor.STRAP / 2)
        rc_riser = next(x for net, x in risers if net == rc)
        painted = [self._riser(script, x, ys, rc_y if net == rc else None) for (net, x), ys in risers.items()]

        # BD: via1 on the head, metal2 up into the BD track
        bd_y = level("logic", "inner", bd)
        via_y = snap(bd_head.y1 + 0.4)
        script.contact("via1", bd_head.cx, via_y)
        script.paint("metal2", Rect(snap(bd_head.cx - 0.13), snap(via_y - 0.2), snap(bd_head.cx + 0.13), bd_y))

        # RC: via1 and via2 on the head, metal3 up over the segment, metal4
        # along the top across the threshold inverter's riser to C1's strap
        low, high = snap(rc_head.y1 + 0.4), snap(rc_head.y2 - 0.4)
        script.contact("via1", rc_head.cx, low)
        script.paint("metal2", Rect(snap(rc_head.cx - 0.13), snap(low - 0.2),
                                    snap(rc_head.cx + 0.13), snap(high + 0.2)))
        script.contact("via2", rc_head.cx, high)
        painted.append(Rect(snap(rc_head.cx - RISER_WIDTH / 2), snap(high - 0.2),
                            snap(rc_head.cx + RISER_WIDTH / 2), snap(rc_y + 0.2)))
        script.paint("metal3", painted[-1])
        script.contact("via3", rc_head.cx, rc_y)
        script.contact("via3", rc_riser, rc_y)
        script.paint("metal4", Rect(snap(rc_head.cx - 0.2), snap(rc_y - 0.2),
                                    c1["top_metal4"].x2, snap(rc_y + 0.2)))
        self._check_risers(painted, plate)

        # R1's ring onto the logic tier's VSS track
        vss = level("logic", "inner", "VSS")
        tie = snap(vss + 0.6)
        script.contact("mcon", band.cx, tie)
        script.paint("metal1", Rect(snap(band.cx - 0.15), vss, snap(band.cx + 0.15), snap(tie + 0.2)))
        script.contact("via1", band.cx, vss, vertical=False)

        # supply straps; C1's strip runs on in metal3 into the VSS strap
        straps = {}
        for net, x in (("VSS", vss_x), ("VDD", vdd_x)):
            ys = [rect.cy for key, rect in tracks.items() if key[2] == net]
            straps[net] = self._riser(script, x, ys)
        strip = c1["bottom"]
        script.paint("metal3", Rect(strip.x1, strip.y1, vss_x, strip.y2))
        straps["VSS"] = straps["VSS"].union(Rect(vss_x, strip.y1, vss_x, strip.y2))
        script.paint("metal3", straps["VSS"])

        pins = {
            "B":      self._pin_left(tracks[("logic", "bottom", "B")]),
            "INJ_EN": self._pin_left(tracks[("logic", "bottom", "INJ_EN")]),
            "INJP":   self._pin_right(tracks[("logic", "inner", "INJP")]),
            "INJN":   self._pin_right(tracks[("logic", "inner", "INJN")]),
            "VDD":    straps["VDD"],
            "VSS":    straps["VSS"],
        }
        top = max(r1_ring.outer.y2, delay_y + delay.channels["top"].y2, c1["bbox"].y2)
        bbox = Rect(0.0, 0.0, edge, snap(top))
        return {"pins": pins, "bbox": bbox, "tracks": tracks, "risers": risers,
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
    def _gate(name):
        return next(entry[4][2] for column in DELAY + LOGIC for entry in column if entry[0] == name)

    @staticmethod
    def _jog(script, x, y, length):
        """via1 on a gate pad, metal2 out of the row, via2 at its end."""
        script.contact("via1", x, y, vertical=False)
        script.paint("metal2", Rect(snap(x - 0.15), snap(min(y, y + length) - 0.13),
                                    snap(x + 0.15), snap(max(y, y + length) + 0.13)))

    @staticmethod
    def _riser(script, x, ys, reach=None):
        """Metal3 at x with a via2 at every y, running on to reach without one."""
        for y in sorted(set(ys)):
            script.contact("via2", x, y, vertical=False)
        ends = ys + ([reach] if reach is not None else [])
        rect = Rect(snap(x - RISER_WIDTH / 2), snap(min(ends) - 0.17), snap(x + RISER_WIDTH / 2),
                    snap(max(ends) + 0.17))
        script.paint("metal3", rect)
        return rect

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

    @staticmethod
    def _pin_left(track):
        return Rect(track.x1, track.y1, snap(track.x1 + PIN_LENGTH), track.y2)

    @staticmethod
    def _pin_right(track):
        return Rect(snap(track.x2 - PIN_LENGTH), track.y1, track.x2, track.y2)
