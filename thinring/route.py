# ============================================================================
# route.py  two-row placement with channel routing
# ============================================================================

from dataclasses import dataclass, field

from thinring.magic import CONTACTS, LayoutError, Rect, check_length, snap
from thinring.primitives.guard_ring import GuardRing

# Track and spur pitches, chosen for via1 landings of 0.26 um
TRACK_WIDTH = 0.26
TRACK_PITCH = 0.56
JUMPER_WIDTH = 0.30
JUMPER_PITCH = 1.00
DEVICE_GAP = 0.60
DEVICE_GAP_MIN = 0.20
RING_CLEARANCE = 0.34
RING_WIDTH = 0.5
CHANNEL_MARGIN = 0.45
TRACK_SPACE = 0.14


@dataclass
class Slot:
    """One device of a row, with the nets on its terminals."""

    name: str
    device: object
    nets: dict
    placed: object = None


def level_nets(entry):
    """The nets of one channel level, a name or a tuple of names."""
    return entry if isinstance(entry, tuple) else (entry,)


@dataclass
class Channel:
    """Horizontal metal2 tracks between two y bounds.

    An entry of nets is one level, either a net or a tuple of nets whose
    tracks share the level end to end.
    """

    name: str
    nets: list
    y1: float = 0.0
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        names = [net for entry in self.nets for net in level_nets(entry)]
        repeated = sorted({net for net in names if names.count(net) > 1})
        if repeated:
            raise LayoutError(f"the {self.name} channel lists {', '.join(repeated)} more than once")

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(len(self.nets) - 1, 0) * TRACK_PITCH

    def place(self, y1):
        self.y1 = snap(y1)
        for index, entry in enumerate(self.nets):
            for net in level_nets(entry):
                self.tracks[net] = snap(self.y1 + CHANNEL_MARGIN + index * TRACK_PITCH)

    @property
    def y2(self):
        return snap(self.y1 + self.height)


def gap(a, b):
    """Distance between two rectangles, negative where they overlap."""
    return max(a.x1 - b.x2, b.x1 - a.x2, a.y1 - b.y2, b.y1 - a.y2)


