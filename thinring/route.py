# ============================================================================
# route.py  two-row placement with channel routing
# ============================================================================

from dataclasses import dataclass, field

from thinring.magic import CONTACTS, LayoutError, Placed, Rect, centred, check_length, snap
from thinring.primitives.guard_ring import CONTACT, NWELL_ENCLOSURE, TAPS, GuardRing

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


@dataclass
class Channel:
    """Horizontal metal2 tracks between two y bounds."""

    name: str
    nets: list
    y1: float = 0.0
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        names = list(self.nets)
        repeated = sorted({net for net in names if names.count(net) > 1})
        if repeated:
            raise LayoutError(f"the {self.name} channel lists {', '.join(repeated)} more than once")

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(len(self.nets) - 1, 0) * TRACK_PITCH

    def place(self, y1):
        self.y1 = snap(y1)
        for index, net in enumerate(self.nets):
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

    def __init__(self, pmos, nmos, inner, top, bottom, supply=("VDD", "VSS"), columns=False):
        if columns and len(pmos) != len(nmos):
            raise LayoutError("columns need as many PMOS as NMOS slots (None for an empty place)")
        self.columns = columns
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
            x = slot.placed.bbox.x2 + DEVICE_GAP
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
            x = snap(x + max(widths) + DEVICE_GAP)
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
            right = self._place_columns(script, footprints, x_start, (pmos_y, nmos_y)) - DEVICE_GAP
        else:
            right_p = self._place_row(script, footprints, self.pmos, x_start, pmos_y)
            right_n = self._place_row(script, footprints, self.nmos, x_start, nmos_y)
            right = max(right_p, right_n) - DEVICE_GAP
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
        return self.tracks

    def track(self, net, channel=None):
        for (name, track_net), rect in self.tracks.items():
            if track_net == net and (channel is None or channel == name):
                return rect
        raise LayoutError(f"net {net} has no track")


# ============================================================================
# Facing rows
# ============================================================================

# Metal1 of the links, jogs and bridges
LINK_WIDTH     = 0.26
METAL1_SPACE   = 0.14
END_HEIGHT     = 0.2
SPUR_WIDTH     = 0.23
TRACK_OVERHANG = 0.2
MIDDLE_MARGIN  = 0.3


@dataclass
class Link:
    """Vertical metal1 in a gap between columns, joining stripes of one net in both rows."""

    net: str
    rect: Rect
    stripes: list


