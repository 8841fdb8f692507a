# ============================================================================
# ilro.py  four-stage injection-locked ring with node loads
# ============================================================================

from thinring.blocks.ilro_delay import BOTTOM, COLUMNS, INNER, TOP, DelayStage, slot
from thinring.magic import CONTACTS, LayoutError, Rect, Script, Shifted, centred, probe, snap
from thinring.primitives.switch import InjectionSwitch
from thinring.route import TRACK_WIDTH, TwoRows

# ----------------------------------------------------------------------------
# Devices, as in xschem/ilro_load.sch and xschem/ilro_out.sch
# ----------------------------------------------------------------------------

SWITCH = InjectionSwitch(w=1.0, l=0.15)


def load_columns(switch_p=SWITCH, switch_n=SWITCH):
    """Tap inverters and switches on both outputs of a stage, nets (s, d, g).

    The taps share one limiter mirrored from VBP, so their crowbar current
    on the slow ring edges stays under the 100 nA of one unit.
    """
    return [
        (("mlim", 1.0, 2.0, ("VDD", "vtap", "VBP")), None),
        (("mtpp", 0.42, 0.15, ("vtap", "YP", "OUTP")), ("mtnp", 0.42, 0.15, ("VSS", "YP", "OUTP"))),
        (("mtpn", 0.42, 0.15, ("vtap", "YN", "OUTN")), ("mtnn", 0.42, 0.15, ("VSS", "YN", "OUTN"))),
        (None, ("mswp", switch_p.device.w, switch_p.device.l, ("VSS", "OUTP", "GP"))),
        (None, ("mswn", switch_n.device.w, switch_n.device.l, ("VSS", "OUTN", "GN"))),
    ]


LOADED_INNER  = INNER + ["vtap", "YP", "YN"]
LOADED_BOTTOM = BOTTOM + ["GP", "GN"]


def loaded_stage(switch_p=SWITCH, switch_n=SWITCH):
    return DelayStage(columns=COLUMNS + load_columns(switch_p, switch_n),
                      inner=LOADED_INNER, top=TOP, bottom=LOADED_BOTTOM, name="ilro_stage")


# Output inverters: YN of stage 2 gives V2NBUF, YN of stage 3 gives OSC
OUTPUTS = [
    (("mop1", 0.42, 2.0, ("VDD", "Z1", "A1")), ("mon1", 0.42, 2.0, ("VSS", "Z1", "A1"))),
    (("mop2", 0.42, 2.0, ("VDD", "Z2", "A2")), ("mon2", 0.42, 2.0, ("VSS", "Z2", "A2"))),
]


def output_rows():
    return TwoRows([slot(p, "pfet_01v8", "top") for p, _ in OUTPUTS],
                   [slot(n, "nfet_01v8", "bottom") for _, n in OUTPUTS], columns=True,
                   inner=["VSS", "Z1", "Z2", "VDD"], top=["A1", "A2", "VDD"], bottom=["VSS", "A1", "A2"])

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Stages 1 and 2 form the upper row, 4 and 3 the lower one, so every ring
# node has a run of about one stage pitch, the crossing into stage 1 too
STAGE_GAP = 2.0
ROW_GAP   = 1.5
LEVEL_PITCH = 0.7
LEVEL_CLEARANCE = 0.5
STRAP_PITCH = 1.0
LINK_OFFSET = 1.0

# Stage inputs and outputs by ring node; stage 1 takes stage 4 straight,
# every other stage takes the one before it crossed
NODES = {
    "V1P": (1, "OUTP", 2, "INN"), "V1N": (1, "OUTN", 2, "INP"),
    "V2P": (2, "OUTP", 3, "INN"), "V2N": (2, "OUTN", 3, "INP"),
    "V3P": (3, "OUTP", 4, "INN"), "V3N": (3, "OUTN", 4, "INP"),
    "V4P": (4, "OUTP", 1, "INP"), "V4N": (4, "OUTN", 1, "INN"),
}

ROWS = {1: "upper", 2: "upper", 3: "lower", 4: "lower"}

# Bridged across a row at the same track; the left straps join the rows
SHARED = [("inner", "VDD"), ("top", "VDD"), ("inner", "VSS"), ("bottom", "VSS"),
          ("top", "VCS"), ("top", "VBP")]
LEFT_STRAPS = ["VDD", "VSS", "VCS", "VBP"]