class TwoRows:
    """PMOS row over NMOS row, each in its own guard ring.

    S/D stripes run on metal1 into the inner channel, gate pads on metal1 into
    the outer channels, tracks are metal2, and metal3 jumpers join a net's
    tracks in different channels.
    """

    def __init__(self, pmos, nmos, inner, top, bottom, supply=("VDD", "VSS"), columns=False, gap=DEVICE_GAP):
        if columns and len(pmos) != len(nmos):
            raise LayoutError("columns need as many PMOS as NMOS slots (None for an empty place)")
        check_length("gap", gap, DEVICE_GAP_MIN)
        self.columns = columns
        self.gap = gap
        self.pmos = [slot for slot in pmos if slot is not None]
        self.nmos = [slot for slot in nmos if slot is not None]
        self.pairs = list(zip(pmos, nmos)) if columns else []
        self.channels = {
            "top": Channel("top", list(top)),
            "inner": Channel("inner", list(inner)),
            "bottom": Channel("bottom", list(bottom)),
        }
        self.supply = supply
        self.spurs = []
        self.landings = {}

    def devices(self):
        return [slot.device for slot in self.pmos + self.nmos]

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def _place_row(self, script, footprints, slots, x, y):
        for slot in slots:
            footprint = footprints[slot.device.key()]
            shift = -footprint.bbox.x1
            slot.placed = script.place(slot.device, footprint, x + shift, y)
            x = slot.placed.bbox.x2 + self.gap
        return x

    def _place_columns(self, script, footprints, x, ys):
        """Each PMOS over its NMOS, both centred on the column."""
        for pair in self.pairs:
            widths = [footprints[slot.device.key()].bbox.width for slot in pair if slot is not None]
            centre = x + max(widths) / 2
            for slot, y in zip(pair, ys):
                if slot is None:
                    continue
                footprint = footprints[slot.device.key()]
                active = footprint.terminals["active"]
                slot.placed = script.place(slot.device, footprint, snap(centre - active.cx), y)
            x = snap(x + max(widths) + self.gap)
        return x

    def _row_height(self, footprints, slots):
        return max(footprints[s.device.key()].bbox.height for s in slots)

    def _row_base(self, footprints, slots):
        return min(footprints[s.device.key()].bbox.y1 for s in slots)

    def draw(self, script, footprints):
        bottom, inner, top = (self.channels[n] for n in ("bottom", "inner", "top"))
        ring_span = RING_CLEARANCE + RING_WIDTH

        # vertical stack
        bottom.place(0.0)
        nmos_floor = bottom.y2 + ring_span
        nmos_y = nmos_floor - self._row_base(footprints, self.nmos)
        nmos_top = nmos_floor + self._row_height(footprints, self.nmos)
        inner.place(nmos_top + ring_span)
        pmos_floor = inner.y2 + ring_span
        pmos_y = pmos_floor - self._row_base(footprints, self.pmos)
        pmos_top = pmos_floor + self._row_height(footprints, self.pmos)
        top.place(pmos_top + ring_span)

        for slot in self.pmos:
            if slot.device.gate != "top":
                raise LayoutError(f"{slot.name}: a PMOS of the upper row needs its gate on top")
        for slot in self.nmos:
            if slot.device.gate != "bottom":
                raise LayoutError(f"{slot.name}: an NMOS of the lower row needs its gate at the bottom")

        x_start = ring_span
        if self.columns:
            right = self._place_columns(script, footprints, x_start, (pmos_y, nmos_y)) - self.gap
        else:
            right_p = self._place_row(script, footprints, self.pmos, x_start, pmos_y)
            right_n = self._place_row(script, footprints, self.nmos, x_start, nmos_y)
            right = max(right_p, right_n) - self.gap
        left = min(slot.placed.bbox.x1 for slot in self.pmos + self.nmos)
        x_start = min(x_start, left)

        # guard rings
        right = max([right] + [slot.placed.bbox.x2 for slot in self.pmos + self.nmos])
        pbox = Rect(x_start, pmos_floor, snap(right), snap(pmos_top)).snapped()
        nbox = Rect(x_start, nmos_floor, snap(right), snap(nmos_top)).snapped()
        self.pring = GuardRing(pbox.grown(RING_CLEARANCE).snapped(), "n", RING_WIDTH)
        self.nring = GuardRing(nbox.grown(RING_CLEARANCE).snapped(), "p", RING_WIDTH)
        self.pring.draw(script)
        self.nring.draw(script)

        # spurs
        for slot in self.pmos:
            self._spur(script, slot, "s", inner, down=True)
            self._spur(script, slot, "d", inner, down=True)
            self._spur(script, slot, "g", top, down=False)
        for slot in self.nmos:
            self._spur(script, slot, "s", inner, down=False)
            self._spur(script, slot, "d", inner, down=False)
            self._spur(script, slot, "g", bottom, down=True)

        # ring ties on the inner side, left of the devices
        vdd, vss = self.supply
        tie_x = snap(x_start - RING_CLEARANCE - RING_WIDTH / 2)
        self._tie(script, self.pring, "bottom", tie_x, vdd, inner)
        self._tie(script, self.nring, "top", tie_x, vss, inner)

        # supply tracks in the outer channels shield the gate tracks
        if vdd in top.tracks:
            self._tie(script, self.pring, "top", tie_x, vdd, top)
        if vss in bottom.tracks:
            self._tie(script, self.nring, "bottom", tie_x, vss, bottom)

        self._check_spurs(script)
        self.right = snap(self.pring.outer.x2)
        return self

    def _spur(self, script, slot, terminal, channel, down):
        net = slot.nets.get(terminal)
        if net is None:
            return
        if net not in channel.tracks:
            raise LayoutError(f"{slot.name}.{terminal}: net {net} has no track in the {channel.name} channel")
        stripe = slot.placed[terminal]
        y = channel.tracks[net]
        half = min(stripe.width, 0.23) / 2
        x = snap(stripe.cx)
        if down:
            rect = Rect(snap(x - half), snap(y - 0.16), snap(x + half), stripe.y2)
        else:
            rect = Rect(snap(x - half), stripe.y1, snap(x + half), snap(y + 0.16))
        script.paint("metal1", rect)
        script.contact("via1", x, y, vertical=False)
        self.spurs.append((channel.name, x, rect, net, self._pad(x, y)))
        self.landings.setdefault((channel.name, net), []).append(x)

    @staticmethod
    def _pad(x, y):
        _, size, _, (short, long), _, _ = CONTACTS["via1"]
        return Rect(snap(x - size / 2 - long), snap(y - size / 2 - short),
                    snap(x + size / 2 + long), snap(y + size / 2 + short))

    def _tie(self, script, ring, side, x, net, channel):
        if net not in channel.tracks:
            raise LayoutError(f"supply {net} has no track in the {channel.name} channel")
        band = ring.sides()[0 if side == "bottom" else 1]
        y = channel.tracks[net]
        script.contact("mcon", x, snap(band.cy), vertical=False)
        rect = Rect(snap(x - 0.15), min(snap(band.cy - 0.15), snap(y - 0.16)),
                    snap(x + 0.15), max(snap(band.cy + 0.15), snap(y + 0.16)))
        script.paint("metal1", rect)
        script.contact("via1", x, y, vertical=False)
        self.spurs.append((channel.name, x, rect, net, self._pad(x, y)))
        self.landings.setdefault((channel.name, net), []).append(x)

    def _check_spurs(self, script):
        """Refuse spurs of two nets that come too close, bridge those of one."""
        for index, (channel, x, rect, net, pad) in enumerate(self.spurs):
            for other_channel, other_x, other, other_net, other_pad in self.spurs[index + 1:]:
                shapes = [(a, b) for a in (rect, pad) for b in (other, other_pad)]
                close = [a for a, b in shapes if gap(a, b) < 0.14]
                if not close:
                    continue
                if net != other_net:
                    raise LayoutError(f"spurs of {net} and {other_net} at x = {x:g} and {other_x:g} "
                                      f"come closer than the metal1 spacing")
                if channel == other_channel and pad.y1 == other_pad.y1:
                    script.paint("metal1", pad.union(other_pad))

    # ------------------------------------------------------------------------
    # Tracks and jumpers
    # ------------------------------------------------------------------------

    def finish(self, script, jumpers=(), extra_landings=None):
        """Draw the tracks, and metal3 jumpers for nets in several channels."""
        extra_landings = extra_landings or {}
        for key, xs in extra_landings.items():
            self.landings.setdefault(key, []).extend(xs)
        spans = {}
        x = snap(self.right + JUMPER_PITCH / 2 + 0.2)
        self.jumpers = {}
        for net in jumpers:
            channels = [c for c in self.channels.values() if net in c.tracks]
            if len(channels) < 2:
                raise LayoutError(f"jumper for {net} needs tracks in two channels")
            ys = [c.tracks[net] for c in channels]
            script.paint("metal3", Rect(snap(x - JUMPER_WIDTH / 2), snap(min(ys) - 0.2),
                                        snap(x + JUMPER_WIDTH / 2), snap(max(ys) + 0.2)))
            for channel in channels:
                script.contact("via2", x, channel.tracks[net], vertical=False)
                self.landings.setdefault((channel.name, net), []).append(x)
            self.jumpers[net] = x
            x = snap(x + JUMPER_PITCH)
        self.width = snap(x - JUMPER_PITCH / 2)

        self.tracks = {}
        for channel in self.channels.values():
            for net, y in channel.tracks.items():
                xs = self.landings.get((channel.name, net))
                if not xs:
                    raise LayoutError(f"track {net} in the {channel.name} channel has no landing")
                left, right = min(xs) - 0.2, max(xs) + 0.2
                rect = Rect(snap(left), snap(y - TRACK_WIDTH / 2), snap(right), snap(y + TRACK_WIDTH / 2))
                script.paint("metal2", rect)
                self.tracks[(channel.name, net)] = rect
        self._check_levels()
        return self.tracks

    def _check_levels(self):
        """Refuse tracks of one level that touch or come too close."""
        for channel in self.channels.values():
            for entry in channel.nets:
                rects = sorted(((self.tracks[(channel.name, net)], net) for net in level_nets(entry)),
                               key=lambda item: item[0].x1)
                for (left, net), (right, other) in zip(rects, rects[1:]):
                    if right.x1 - left.x2 < TRACK_SPACE - 1e-9:
                        raise LayoutError(f"tracks of {net} and {other} share a level in the {channel.name} "
                                          f"channel and overlap or come closer than {TRACK_SPACE} um")

    def track(self, net, channel=None):
        for (name, track_net), rect in self.tracks.items():
            if track_net == net and (channel is None or channel == name):
                return rect
        raise LayoutError(f"net {net} has no track")
