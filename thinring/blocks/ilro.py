# ============================================================================
# ilro.py  four-stage injection-locked ring with node loads
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, Shifted, probe, snap
from thinring.primitives.resistor import Serpentine
from thinring.primitives.switch import InjectionSwitch
from thinring.route import RING_CLEARANCE, RING_WIDTH, FacingRows, Slot

PMOS = "pfet_01v8"
NMOS = "nfet_01v8"

# ----------------------------------------------------------------------------
# Devices, as in xschem/ilro_delay.sch, xschem/ilro_load.sch and xschem/ilro.sch
# ----------------------------------------------------------------------------

SWITCH = InjectionSwitch(w=1.0, l=0.15)

# Degeneration resistor from VDD to vdeg
RESISTOR = {"segments": 6, "length": 15.0}


def stage_columns(switch_p=SWITCH, switch_n=SWITCH, output=False):
    """One loaded stage, P over N, each entry (name, w, l, (left, right, gate)).

    The bias sources stand at the outer end. Each inverter's output stripe
    faces the latch device on the same node, so one drain link carries the
    node across the middle channel. A switch stands on either side of the
    core and the taps follow it. The taps share one limiter mirrored from VBP.
    """
    p, n = switch_p.device, switch_n.device
    columns = [
        (("msrc",  3.0,  0.45, ("vdeg", "vsrc", "VCS")), None),
        (("mfix1", 1.0,  2.0,  ("vsrc", "VDD", "VBP")),  None),
        (("mlim",  1.0,  2.0,  ("VDD", "vtap", "VBP")),  None),
        (("mfix2", 1.0,  2.0,  ("VDD", "vsrc", "VBP")),  None),
        (None, ("mswn", n.w, n.l, ("OUTN", "VSS", "GN"))),
        (("mpn",  0.42, 0.5,  ("vsrc", "OUTN", "INP")),  ("mnn",  0.42, 0.15, ("VSS", "OUTN", "INP"))),
        (("mlpn", 0.42, 1.0,  ("OUTN", "vsrc", "OUTP")), ("mlnn", 0.42, 0.15, ("OUTN", "VSS", "OUTP"))),
        (("mlpp", 0.42, 1.0,  ("vsrc", "OUTP", "OUTN")), ("mlnp", 0.42, 0.15, ("VSS", "OUTP", "OUTN"))),
        (("mpp",  0.42, 0.5,  ("OUTP", "vsrc", "INN")),  ("mnp",  0.42, 0.15, ("OUTP", "VSS", "INN"))),
        (None, ("mswp", p.w, p.l, ("VSS", "OUTP", "GP"))),
        (("mtpp", 0.42, 0.15, ("vtap", "YP", "OUTP")),   ("mtnp", 0.42, 0.15, ("VSS", "YP", "OUTP"))),
        (("mtpn", 0.42, 0.15, ("vtap", "YN", "OUTN")),   ("mtnn", 0.42, 0.15, ("VSS", "YN", "OUTN"))),
    ]
    if output:
        columns.append((("mop", 0.42, 2.0, ("VDD", "Z", "YN")), ("mon", 0.42, 2.0, ("VSS", "Z", "YN"))))
    return columns


def _slot(entry, model, gate, mirrored):
    if entry is None:
        return None
    name, w, l, (left, right, gate_net) = entry
    if mirrored:
        left, right = right, left
    return Slot(name, Device(model, w, l, gate), {"s": left, "d": right, "g": gate_net})


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

COLUMN_GAP    = 0.4
RESISTOR_GAP  = 1.0
RESISTOR_DROP = -4.0
SEGMENT_SPACE = 0.27
PLATE_HEIGHT  = 4.0
PLATE_MARGIN  = 0.6
PLATE_SPACE   = 0.6
SHEET_OVERHANG = 1.5
ROW_GAP       = PLATE_HEIGHT + 2 * PLATE_MARGIN
HALF_GAP      = 2.0
STRAP_PITCH   = 1.0
STRAP_WIDTH   = 0.34
RUN_WIDTH     = 0.3
LEVEL_PITCH   = 0.7
RUN_PITCH     = 2.0
EDGE_MARGIN   = 1.0