class Ring:
    """Four loaded stages folded in two rows, and the output inverters."""

    def __init__(self, stages=None):
        self.stages = stages or {index: loaded_stage() for index in (1, 2, 3, 4)}

    def devices(self):
        devices = output_rows().devices()
        for stage in self.stages.values():
            devices += stage.devices()
        return devices

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script("ilro")

        # dry run for sizes, then the real placement
        sizes = {index: _frame(stage.draw(_Null(), footprints)) for index, stage in self.stages.items()}
        lower_height = max(sizes[3][3], sizes[4][3])
        upper_y = snap(lower_height + ROW_GAP)
        origin = {
            1: (0.0, upper_y), 2: (snap(sizes[1][2] + STAGE_GAP), upper_y),
            4: (0.0, 0.0), 3: (snap(sizes[4][2] + STAGE_GAP), 0.0),
        }
        rows = {}
        for index, stage in self.stages.items():
            x, y = origin[index]
            rows[index] = stage.draw(Shifted(script, x, y), footprints)
        self._check_rows(rows)

        def track(index, channel, net):
            x, y = origin[index]
            return rows[index].tracks[(channel, net)].moved(x, y)

        def jumper(index, net):
            return snap(origin[index][0] + rows[index].jumpers[net])

        # metal4 levels clear of every track, in each row's own frame
        levels = {}
        for row, members in (("upper", (1, 2)), ("lower", (4, 3))):
            index = members[0]
            y0 = origin[index][1]
            tracks = [y0 + y for channel in rows[index].channels.values() for y in channel.tracks.values()]
            low = y0 + rows[index].nring.outer.y1
            high = y0 + min(rows[index].channels["top"].y2, rows[index].pring.outer.y2)
            candidates, y = [], snap(low + LEVEL_PITCH)
            while y < high:
                if all(abs(y - other) >= LEVEL_CLEARANCE for other in tracks):
                    candidates.append(y)
                    y = snap(y + LEVEL_PITCH)
                else:
                    y = snap(y + 0.05)
            levels[row] = candidates

        # ring nodes; the two long runs of a row take its outermost levels,
        # so the partner nodes lie the height of the stubs apart
        order = {"upper": ["V1P", "V2P", "V2N", "V4P", "V4N", "V1N"],
                 "lower": ["V3P", "V2P", "V2N", "V4P", "V4N", "V3N"]}
        for row, nets in order.items():
            if len(levels[row]) < len(nets):
                raise LayoutError(f"the {row} row has only {len(levels[row])} metal4 levels")

        def level(row, net):
            nets = order[row]
            index = nets.index(net)
            picks = levels[row]
            return picks[-1] if index == len(nets) - 1 else picks[index]

        links, runs = {}, {}
        for net, (source, out_port, sink, in_port) in NODES.items():
            start, end = jumper(source, out_port), jumper(sink, in_port)
            if ROWS[source] == ROWS[sink]:
                y = level(ROWS[source], net)
                runs[net] = self._metal4(script, [start, end], y)
                continue

            # a metal3 column left of the sink's jumpers carries the node across
            column = snap(min(jumper(source, "INP"), jumper(sink, "INP"))
                          - LINK_OFFSET * (1 + 2 * len([n for n in links if n[:2] == net[:2]])))
            links[net] = column
            y_source, y_sink = level(ROWS[source], net), level(ROWS[sink], net)
            runs[net] = self._metal4(script, [start, column], y_source)
            self._metal4(script, [column, end], y_sink)
            script.paint("metal3", Rect(snap(column - 0.15), min(y_source, y_sink) - 0.19,
                                        snap(column + 0.15), max(y_source, y_sink) + 0.19))
        for net, wire in runs.items():
            script.label(net, "metal4", wire, port=False)
        for net, column in links.items():
            for index, frame in rows.items():
                for other in frame.jumpers.values():
                    if abs(origin[index][0] + other - column) < 0.8:
                        raise LayoutError(f"the link of {net} at x = {column:g} comes near a jumper")

        # shared tracks across each row, out to the left straps
        left = {net: snap(-STRAP_PITCH * (1 + position)) for position, net in enumerate(LEFT_STRAPS)}
        right_vss = snap(max(origin[i][0] + sizes[i][2] for i in (2, 3)) + STRAP_PITCH)
        right_vdd = snap(right_vss + STRAP_PITCH)
        strap_ys = {net: [] for net in LEFT_STRAPS + ["VSS_RIGHT", "VDD_RIGHT"]}
        for left_index, right_index in ((1, 2), (4, 3)):
            for channel, net in SHARED:
                a, b = track(left_index, channel, net), track(right_index, channel, net)
                if abs(a.cy - b.cy) > 1e-6:
                    raise LayoutError(f"{net} in the {channel} channel lies at different heights in one row")
                x2 = b.x2
                if net == "VSS":
                    x2 = right_vss
                if net == "VDD":
                    x2 = right_vdd
                self._track(script, left[net], x2, a.cy)
                strap_ys[net].append(a.cy)
                if net in ("VSS", "VDD"):
                    strap_ys[net + "_RIGHT"].append(a.cy)

        # switch gates: stage 1 takes the injection pulses, the others VSS
        ports = {}
        for index in (2, 3):
            for net in ("GP", "GN"):
                rect = track(index, "bottom", net)
                self._track(script, rect.x1, right_vss, rect.cy)
                strap_ys["VSS_RIGHT"].append(rect.cy)
        for net in ("GP", "GN"):
            rect = track(4, "bottom", net)
            self._track(script, left["VSS"], rect.x2, rect.cy)
            strap_ys["VSS"].append(rect.cy)
        injection = snap(left[LEFT_STRAPS[-1]] - STRAP_PITCH)
        for net, port in (("GN", "INJP"), ("GP", "INJN")):
            rect = track(1, "bottom", net)
            stub = self._track(script, injection - 0.5, rect.x2, rect.cy)
            ports[port] = Rect(snap(injection - 0.5), stub.y1, snap(injection + 0.5), stub.y2)

        # output inverters right of the straps, between the rows
        out_x = snap(right_vdd + STRAP_PITCH + 0.5)
        out_height = output_rows().draw(_Null(), footprints).channels["top"].y2
        out_y = snap(upper_y - ROW_GAP / 2 - out_height / 2)
        out = output_rows()
        shifted = Shifted(script, out_x, out_y)
        out.draw(shifted, footprints)
        out.finish(shifted, jumpers=["A1", "A2"])

        def out_track(channel, net):
            return out.tracks[(channel, net)].moved(out_x, out_y)

        for channel, net in (("inner", "VSS"), ("bottom", "VSS")):
            rect = out_track(channel, net)
            self._track(script, right_vss, rect.x2, rect.cy)
            strap_ys["VSS_RIGHT"].append(rect.cy)
        for channel, net in (("inner", "VDD"), ("top", "VDD")):
            rect = out_track(channel, net)
            self._track(script, right_vdd, rect.x2, rect.cy)
            strap_ys["VDD_RIGHT"].append(rect.cy)

        # tap outputs up and down the jumpers of the inverter inputs
        for index, net in ((2, "A1"), (3, "A2")):
            tap = track(index, "inner", "YN")
            x = snap(out_x + out.jumpers[net])
            self._track(script, tap.x1, x + 0.2, tap.cy)
            script.contact("via2", x, tap.cy, vertical=False)
            ends = [out_track(channel, net).cy for channel in ("top", "bottom")]
            script.paint("metal3", Rect(snap(x - 0.17), snap(min(ends + [tap.cy]) - 0.2),
                                        snap(x + 0.17), snap(max(ends + [tap.cy]) + 0.2)))

        # straps
        for net, x in list(left.items()) + [("VSS_RIGHT", right_vss), ("VDD_RIGHT", right_vdd)]:
            ys = sorted(set(strap_ys[net]))
            for y in ys:
                script.contact("via2", x, y, vertical=False)
            strap = Rect(snap(x - 0.17), snap(ys[0] - 0.2), snap(x + 0.17), snap(ys[-1] + 0.2))
            script.paint("metal3", strap)
            if net in LEFT_STRAPS:
                ports[net] = strap

        for port, layer, rect in (
            ("INJP", "metal2", ports["INJP"]), ("INJN", "metal2", ports["INJN"]),
            ("VCS", "metal3", ports["VCS"]), ("VBP", "metal3", ports["VBP"]),
            ("OSC", "metal2", out_track("inner", "Z2")), ("V2NBUF", "metal2", out_track("inner", "Z1")),
            ("VDD", "metal3", ports["VDD"]), ("VSS", "metal3", ports["VSS"]),
        ):
            script.label(port, layer, rect)
        return script

    # ------------------------------------------------------------------------
    # Wires
    # ------------------------------------------------------------------------

    @staticmethod
    def _metal4(script, xs, y):
        """A metal4 wire at y, with a via3 at every x on a metal3 column."""
        for x in xs:
            script.contact("via3", x, y, vertical=True)
        wire = Rect(snap(min(xs) - 0.165), snap(y - 0.15), snap(max(xs) + 0.165), snap(y + 0.15))
        script.paint("metal4", wire)
        return wire

    @staticmethod
    def _track(script, x1, x2, y):
        rect = Rect(snap(min(x1, x2) - 0.2), snap(y - TRACK_WIDTH / 2), snap(max(x1, x2) + 0.2),
                    snap(y + TRACK_WIDTH / 2))
        script.paint("metal2", rect)
        return rect

    def _check_rows(self, rows):
        for a, b in ((1, 2), (4, 3)):
            for name in ("top", "inner", "bottom"):
                if rows[a].channels[name].tracks != rows[b].channels[name].tracks:
                    raise LayoutError(f"stages {a} and {b} differ in their {name} channel")


class _Null:
    """A script that draws nothing, for sizing a block before placing it."""

    def paint(self, layer, rect):
        pass

    def contact(self, kind, cx, cy, vertical=True):
        size = CONTACTS[kind][1]
        return centred(cx, cy, size, size)

    def place(self, device, footprint, x, y):
        return footprint.at(snap(x), snap(y))

    def label(self, name, layer, rect, port=True):
        pass


def _frame(rows):
    """x1, y1, x2, y2 of a stage, its channels and serpentine included."""
    return (min(rows.bbox.x1, 0.0), 0.0, max(rows.bbox.x2, rows.width), max(rows.bbox.y2, rows.channels["top"].y2))