class FacingRows:
    """PMOS row over NMOS row, the gate pads of each column facing a middle channel.

    Each column is one gate net. A metal1 link joins its two gate pads across
    the middle channel, and a drain link joins a PMOS and an NMOS stripe of one
    net that border the same gap. A column may hold a single device (None in
    the other row), whose gate pad and whose stripe that no drain link takes
    reach their middle track on a half link. Stripes of one net on both sides
    of a gap are bridged at their outer ends, supply stripes end on their own
    ring, and the rest is joined by metal2 tracks: in the middle channel for
    gates and drain links, in the outer channels for stripes. Levels are
    assigned here.
    """

    def __init__(self, columns, supply=("VDD", "VSS"), gap=DEVICE_GAP_MIN):
        check_length("gap", gap, DEVICE_GAP_MIN)
        for pmos, nmos in columns:
            if pmos is None and nmos is None:
                raise LayoutError("a column of facing rows needs at least one device")
            if pmos is not None and pmos.device.gate != "bottom":
                raise LayoutError(f"{pmos.name}: a PMOS of facing rows needs its gate at the bottom")
            if nmos is not None and nmos.device.gate != "top":
                raise LayoutError(f"{nmos.name}: an NMOS of facing rows needs its gate on top")
            if pmos is not None and nmos is not None and pmos.nets["g"] != nmos.nets["g"]:
                raise LayoutError(f"{pmos.name} and {nmos.name} share a column but not a gate net")
        self.columns = list(columns)
        self.supply = supply
        self.gap = gap

    def devices(self):
        return [slot.device for column in self.columns for slot in column if slot is not None]

    # ------------------------------------------------------------------------
    # Placement along the rows
    # ------------------------------------------------------------------------

    def place(self, footprints):
        """Columns, drain links and bridges; y is counted from each row's own origin."""
        self.footprints = footprints
        x = RING_CLEARANCE + RING_WIDTH
        self.local = []
        for pmos, nmos in self.columns:
            width = max(footprints[slot.device.key()].bbox.width for slot in (pmos, nmos) if slot is not None)
            centre = x + width / 2
            placed = {}
            for row, slot in (("p", pmos), ("n", nmos)):
                if slot is None:
                    continue
                footprint = footprints[slot.device.key()]
                placed[row] = footprint.at(snap(centre - footprint.terminals["active"].cx), 0.0)
            self.local.append(placed)
            x = snap(x + width + self.gap)
        self.gate_x = [snap((placed.get("p") or placed["n"])["g"].cx) for placed in self.local]
        self.left = min(p[row].bbox.x1 for p in self.local for row in p)
        self.right_devices = max(p[row].bbox.x2 for p in self.local for row in p)
        self._links()
        self._bridges()
        return self

    def net(self, row, column, terminal):
        """Net on a terminal, None for the empty row of a single-device column."""
        slot = self.columns[column][0 if row == "p" else 1]
        return None if slot is None else slot.nets[terminal]

    def gate(self, column):
        return next(slot.nets["g"] for slot in self.columns[column] if slot is not None)

    def has(self, row, column):
        return self.columns[column][0 if row == "p" else 1] is not None

    def stripe(self, row, column, terminal):
        return self.local[column][row][terminal]

    def _bordering(self, gap_index):
        """Stripes on either side of a gap, as (row, column, terminal, side)."""
        found = []
        for row in "pn":
            if gap_index > 0 and self.has(row, gap_index - 1):
                found.append((row, gap_index - 1, "d", "left"))
            if gap_index < len(self.columns) and self.has(row, gap_index):
                found.append((row, gap_index, "s", "right"))
        return found

    def _links(self):
        self.links = []
        gaps = [self._bordering(gap_index) for gap_index in range(len(self.columns) + 1)]
        middle = {self.gate(c) for c in range(len(self.columns))}
        for stripes in gaps:
            nets = {row: {self.net(row, c, t) for r, c, t, _ in stripes if r == row} for row in "pn"}
            middle |= (nets["p"] & nets["n"]) - set(self.supply)
        for gap_index, stripes in enumerate(gaps):
            nets = {row: {self.net(row, c, t) for r, c, t, _ in stripes if r == row} for row in "pn"}
            shared = sorted((nets["p"] & nets["n"]) - set(self.supply))
            rows = "pn"
            if shared:
                net = max(shared, key=lambda n: sum(self.net(r, c, t) == n for r, c, t, _ in stripes))
            else:
                # half link from a single device's stripe to its middle track
                single = [(r, c, t) for r, c, t, _ in stripes if not all(self.columns[c])
                          and self.net(r, c, t) in middle - set(self.supply)]
                if not single:
                    continue
                net = self.net(*single[0])
                rows = single[0][0]
            low, high = [], []
            for side, column in (("left", gap_index - 1), ("right", gap_index)):
                if not 0 <= column < len(self.columns):
                    continue
                pads = [self.local[column][row]["g"] for row in self.local[column]]
                others = [self.stripe(r, c, t) for r, c, t, s in stripes
                          if s == side and r in rows and self.net(r, c, t) != net]
                if side == "left":
                    low += [rect.x2 for rect in pads + others]
                else:
                    high += [rect.x1 for rect in pads + others]
            if low:
                x1 = snap(max(low) + METAL1_SPACE)
            else:
                x1 = snap(min(high) - METAL1_SPACE - LINK_WIDTH)
            x2 = snap(x1 + LINK_WIDTH)
            if high and x2 > min(high) - METAL1_SPACE + 1e-9:
                raise LayoutError(f"the gap before column {gap_index} is too narrow for a link of {net}")
            members = [(r, c, t) for r, c, t, _ in stripes if r in rows and self.net(r, c, t) == net]
            self.links.append(Link(net, Rect(x1, 0.0, x2, 0.0), members))

    def _bridges(self):
        self.bridges = []
        linked = {member for link in self.links for member in link.stripes}
        for gap_index in range(1, len(self.columns)):
            for row in "pn":
                left, right = (row, gap_index - 1, "d"), (row, gap_index, "s")
                net = self.net(*left)
                if net is None or net != self.net(*right) or net in self.supply:
                    continue
                if left in linked and right in linked:
                    continue
                self.bridges.append((net, left, right))

    # ------------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------------

    def route(self, ports=(), joined=(), middle=()):
        """Join every net; ports are (channel, net, x) landings of wiring outside the rows.

        Nets in joined are left alone, for the caller to join. Middle lists
        the nets of the lowest middle levels in turn, one list a level, so a
        caller can keep two nets apart; the other nets fill in after them.
        """
        parent = {}

        def find(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        def join(a, b):
            parent[find(a)] = find(b)

        for link in self.links:
            for member in link.stripes[1:]:
                join(link.stripes[0], member)
        for _, left, right in self.bridges:
            join(left, right)

        stripes = [(row, c, t) for c in range(len(self.columns)) for row in "pn" for t in "sd" if self.has(row, c)]
        nets = sorted({self.net(*s) for s in stripes} | {self.gate(c) for c in range(len(self.columns))}
                      | {net for _, net, _ in ports})
        self.landings = {}

        def landing(channel, net, x, node):
            self.landings.setdefault((channel, net), []).append((snap(x), node))

        for net in nets:
            if net in self.supply or net in joined:
                continue
            mid = [(self.gate_x[c], ("g", c)) for c in range(len(self.columns)) if self.gate(c) == net]
            mid += [(link.rect.cx, link.stripes[0]) for link in self.links if link.net == net]
            mid += [(x, ("port", channel, net, x)) for channel, n, x in ports if n == net and channel == "middle"]
            if len({find(node) for _, node in mid}) > 1:
                for x, node in mid:
                    landing("middle", net, x, node)
                    join(node, mid[0][1])
            for row, channel in (("p", "top"), ("n", "bottom")):
                own = [s for s in stripes if s[0] == row and self.net(*s) == net]
                outside = [(x, ("port", channel, net, x)) for c, n, x in ports if n == net and c == channel]
                groups = {}
                for s in own:
                    groups.setdefault(find(s), []).append(s)
                if len(groups) + len(outside) < 2:
                    continue
                centre = sum(self.stripe(*s).cx for s in own) / max(len(own), 1)
                chosen = [(self.stripe(*s).cx, s) for s in
                          (min(g, key=lambda s: abs(self.stripe(*s).cx - centre)) for g in groups.values())]
                for x, node in chosen + outside:
                    landing(channel, net, x, node)
                    join(node, chosen[0][1] if chosen else outside[0][1])
            pieces = [s for s in stripes if self.net(*s) == net]
            pieces += [("g", c) for c in range(len(self.columns)) if self.gate(c) == net]
            pieces += [("port", c, n, x) for c, n, x in ports if n == net]
            roots = {find(node) for node in pieces}
            if len(roots) > 1:
                raise LayoutError(f"net {net} is left in {len(roots)} pieces by the facing rows")

        # levels, nearest the rows first in the outer channels
        self.levels = {}
        for channel in ("bottom", "middle", "top"):
            spans = []
            for (name, net), xs in self.landings.items():
                if name == channel:
                    values = [x for x, _ in xs]
                    spans.append((net, snap(min(values) - TRACK_OVERHANG), snap(max(values) + TRACK_OVERHANG),
                                  len(values)))
            if channel == "middle":
                spans.sort(key=lambda s: (s[1], s[0]))
            else:
                spans.sort(key=lambda s: (-s[3], s[1], s[0]))
            levels = []
            if channel == "middle":
                fixed = {net: index for index, nets in enumerate(middle) for net in nets}
                levels = [[] for _ in middle]
                for net, x1, x2, _ in spans:
                    if net not in fixed:
                        continue
                    level = levels[fixed[net]]
                    if not all(x1 > b + TRACK_SPACE or a > x2 + TRACK_SPACE for _, a, b in level):
                        raise LayoutError(f"{net} does not fit on middle level {fixed[net]}")
                    level.append((net, x1, x2))
                spans = [span for span in spans if span[0] not in fixed]
            for net, x1, x2, _ in spans:
                for level in levels:
                    if all(x1 > b + TRACK_SPACE or a > x2 + TRACK_SPACE for _, a, b in level):
                        level.append((net, x1, x2))
                        break
                else:
                    levels.append([(net, x1, x2)])
            self.levels[channel] = levels
        self._stack()
        return self

    def _stack(self):
        """Heights of the channels and rows, from the bottom."""
        ring_span = RING_CLEARANCE + RING_WIDTH

        def height(count, margin=CHANNEL_MARGIN):
            return 2 * margin + (count - 1) * TRACK_PITCH if count else 0.0

        nmos = [self.footprints[d.key()].bbox for d in self.devices() if d.gate == "top"]
        pmos = [self.footprints[d.key()].bbox for d in self.devices() if d.gate == "bottom"]
        bottom = snap(height(len(self.levels["bottom"])))
        nmos_floor = snap(bottom + ring_span)
        self.nmos_y = snap(nmos_floor - min(b.y1 for b in nmos))
        nmos_top = snap(nmos_floor + max(b.height for b in nmos))
        middle = nmos_top
        pmos_floor = snap(middle + height(len(self.levels["middle"]), MIDDLE_MARGIN))
        self.pmos_y = snap(pmos_floor - min(b.y1 for b in pmos))
        pmos_top = snap(pmos_floor + max(b.height for b in pmos))
        top = snap(pmos_top + ring_span)
        self.height = snap(top + height(len(self.levels["top"])))

        self.track_y = {}
        for index, level in enumerate(self.levels["bottom"]):
            for net, _, _ in level:
                self.track_y[("bottom", net)] = snap(bottom - CHANNEL_MARGIN - index * TRACK_PITCH)
        for index, level in enumerate(self.levels["middle"]):
            for net, _, _ in level:
                self.track_y[("middle", net)] = snap(middle + MIDDLE_MARGIN + index * TRACK_PITCH)
        for index, level in enumerate(self.levels["top"]):
            for net, _, _ in level:
                self.track_y[("top", net)] = snap(top + CHANNEL_MARGIN + index * TRACK_PITCH)

        shifts = {"p": self.pmos_y, "n": self.nmos_y}
        self.placed = [{row: Placed(p.bbox.moved(0, shifts[row]),
                                    {k: r.moved(0, shifts[row]) for k, r in p.terminals.items()})
                        for row, p in placed.items()}
                       for placed in self.local]

        # the rings stay open towards the middle channel
        x1 = snap(self.left - RING_CLEARANCE)
        x2 = snap(self.right_devices + RING_CLEARANCE)
        self.pring = GuardRing(Rect(x1, pmos_floor, x2, snap(pmos_top + RING_CLEARANCE)), "n", RING_WIDTH)
        self.nring = GuardRing(Rect(x1, snap(nmos_floor - RING_CLEARANCE), x2, nmos_top), "p", RING_WIDTH)
        self.right = snap(self.pring.outer.x2)
        self.middle = (middle, pmos_floor)

    @staticmethod
    def _open_ring(script, ring, open_side):
        """A tap ring without its side towards the middle channel."""
        diffusion, contact = TAPS[ring.tap]
        bottom, top, left, right = ring.sides()
        kept = [top if open_side == "bottom" else bottom, left, right]
        outer, inner = ring.outer, ring.enclosed
        if ring.tap == "n":
            low = inner.y1 if open_side == "bottom" else outer.y1
            high = inner.y2 if open_side == "top" else outer.y2
            script.paint("nwell", Rect(outer.x1, low, outer.x2, high).grown(NWELL_ENCLOSURE))
        for side in kept:
            script.paint(diffusion, side)
            script.paint("locali", side)
        inset = (ring.width - CONTACT) / 2
        for side in kept:
            if side.width > side.height:
                strip = Rect(side.x1 + ring.width, snap(side.y1 + inset), side.x2 - ring.width, snap(side.y2 - inset))
            elif open_side == "bottom":
                strip = Rect(snap(side.x1 + inset), snap(side.y1 + ring.width / 2), snap(side.x2 - inset), side.y2)
            else:
                strip = Rect(snap(side.x1 + inset), side.y1, snap(side.x2 - inset), snap(side.y2 - ring.width / 2))
            script.paint(contact, strip)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, script):
        """Paint the rows in their own frame; returns the metal2 tracks by (channel, net)."""
        self.metal1 = []
        for column, (pmos, nmos) in enumerate(self.columns):
            for row, slot in (("p", pmos), ("n", nmos)):
                if slot is None:
                    continue
                footprint = self.footprints[slot.device.key()]
                placed = self.placed[column][row]
                script.place(slot.device, footprint, placed.bbox.x1 - footprint.bbox.x1, placed.bbox.y1 - footprint.bbox.y1)
                for terminal in ("s", "d", "g"):
                    self.metal1.append((slot.nets[terminal], placed[terminal]))
        self._open_ring(script, self.pring, "bottom")
        self._open_ring(script, self.nring, "top")

        # gate links
        for column in range(len(self.columns)):
            x, net = self.gate_x[column], self.gate(column)
            pads = self.placed[column]
            if "p" in pads and "n" in pads:
                low, high = pads["n"]["g"].y1, pads["p"]["g"].y2
            elif ("middle", net) not in self.track_y:
                continue
            elif "p" in pads:
                low, high = self.track_y[("middle", net)], pads["p"]["g"].y2
            else:
                low, high = pads["n"]["g"].y1, self.track_y[("middle", net)]
            self._metal1(script, net, Rect(snap(x - LINK_WIDTH / 2), low, snap(x + LINK_WIDTH / 2), high))

        # drain links with a jog onto each stripe's inner end
        for link in self.links:
            ys = []
            for row, column, terminal in link.stripes:
                stripe = self.placed[column][row][terminal]
                y1, y2 = (stripe.y1, snap(stripe.y1 + END_HEIGHT)) if row == "p" else (snap(stripe.y2 - END_HEIGHT), stripe.y2)
                self._metal1(script, link.net, Rect(min(stripe.x1, link.rect.x1), y1, max(stripe.x2, link.rect.x2), y2))
                ys += [y1, y2]
            if len({row for row, _, _ in link.stripes}) == 1 and ("middle", link.net) in self.track_y:
                ys.append(self.track_y[("middle", link.net)])
            link.rect = Rect(link.rect.x1, min(ys), link.rect.x2, max(ys))
            self._metal1(script, link.net, link.rect)

        # bridges beyond the outer ends, from the left stripe's end; a
        # shorter right stripe runs on to its bridge
        for net, left, right in self.bridges:
            a, b = self.placed[left[1]][left[0]][left[2]], self.placed[right[1]][right[0]][right[2]]
            y1, y2 = (a.y2, snap(a.y2 + END_HEIGHT)) if left[0] == "p" else (snap(a.y1 - END_HEIGHT), a.y1)
            if b.y2 < y1:
                self._metal1(script, net, Rect(b.x1, b.y2, b.x2, y1))
            elif b.y1 > y2:
                self._metal1(script, net, Rect(b.x1, y2, b.x2, b.y1))
            self._metal1(script, net, Rect(a.x1, y1, b.x2, y2))

        # supply stripes onto their rings, other stripes to their tracks
        vdd, vss = self.supply
        for column in range(len(self.columns)):
            for row, ring, supply in (("p", self.pring, vdd), ("n", self.nring, vss)):
                for terminal in "sd":
                    net = self.net(row, column, terminal)
                    if net == supply:
                        self._tie(script, net, self.placed[column][row][terminal], ring, row)

        tracks = {}
        for (channel, net), xs in self.landings.items():
            y = self.track_y[(channel, net)]
            for x, node in xs:
                if channel in ("top", "bottom") and node[0] in ("p", "n"):
                    self._spur(script, net, self.placed[node[1]][node[0]][node[2]], y, node[0])
                elif channel == "middle" and node[0] != "port":
                    self._via1(script, net, x, y)
            values = [x for x, _ in xs]
            rect = Rect(snap(min(values) - TRACK_OVERHANG), snap(y - TRACK_WIDTH / 2),
                        snap(max(values) + TRACK_OVERHANG), snap(y + TRACK_WIDTH / 2))
            script.paint("metal2", rect)
            tracks[(channel, net)] = rect
        self.tracks = tracks
        self._check_metal1()
        return tracks

    def _metal1(self, script, net, rect):
        script.paint("metal1", rect)
        self.metal1.append((net, rect))

    def _tie(self, script, net, stripe, ring, row):
        band = ring.sides()[1 if row == "p" else 0]
        x = snap(stripe.cx)
        half = SPUR_WIDTH / 2
        if row == "p":
            rect = Rect(snap(x - half), stripe.y2, snap(x + half), snap(band.cy + 0.145))
        else:
            rect = Rect(snap(x - half), snap(band.cy - 0.145), snap(x + half), stripe.y1)
        self._metal1(script, net, rect)
        script.contact("mcon", x, snap(band.cy), vertical=True)

    def _spur(self, script, net, stripe, y, row):
        x = snap(stripe.cx)
        half = SPUR_WIDTH / 2
        if row == "p":
            rect = Rect(snap(x - half), stripe.y2, snap(x + half), snap(y + 0.16))
        else:
            rect = Rect(snap(x - half), snap(y - 0.16), snap(x + half), stripe.y1)
        self._metal1(script, net, rect)
        self._via1(script, net, x, y)

    def _via1(self, script, net, x, y):
        """via1 onto a track, its metal1 enclosure along the spur and its metal2 along the track."""
        _, size, _, (_, metal1), _, (_, metal2) = CONTACTS["via1"]
        script.paint("via1", centred(x, y, size, size))
        self._metal1(script, net, centred(x, y, size, size + 2 * metal1))
        script.paint("metal2", centred(x, y, size + 2 * metal2, size))

    def _check_metal1(self):
        """Refuse metal1 of two nets closer than the spacing rule."""
        shapes = sorted(self.metal1, key=lambda item: item[1].x1)
        for index, (net, rect) in enumerate(shapes):
            for other, near in shapes[index + 1:]:
                if near.x1 > rect.x2 + METAL1_SPACE:
                    break
                if net != other and gap(rect, near) < METAL1_SPACE - 1e-9:
                    raise LayoutError(f"metal1 of {net} and {other} near x = {rect.cx:g}, y = {rect.cy:g} "
                                      f"comes closer than {METAL1_SPACE} um")