# Ring nodes: source stage and port, sink stage and port
NODES = {
    "V1P": (1, "OUTP", 2, "INN"), "V1N": (1, "OUTN", 2, "INP"),
    "V2P": (2, "OUTP", 3, "INN"), "V2N": (2, "OUTN", 3, "INP"),
    "V3P": (3, "OUTP", 4, "INN"), "V3N": (3, "OUTN", 4, "INP"),
    "V4P": (4, "OUTP", 1, "INP"), "V4N": (4, "OUTN", 1, "INN"),
}

# Stages 1 and 2 form the upper row and 4 and 3 the lower one. Stages 2 and
# 3 are mirrored, so the four cores meet at the middle of the block
PLACES = {1: ("upper", False), 2: ("upper", True), 3: ("lower", True), 4: ("lower", False)}

# Where each run leaves or enters a stage, between the two named columns.
# A vertical run between rows keeps one x in both stages; a run within a
# row drops to a metal4 level over the N row.
VERTICAL = {"V2P": ("mlpp", "mpp"), "V2N": ("mpn", "mlpn"),
            "V4P": ("mpn", "mlpn"), "V4N": ("mlpp", "mpp")}
ACROSS = {"V1P": (("mswp", "mtpp"), ("mpp", "mswp")), "V1N": (("mtpp", "mtpn"), ("mswn", "mpn")),
          "V3P": (("mswp", "mtpp"), ("mpp", "mswp")), "V3N": (("mtpp", "mtpn"), ("mswn", "mpn"))}

# Node loads: a metal2 plate over a metal1 sheet on a supply, widths in um.
# The ring's centring needs about 16 fF on every node and the wiring alone
# gives 8 to 10 fF, so each plate makes up the rest. V2 and V4 load in the
# band between the rows, V1 above the upper row and V3 below the lower one.
PLATES = {"V1P": 5.2, "V1N": 3.3, "V2P": 9.4, "V2N": 7.5,
          "V3P": 6.5, "V3N": 3.9, "V4P": 8.0, "V4N": 6.4}

# Middle levels from the N row up. The two outputs lie two levels apart with
# GP between them, which is VSS in every stage but the first, to hold down
# their coupling; it counts twice against the ring's speed.
MIDDLE = [["OUTP", "VCS"], ["GP"], ["OUTN", "VBP"], ["GN", "INP", "INN", "YN", "Z"]]

# Where the two stages of a run between the rows differ in width, the run
# jogs on metal4 in the band between the rows, each node at its own height
JOGS = {"V2P": 0.8, "V2N": 1.5, "V4P": 0.8, "V4N": 1.5}

# Injection pulses leave stage 1 upwards, beside the switch gates
INJECTION = {"GN": ("INJP", ("mfix2", "mswn")), "GP": ("INJN", ("mpp", "mswp"))}

# Outer straps from the edge inwards
STRAPS = ["VSS", "VDD", "VBP", "VCS"]


class RingStage:
    """One loaded delay stage on facing rows; its serpentine stands at the block's edge."""

    def __init__(self, switch_p=SWITCH, switch_n=SWITCH, output=False, mirrored=False):
        columns = stage_columns(switch_p, switch_n, output)
        if mirrored:
            columns = columns[::-1]
        self.rows = FacingRows([(_slot(p, PMOS, "bottom", mirrored), _slot(n, NMOS, "top", mirrored))
                                for p, n in columns], gap=COLUMN_GAP)
        self.names = [(p or n)[0] for p, n in columns]
        self.resistor = Serpentine(RESISTOR["segments"], RESISTOR["length"])
        self.mirrored = mirrored
        self.output = output

    def devices(self):
        return self.rows.devices() + self.resistor.devices()

    def gate(self, name):
        return self.rows.gate_x[self.names.index(name)]

    def between(self, a, b):
        return snap((self.gate(a) + self.gate(b)) / 2)

    def outward(self, name, distance):
        """x beyond a column on the side towards the other half of the block."""
        return snap(self.gate(name) + (-distance if self.mirrored else distance))

    def place(self, footprints):
        self.footprints = footprints
        self.rows.place(footprints)
        self.x1 = 0.0
        self.x2 = snap(self.rows.right_devices + RING_CLEARANCE + RING_WIDTH)
        return self

    def route(self, ports):
        self.rows.route(ports=ports, middle=MIDDLE)
        self.height = self.rows.height
        return self

    def draw(self, script):
        self.tracks = self.rows.draw(script)
        return self.tracks

    def track(self, net, channel="middle"):
        return self.tracks[(channel, net)]