# ----------------------------------------------------------------------------
# Supply stubs, metal3 risers and edge pins of a block
# ----------------------------------------------------------------------------

STUB_WIDTH  = 0.3
VIA_STEP    = 0.45
RISER_WIDTH = 0.34
PIN_LENGTH  = 0.5


def ring_stub(script, band, x):
    """Metal1 from a ring's right side to a strap at x, with via1 and via2 a step apart; returns the via2 y."""
    y = snap(band.cy - VIA_STEP / 2)
    script.contact("mcon", band.cx, y, vertical=False)
    script.paint("metal1", Rect(snap(band.cx - 0.2), snap(y - STUB_WIDTH / 2), snap(x + 0.2),
                                snap(y + STUB_WIDTH / 2)))
    script.contact("via1", x, y, vertical=True)
    script.paint("metal2", Rect(snap(x - 0.13), snap(y - 0.16), snap(x + 0.13), snap(y + VIA_STEP + 0.19)))
    return snap(y + VIA_STEP)


def riser(script, x, ys, reach=()):
    """Metal3 at x with a via2 at every y, running on to each y of reach without one."""
    for y in sorted(set(ys)):
        script.contact("via2", x, y, vertical=False)
    ends = list(ys) + list(reach)
    rect = Rect(snap(x - RISER_WIDTH / 2), snap(min(ends) - 0.17), snap(x + RISER_WIDTH / 2),
                snap(max(ends) + 0.17))
    script.paint("metal3", rect)
    return rect


def pin_left(track):
    return Rect(track.x1, track.y1, snap(track.x1 + PIN_LENGTH), track.y2)


def pin_right(track):
    return Rect(snap(track.x2 - PIN_LENGTH), track.y1, track.x2, track.y2)