class Ring:
    """Four loaded stages in two rows with their cores at the middle."""

    def __init__(self, stages=None):
        self.stages = stages or {index: RingStage(output=index in (2, 3), mirrored=PLACES[index][1])
                                 for index in (1, 2, 3, 4)}

    def devices(self):
        devices = []
        for stage in self.stages.values():
            devices += stage.devices()
        return devices

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script("ilro")
        stages = self.stages
        for stage in stages.values():
            stage.place(footprints)

        # horizontal frame: left stages end at x = 0, right ones start at HALF_GAP
        origin_x = {}
        for index, stage in stages.items():
            origin_x[index] = snap(HALF_GAP - stage.x1) if PLACES[index][1] else snap(-stage.x2)

        # serpentines beyond each half, the lower row's stage next to the rows
        resistor = stages[1].resistor
        segment = footprints[resistor.device.key()]
        pitch = snap(resistor.device.w + SEGMENT_SPACE)
        width = snap((RESISTOR["segments"] - 1) * pitch + segment.bbox.width)
        left_edge = min(origin_x[i] + stages[i].x1 for i in (1, 4))
        right_edge = max(origin_x[i] + stages[i].x2 for i in (2, 3))
        serpentines = {
            4: snap(left_edge - RESISTOR_GAP - width), 1: snap(left_edge - 2 * RESISTOR_GAP - 2 * width),
            3: snap(right_edge + RESISTOR_GAP), 2: snap(right_edge + 2 * RESISTOR_GAP + width),
        }
        resistor_y = snap(RESISTOR_DROP - segment.bbox.y1)
        heads = {}
        for index, x in serpentines.items():
            first = snap(x - segment.bbox.x1 + segment.terminals["m"].cx)
            last = snap(first + (RESISTOR["segments"] - 1) * pitch)
            inner, outer = (first, last) if PLACES[index][1] else (last, first)
            heads[index] = {"vdeg": inner, "VDD": outer}
        head = segment.terminals["m"]
        head_low = snap(resistor_y + head.y1 + 0.3)
        head_high = snap(resistor_y + head.y2 - 0.3)
        outer_left = serpentines[1] - RESISTOR_GAP
        outer_right = serpentines[2] + width + RESISTOR_GAP
        straps_left = {net: snap(outer_left - STRAP_PITCH * k) for k, net in enumerate(STRAPS)}
        straps_right = {net: snap(outer_right + STRAP_PITCH * k) for k, net in enumerate(STRAPS)}

        def local(index, x):
            return snap(x - origin_x[index])

        # ports of every stage in its own frame
        ports = {index: [] for index in stages}
        for net, (source, out_port, sink, in_port) in NODES.items():
            if net in VERTICAL:
                a, b = VERTICAL[net]
                ports[source].append(("middle", out_port, stages[source].between(a, b)))
                ports[sink].append(("middle", in_port, stages[sink].between(a, b)))
            else:
                (a, b), (c, d) = ACROSS[net]
                ports[source].append(("middle", out_port, stages[source].between(a, b)))
                ports[sink].append(("middle", in_port, stages[sink].between(c, d)))
        for index, stage in stages.items():
            straps = straps_right if PLACES[index][1] else straps_left
            for net in ("VCS", "VBP"):
                ports[index].append(("middle", net, local(index, straps[net])))
            ports[index].append(("top", "vdeg", local(index, heads[index]["vdeg"])))
            if index == 1:
                for net, (_, (a, b)) in INJECTION.items():
                    ports[index].append(("middle", net, stage.between(a, b)))
            else:
                for net in ("GP", "GN"):
                    ports[index].append(("middle", net, local(index, straps["VSS"])))
            if stage.output:
                ports[index].append(("middle", "Z", stage.outward("mop", 0.8)))
            stage.route(ports[index])

        # vertical frame
        lower = max(stages[i].height for i in (3, 4))
        upper_y = snap(lower + ROW_GAP)
        origin_y = {1: upper_y, 2: upper_y, 3: 0.0, 4: 0.0}
        for index, stage in stages.items():
            stage.draw(Shifted(script, origin_x[index], origin_y[index]))
        top_edge = snap(max(upper_y + max(stages[i].height for i in (1, 2))
                            + 3 * PLATE_MARGIN + RUN_PITCH + PLATE_HEIGHT, resistor_y + segment.bbox.y2))
        bottom_edge = snap(min(-3 * PLATE_MARGIN - RUN_PITCH - PLATE_HEIGHT, resistor_y + segment.bbox.y1)
                           - EDGE_MARGIN)

        def track(index, net, channel="middle"):
            return stages[index].track(net, channel).moved(origin_x[index], origin_y[index])

        def x_of(index, x):
            return snap(origin_x[index] + x)

        # serpentines, vdeg up to each stage's top channel on metal3
        for index, x in serpentines.items():
            resistor.draw(script, footprints, x, resistor_y)
            hx, y = heads[index]["vdeg"], track(index, "vdeg", "top").cy
            script.contact("via1", hx, head_high, vertical=True)
            script.contact("via2", hx, snap(head_high + 0.5), vertical=True)
            script.paint("metal2", Rect(snap(hx - 0.2), snap(head_high - 0.2), snap(hx + 0.2), snap(head_high + 0.7)))
            script.contact("via2", hx, y, vertical=False)
            script.paint("metal3", Rect(snap(hx - 0.17), snap(head_high + 0.3), snap(hx + 0.17), snap(y + 0.2)))

        # runs between the rows on metal3
        for net, (a, b) in VERTICAL.items():
            source, out_port, sink, in_port = NODES[net]
            low, high = sorted([source, sink], key=lambda i: origin_y[i])
            low_port = out_port if low == source else in_port
            high_port = in_port if low == source else out_port
            x_low = x_of(low, stages[low].between(a, b))
            x_high = x_of(high, stages[high].between(a, b))
            y_low, y_high = track(low, low_port).cy, track(high, high_port).cy
            wire = self._riser(script, x_low, y_low, x_high, y_high, snap(lower + JOGS[net]))
            script.label(net, "metal3", wire, port=False)

        # runs within a row on metal4, V1 above the upper row and V3 below the lower one
        upper_top = snap(upper_y + max(stages[i].height for i in (1, 2)))
        bands = {"V1": (snap(upper_top + PLATE_MARGIN), 1), "V3": (snap(-PLATE_MARGIN), -1)}
        levels, run_x = {}, {}
        for prefix, (start, sense) in bands.items():
            for k, suffix in enumerate("PN"):
                levels[prefix + suffix] = snap(start + sense * k * RUN_PITCH)
        for net in ("V1P", "V1N", "V3P", "V3N"):
            source, out_port, sink, in_port = NODES[net]
            (a, b), (c, d) = ACROSS[net]
            run_x[net] = [x_of(source, stages[source].between(a, b)), x_of(sink, stages[sink].between(c, d))]
            for x, y in zip(run_x[net], (track(source, out_port).cy, track(sink, in_port).cy)):
                script.contact("via2", x, y, vertical=False)
                script.paint("metal3", Rect(snap(x - 0.17), snap(min(y, levels[net]) - 0.2), snap(x + 0.17),
                                            snap(max(y, levels[net]) + 0.2)))
                script.contact("via3", x, levels[net], vertical=True)

        # node loads
        exits = {"V2NBUF": x_of(2, stages[2].outward("mop", 0.8)), "OSC": x_of(3, stages[3].outward("mop", 0.8))}
        risers = {net: x_of(NODES[net][0], stages[NODES[net][0]].between(*VERTICAL[net])) for net in VERTICAL}
        spans = {}
        spans["V1P"] = (snap(exits["V2NBUF"] + PLATE_SPACE), None)
        spans["V1N"] = (snap(exits["V2NBUF"] + 2 * PLATE_SPACE + PLATES["V1P"]), None)
        spans["V3P"] = (None, snap(exits["OSC"] - PLATE_SPACE))
        spans["V3N"] = (None, snap(exits["OSC"] - 2 * PLATE_SPACE - PLATES["V3P"]))
        spans["V4P"] = (None, snap(risers["V4P"] + PLATE_SPACE))
        spans["V4N"] = (snap(risers["V4N"] - PLATE_SPACE), None)
        spans["V2P"] = (None, snap(risers["V2P"] + PLATE_SPACE))
        spans["V2N"] = (snap(risers["V2N"] - PLATE_SPACE), None)
        plate_y = {"V1": snap(upper_top + PLATE_MARGIN + RUN_PITCH + PLATE_MARGIN),
                   "V3": snap(-PLATE_MARGIN - RUN_PITCH - PLATE_MARGIN - PLATE_HEIGHT),
                   "V2": snap(lower + PLATE_MARGIN), "V4": snap(lower + PLATE_MARGIN)}
        plates = {}
        for net, (x1, x2) in spans.items():
            x1 = x1 if x1 is not None else snap(x2 - PLATES[net])
            x2 = x2 if x2 is not None else snap(x1 + PLATES[net])
            y1 = plate_y[net[:2]]
            plates[net] = Rect(x1, y1, x2, snap(y1 + PLATE_HEIGHT))
        names = sorted(plates)
        for index, net in enumerate(names):
            for other in names[index + 1:]:
                a, b = plates[net], plates[other]
                if a.x1 < b.x2 + PLATE_SPACE - 1e-6 and b.x1 < a.x2 + PLATE_SPACE - 1e-6 and \
                        a.y1 < b.y2 and b.y1 < a.y2:
                    raise LayoutError(f"the loads of {net} and {other} overlap")
        for net, plate in plates.items():
            script.paint("metal2", plate)
            if net in risers:
                script.contact("via2", risers[net], snap(plate.cy), vertical=False)
                continue
            # the plate's via on its own stub, else the free place nearest its middle
            y = snap(plate.cy)
            stubs = [v for other, xs in run_x.items() if other != net and other[:2] == net[:2] for v in xs]
            own = [v for v in run_x[net] if plate.x1 + 0.5 < v < plate.x2 - 0.5]
            places = [snap(plate.x1 + 0.5 + 0.05 * k) for k in range(int((plate.width - 1.0) / 0.05) + 1)]
            free = [v for v in own + sorted(places, key=lambda v: abs(v - plate.cx))
                    if all(abs(v - stub) >= 1.0 for stub in stubs)]
            if not free:
                raise LayoutError(f"the load of {net} has no place clear of the other stubs")
            x = free[0]
            run_x[net].append(x)
            script.contact("via2", x, y, vertical=False)
            script.contact("via3", x, levels[net], vertical=True)
            script.paint("metal3", Rect(snap(x - 0.17), snap(min(y, levels[net]) - 0.2), snap(x + 0.17),
                                        snap(max(y, levels[net]) + 0.2)))
        for net in ("V1P", "V1N", "V3P", "V3N"):
            xs = run_x[net]
            wire = Rect(snap(min(xs) - 0.2), snap(levels[net] - RUN_WIDTH / 2), snap(max(xs) + 0.2),
                        snap(levels[net] + RUN_WIDTH / 2))
            script.paint("metal4", wire)
            script.label(net, "metal4", wire, port=False)

        # sheets under the loads
        sheets = {}
        for band, members in (("upper", ("V1P", "V1N")), ("row", ("V2P", "V2N", "V4P", "V4N")),
                              ("lower", ("V3P", "V3N"))):
            x1 = snap(min(plates[n].x1 for n in members) - SHEET_OVERHANG)
            x2 = snap(max(plates[n].x2 for n in members) + SHEET_OVERHANG)
            y1 = snap(min(plates[n].y1 for n in members) - 0.3)
            y2 = snap(max(plates[n].y2 for n in members) + 0.3)
            if band == "row":
                y1, y2 = snap(lower + 0.3), snap(upper_y + 0.4)
            sheets[band] = Rect(x1, y1, x2, y2)
            script.paint("metal1", sheets[band])
        # outer straps on metal3 and their buses on metal4
        buses = {"VSS": bottom_edge, "VDD": snap(top_edge + EDGE_MARGIN),
                 "VBP": snap(top_edge + EDGE_MARGIN + LEVEL_PITCH),
                 "VCS": snap(top_edge + EDGE_MARGIN + 2 * LEVEL_PITCH)}
        pins = {}
        for net in STRAPS:
            ends = []
            for straps, members in ((straps_left, (1, 4)), (straps_right, (2, 3))):
                x = straps[net]
                ys = [buses[net]]
                for index in members:
                    taps = {"VCS": ["VCS"], "VBP": ["VBP"], "VSS": ["GP", "GN"], "VDD": []}[net]
                    for gate in taps:
                        if index == 1 and gate in ("GP", "GN"):
                            continue
                        y = track(index, gate).cy
                        script.contact("via2", x, y, vertical=False)
                        ys.append(y)
                ys += self._supply_ties(script, stages, members, origin_x, origin_y, net, x)
                if net == "VDD":
                    for index in members:
                        hx = heads[index]["VDD"]
                        script.contact("via1", hx, head_low, vertical=True)
                        script.paint("metal2", Rect(snap(min(hx, x) - 0.2), snap(head_low - 0.14),
                                                    snap(max(hx, x) + 0.2), snap(head_low + 0.14)))
                        script.contact("via2", x, head_low, vertical=False)
                        ys.append(head_low)
                strap = Rect(snap(x - STRAP_WIDTH / 2), snap(min(ys) - 0.2), snap(x + STRAP_WIDTH / 2),
                             snap(max(ys) + 0.2))
                script.paint("metal3", strap)
                script.contact("via3", x, buses[net], vertical=True)
                ends.append(x)
                if straps is straps_left:
                    pins[net] = strap
            bus = Rect(snap(min(ends) - 0.2), snap(buses[net] - RUN_WIDTH / 2), snap(max(ends) + 0.2),
                       snap(buses[net] + RUN_WIDTH / 2))
            script.paint("metal4", bus)

        # sheets onto their supplies; the row band's sheet meets the upper
        # N rings' ties, the others go up or down to their buses
        sheet = sheets["row"]
        ties = [rect.moved(origin_x[index], origin_y[index]) for index in (1, 2)
                for net, rect in stages[index].rows.metal1 if net == "VSS"]
        if not any(t.x1 < sheet.x2 and sheet.x1 < t.x2 and t.y1 < sheet.y2 and sheet.y1 < t.y2 for t in ties):
            raise LayoutError("the sheet between the rows meets no VSS tie of the upper row")
        for band, net, x, sense in (("upper", "VDD", snap(sheets["upper"].x2 - 0.6), 1),
                                    ("lower", "VSS", snap(sheets["lower"].x1 + 0.6), -1)):
            sheet = sheets[band]
            y = snap(sheet.cy)
            script.contact("via1", x, y, vertical=True)
            script.contact("via2", x, snap(y + sense * 0.6), vertical=True)
            script.paint("metal2", Rect(snap(x - 0.2), snap(min(y, y + sense * 0.6) - 0.25), snap(x + 0.2),
                                        snap(max(y, y + sense * 0.6) + 0.25)))
            bus = buses[net]
            script.paint("metal3", Rect(snap(x - 0.17), snap(min(y + sense * 0.6, bus) - 0.2), snap(x + 0.17),
                                        snap(max(y + sense * 0.6, bus) + 0.2)))
            script.contact("via3", x, bus, vertical=True)

        # injection pulses and outputs leave on metal3
        top_pins = snap(buses["VCS"] + EDGE_MARGIN)
        for net, (port, (a, b)) in INJECTION.items():
            pins[port] = self._exit(script, x_of(1, stages[1].between(a, b)), track(1, net).cy, top_pins)
        pins["V2NBUF"] = self._exit(script, x_of(2, stages[2].outward("mop", 0.8)), track(2, "Z").cy, top_pins)
        pins["OSC"] = self._exit(script, x_of(3, stages[3].outward("mop", 0.8)), track(3, "Z").cy,
                                 snap(bottom_edge - EDGE_MARGIN))

        for port in ("INJP", "INJN", "VCS", "VBP", "OSC", "V2NBUF", "VDD", "VSS"):
            script.label(port, "metal3", pins[port])
        return script

    # ------------------------------------------------------------------------
    # Wires
    # ------------------------------------------------------------------------

    @staticmethod
    def _riser(script, x_low, y_low, x_high, y_high, y_jog):
        """metal3 from a lower track to an upper one, with a metal4 jog where the columns differ."""
        script.contact("via2", x_low, y_low, vertical=False)
        script.contact("via2", x_high, y_high, vertical=False)
        if abs(x_low - x_high) < 1e-6:
            wire = Rect(snap(x_low - 0.17), snap(y_low - 0.2), snap(x_low + 0.17), snap(y_high + 0.2))
            script.paint("metal3", wire)
            return wire
        script.paint("metal3", Rect(snap(x_low - 0.17), snap(y_low - 0.2), snap(x_low + 0.17), snap(y_jog + 0.2)))
        script.paint("metal3", Rect(snap(x_high - 0.17), snap(y_jog - 0.2), snap(x_high + 0.17), snap(y_high + 0.2)))
        for x in (x_low, x_high):
            script.contact("via3", x, y_jog, vertical=True)
        script.paint("metal4", Rect(snap(min(x_low, x_high) - 0.2), snap(y_jog - RUN_WIDTH / 2),
                                    snap(max(x_low, x_high) + 0.2), snap(y_jog + RUN_WIDTH / 2)))
        return Rect(snap(x_low - 0.17), snap(y_low - 0.2), snap(x_low + 0.17), snap(y_jog + 0.2))

    @staticmethod
    def _exit(script, x, y, edge):
        script.contact("via2", x, y, vertical=False)
        wire = Rect(snap(x - 0.17), snap(min(y, edge) - 0.2), snap(x + 0.17), snap(max(y, edge) + 0.2))
        script.paint("metal3", wire)
        return Rect(wire.x1, snap(edge - 0.2), wire.x2, snap(edge + 0.2))

    @staticmethod
    def _supply_ties(script, stages, members, origin_x, origin_y, net, x):
        """Ring corners onto a supply strap through metal2 stubs."""
        if net not in ("VDD", "VSS"):
            return []
        ys = []
        for index in members:
            stage, dx, dy = stages[index], origin_x[index], origin_y[index]
            ring = stage.rows.pring if net == "VDD" else stage.rows.nring
            band = ring.sides()[1] if net == "VDD" else ring.sides()[0]
            corner = snap(dx + (band.x2 - 0.4 if stage.mirrored else band.x1 + 0.4))
            y = snap(dy + band.cy)
            script.contact("mcon", corner, y, vertical=False)
            script.contact("via1", corner, y, vertical=False)
            script.paint("metal2", Rect(snap(min(corner, x) - 0.2), snap(y - 0.14), snap(max(corner, x) + 0.2),
                                        snap(y + 0.14)))
            script.contact("via2", x, y, vertical=False)
            ys.append(y)
        return ys
