# ============================================================================
# mirror.py  interdigitated current mirror of nf = 1 fingers
# ============================================================================

from thinring.magic import Device, LayoutError, Rect, Script, centred, check_count, snap
from thinring.primitives.guard_ring import GuardRing

MODELS  = ("nfet_01v8", "pfet_01v8")
LETTERS = "ABCD"
TAPS    = {"nfet_01v8": "p", "pfet_01v8": "n"}

# Row of fingers, in um
FINGER_GAP = 0.5
BAR        = 0.3
SPACE      = 0.14
ROW_GAP    = 0.6

# Metal2 tracks over the diffusion, each as high as a via1 landing
TRACK       = 0.32
TRACK_PITCH = TRACK + SPACE

# Series links beside the gate pads of a segmented finger
LINK = 0.26

# Spines of stacked rows, in um
COLUMN_GAP  = 0.5
SPINE       = 0.34
SPINE_PITCH = 0.64
GATE_SPINE  = 0.3

# A spine of one via2 is lengthened to the least metal3 area of 0.24 um2
SPINE_LEAST = 0.72

# Ring and well
RING_CLEARANCE = 0.34
RING_WIDTH     = 0.5
NWELL_MARGIN   = 0.18


def track_capacity(w):
    """Metal2 tracks that fit across a diffusion stripe of height w."""
    return int((w + SPACE) / TRACK_PITCH + 1e-9)


def least_width(tracks):
    return snap(tracks * TRACK_PITCH - SPACE)


def track_levels(stripe, nets):
    """Track centres above the row's origin, from the top down, centred on the stripes."""
    band = len(nets) * TRACK_PITCH - SPACE
    top = snap(stripe.cy + band / 2 - TRACK / 2)
    return {net: snap(top - index * TRACK_PITCH) for index, net in enumerate(nets)}


class CurrentMirror:
    """Interdigitated nfet_01v8 or pfet_01v8 mirror, one nf = 1 device a finger.

    Each row holds its fingers side by side with ``dummies`` fingers at both
    ends. The gates are joined by a metal1 bar over the gate pads and the
    shared sources by a metal1 bar under the row. Drains of each letter, and
    sources of the letters in ``sources``, are joined by metal2 tracks that
    cross the row over the diffusion, each kept to the span of its vias.

    With one row the pins are the rows' own wiring. The gate bar is metal1
    on the upper edge and the source bar metal1 on the lower edge, both free
    towards that edge. The tracks are metal2 and free towards the left and
    right edges. With ``diode=True`` the drain of A is the gate bar.

    With ``segments`` above 1 each finger is that many devices in series,
    stacked in rows of their own from source up to drain. Alternate segments
    swap source and drain stripes, so each series link runs straight up on
    metal1 beside the gate pads, and the lower segments join their gates on
    metal2. The pins are then those of several rows.

    With several rows the source bars meet a metal1 spine on the left edge.
    Tracks run right to metal3 spines in a column beyond the rows, and the
    gate bars to a metal2 spine on the right edge, which is then the drain
    of A with ``diode=True``. Every spine is free towards the upper and
    lower edges. The ring, if drawn, is returned for the caller to tie, and
    pins are reached across it on metal1 or above.
    """

    def __init__(self, model, w, l, ratio, pattern, fingers=1, dummies=1, guard=True,
                 diode=True, sources=(), segments=1):
        if model not in MODELS:
            raise LayoutError(f"model must be one of {', '.join(MODELS)}, got {model!r}")
        self.device = Device(model, w, l, "top")
        self.model = model
        check_count("fingers", fingers)
        check_count("dummies", dummies, 1, 4)
        check_count("segments", segments, 1, 8)
        for name, value in (("guard", guard), ("diode", diode)):
            if not isinstance(value, bool):
                raise LayoutError(f"{name} must be True or False, got {value!r}")
        self.ratio = self.check_ratio(ratio)
        self.letters = LETTERS[:len(self.ratio)]
        self.rows = self.check_pattern(pattern, fingers)
        self.sources = self.check_sources(sources)
        self.fingers = fingers
        self.dummies = dummies
        self.guard = guard
        self.diode = diode
        self.segments = segments

        tracks = max(len(nets) for nets in self.track_rows())
        if tracks > track_capacity(w):
            raise LayoutError(f"w = {w} is too narrow for {tracks} metal2 tracks across the row; "
                              f"at least {least_width(tracks)} um is needed")

    # ------------------------------------------------------------------------
    # Parameter checks
    # ------------------------------------------------------------------------

    @staticmethod
    def check_ratio(ratio):
        if not isinstance(ratio, (tuple, list)):
            raise LayoutError(f"ratio must be a tuple of whole numbers, got {ratio!r}")
        if not 2 <= len(ratio) <= len(LETTERS):
            raise LayoutError(f"ratio must have 2 to {len(LETTERS)} branches, got {len(ratio)}")
        for value in ratio:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise LayoutError(f"ratio entries must be whole numbers of at least 1, got {value!r}")
        return tuple(ratio)

    def check_pattern(self, pattern, fingers):
        if not isinstance(pattern, str) or not pattern:
            raise LayoutError(f"pattern must be a string of branch letters, got {pattern!r}")
        rows = pattern.split("/")
        for index, row in enumerate(rows):
            if not row:
                raise LayoutError(f"pattern row {index + 1} is empty")
            unknown = sorted(set(row) - set(self.letters))
            if unknown:
                raise LayoutError(f"pattern holds {unknown[0]!r}, which is not a branch of "
                                  f"{''.join(self.letters)}")
        if len({len(row) for row in rows}) > 1:
            raise LayoutError(f"pattern rows differ in length: {', '.join(str(len(r)) for r in rows)}")
        for letter, units in zip(self.letters, self.ratio):
            count = pattern.count(letter)
            if count != units * fingers:
                raise LayoutError(f"pattern holds {count} fingers of {letter}, the ratio asks for "
                                  f"{units} x {fingers} = {units * fingers}")
        return rows

    def check_sources(self, sources):
        if not isinstance(sources, (tuple, list)):
            raise LayoutError(f"sources must be a tuple of branch letters, got {sources!r}")
        for letter in sources:
            if not isinstance(letter, str) or letter not in self.letters:
                raise LayoutError(f"sources holds {letter!r}, which is not a branch of "
                                  f"{''.join(self.letters)}")
        if len(set(sources)) != len(sources):
            raise LayoutError(f"sources lists a letter twice: {sources!r}")
        return tuple(letter for letter in self.letters if letter in sources)

    # ------------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------------

    def track_nets(self):
        """Metal2 tracks across the row, from the top of the diffusion down."""
        drains = [("d", letter) for letter in self.letters if not (self.diode and letter == "A")]
        return drains + [("s", letter) for letter in self.sources]

    def track_rows(self):
        """Track nets of each segment row that carries tracks, lowest first."""
        nets = self.track_nets()
        if self.segments == 1:
            return [nets]
        return [[net for net in nets if net[0] == "s"], [net for net in nets if net[0] == "d"]]

    def devices(self):
        return [self.device]

    def count(self):
        """Fingers drawn in all, actives and dummies, each of ``segments`` devices."""
        return sum(len(row) + 2 * self.dummies for row in self.rows)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, script, footprints, x, y):
        # trial at the origin for the offset of the lower left corner
        trial = self.draw_at(Script("trial"), footprints, 0.0, 0.0)
        return self.draw_at(script, footprints, snap(x - trial["bbox"].x1), snap(y - trial["bbox"].y1))

    def draw_at(self, script, footprints, x, y):
        footprint = footprints[self.device.key()]
        active = footprint.terminals["active"]
        pitch = snap(active.width + FINGER_GAP)
        stripe = footprint.terminals["d"]
        below = snap(footprint.bbox.y1 - (active.y1 - SPACE - BAR))
        height = snap(footprint.bbox.height + below + ROW_GAP)

        if self.segments == 1:
            levels = track_levels(stripe, self.track_nets())
            rows = [self.draw_row(script, footprint, row, x, snap(y + below + index * height), pitch, levels)
                    for index, row in enumerate(self.rows)]
        else:
            levels = [track_levels(stripe, nets) for nets in self.track_rows()]
            stack = self.segments * height
            rows = [self.draw_stack(script, footprint, row, x, snap(y + below + index * stack), pitch, height,
                                    levels)
                    for index, row in enumerate(self.rows)]
        if len(rows) == 1 and self.segments == 1:
            pins = rows[0]
        else:
            pins = self.join_rows(script, rows)
        if self.model == "pfet_01v8":
            script.paint("nwell", pins["bbox"].grown(NWELL_MARGIN).snapped())

        pins["ring"] = None
        if self.guard:
            ring = GuardRing(pins["bbox"].grown(RING_CLEARANCE).snapped(), TAPS[self.model], RING_WIDTH)
            pins["bbox"] = ring.draw(script)
            pins["ring"] = ring
        return pins

    def draw_row(self, script, footprint, row, x, y, pitch, levels):
        letters = "." * self.dummies + row + "." * self.dummies
        placed = [script.place(self.device, footprint, x + index * pitch, y)
                  for index in range(len(letters))]
        actives = [(letter, finger) for letter, finger in zip(letters, placed) if letter != "."]
        first, last = actives[0][1], actives[-1][1]
        bbox = placed[0].bbox
        for finger in placed[1:]:
            bbox = bbox.union(finger.bbox)

        # gate bar over the active pads
        gate = Rect(first["g"].x1, first["g"].y1, max(last["g"].x2, last["d"].x2), first["g"].y2)
        script.paint("metal1", gate)

        # dummies, every terminal on the source bar
        bar_top = snap(placed[0]["active"].y1 - SPACE)
        source = Rect(placed[0]["s"].x1, snap(bar_top - BAR), placed[-1]["d"].x2, bar_top)
        script.paint("metal1", source)
        for letter, finger in zip(letters, placed):
            if letter != ".":
                continue
            pad = finger["g"]
            script.paint("metal1", Rect(finger["s"].x1, pad.y1, finger["d"].x2, pad.y2))
            for side in ("s", "d"):
                script.paint("metal1", Rect(finger[side].x1, source.y1, finger[side].x2, pad.y2))

        # shared sources down to the bar
        for letter, finger in actives:
            if letter not in self.sources:
                script.paint("metal1", Rect(finger["s"].x1, source.y1, finger["s"].x2, finger["s"].y2))

        # diode: the input drains up to the gate bar
        if self.diode:
            for letter, finger in actives:
                if letter == "A":
                    script.paint("metal1", Rect(finger["d"].x1, finger["d"].y2, finger["d"].x2, gate.y1))

        # drains and own sources on metal2 tracks
        tracks = {}
        for (side, letter), level in levels.items():
            vias = [script.contact("via1", finger[side].cx, snap(y + level))
                    for own, finger in actives if own == letter]
            if vias:
                tracks[(side, letter)] = Rect(vias[0].x1, vias[0].y1, vias[-1].x2, vias[-1].y2).grown(0, 0.03)
                script.paint("metal2", tracks[(side, letter)])

        bbox = bbox.union(gate).union(source)
        drains, own = self.branch_pins(tracks, gate)
        return {"g": gate, "s": source, "d": drains, "sources": own, "bbox": bbox}

    def draw_stack(self, script, footprint, row, x, y, pitch, height, levels):
        """One pattern row as segments in series, one row of devices each."""
        letters = "." * self.dummies + row + "." * self.dummies
        origins = [snap(y + segment * height) for segment in range(self.segments)]
        tiers = [[script.place(self.device, footprint, x + index * pitch, origin) for index in range(len(letters))]
                 for origin in origins]
        ends = [("s", "d") if segment % 2 == 0 else ("d", "s") for segment in range(self.segments)]
        actives = [index for index, letter in enumerate(letters) if letter != "."]
        dummies = [index for index, letter in enumerate(letters) if letter == "."]
        lowest, highest = tiers[0], tiers[-1]
        first, last = actives[0], actives[-1]
        bbox = lowest[0].bbox.union(highest[-1].bbox)

        # source bar under the lowest segment
        bar_top = snap(lowest[0]["active"].y1 - SPACE)
        source = Rect(lowest[0]["s"].x1, snap(bar_top - BAR), lowest[-1]["d"].x2, bar_top)
        script.paint("metal1", source)
        for index in actives:
            if letters[index] not in self.sources:
                finger = lowest[index]
                script.paint("metal1", Rect(finger["s"].x1, source.y1, finger["s"].x2, finger["s"].y2))

        # dummy ladders from the source bar up
        for index in dummies:
            below = source
            for tier in tiers:
                finger = tier[index]
                pad = finger["g"]
                script.paint("metal1", Rect(finger["s"].x1, pad.y1, finger["d"].x2, pad.y2))
                for side in ("s", "d"):
                    script.paint("metal1", Rect(finger[side].x1, below.y1, finger[side].x2, pad.y2))
                below = pad

        # series links beside the pads, within each finger
        for segment in range(self.segments - 1):
            side = ends[segment][1]
            for index in actives:
                lower, upper = tiers[segment][index], tiers[segment + 1][index]
                pad = lower["g"]
                if side == "d":
                    x1 = snap(pad.x2 + SPACE)
                    x2 = snap(x1 + LINK)
                else:
                    x2 = snap(pad.x1 - SPACE)
                    x1 = snap(x2 - LINK)
                script.paint("metal1", Rect(x1, snap(lower[side].cy), x2, snap(upper[side].cy)))

        # lower gates on metal2 bars
        gates = []
        for tier in tiers[:-1]:
            cuts = [script.contact("via1", snap(tier[index]["g"].cx), snap(tier[index]["g"].cy), vertical=False)
                    for index in actives]
            bar = Rect(cuts[0].x1, cuts[0].y1, cuts[-1].x2, cuts[-1].y2).grown(0.03, 0).snapped()
            script.paint("metal2", bar)
            gates.append(("metal2", bar))

        # top gate bar over both stripes
        pad = highest[first]["g"]
        gate = Rect(highest[first]["s"].x1, pad.y1, highest[last]["d"].x2, pad.y2)
        script.paint("metal1", gate)
        gates.append(("metal1", gate))

        # diode: the top input drains up to the gate bar
        drain = ends[-1][1]
        if self.diode:
            for index in actives:
                if letters[index] == "A":
                    stripe = highest[index][drain]
                    script.paint("metal1", Rect(stripe.x1, stripe.y2, stripe.x2, gate.y1))

        # own sources low, drains high, on metal2 tracks
        tracks = {}
        for tier, origin, side, row_levels in ((lowest, origins[0], "s", levels[0]),
                                               (highest, origins[-1], drain, levels[-1])):
            for (kind, letter), level in row_levels.items():
                vias = [script.contact("via1", tier[index][side].cx, snap(origin + level))
                        for index in actives if letters[index] == letter]
                if vias:
                    tracks[(kind, letter)] = Rect(vias[0].x1, vias[0].y1, vias[-1].x2, vias[-1].y2).grown(0, 0.03)
                    script.paint("metal2", tracks[(kind, letter)])

        bbox = bbox.union(gate).union(source)
        drains, own = self.branch_pins(tracks, gate)
        return {"g": gate, "gates": gates, "s": source, "d": drains, "sources": own, "bbox": bbox}

    def branch_pins(self, wires, gate):
        """Drain and own-source pins by letter, from wires keyed (side, letter)."""
        drains = {letter: wire for (side, letter), wire in wires.items() if side == "d"}
        if self.diode:
            drains["A"] = gate
        own = {letter: wire for (side, letter), wire in wires.items() if side == "s"}
        return drains, own

    def join_rows(self, script, rows):
        """Spines joining the nets of stacked rows, one pin each."""
        bbox = rows[0]["bbox"]
        for row in rows[1:]:
            bbox = bbox.union(row["bbox"])

        # sources on a metal1 spine at the left
        spine_x = snap(bbox.x1 - COLUMN_GAP)
        lowest, highest = rows[0]["s"], rows[-1]["s"]
        source = Rect(snap(spine_x - BAR), lowest.y1, spine_x, highest.y2)
        script.paint("metal1", source)
        for row in rows:
            script.paint("metal1", Rect(source.x1, row["s"].y1, row["s"].x2, row["s"].y2))

        # tracks on metal3 spines in a column at the right
        column = snap(bbox.x2 + COLUMN_GAP)
        keys = [("d", letter) for letter in self.letters if not (self.diode and letter == "A")]
        keys += [("s", letter) for letter in self.sources]
        spines = {}
        for index, (side, letter) in enumerate(keys):
            cx = snap(column + index * SPINE_PITCH + SPINE / 2)
            cuts = []
            for row in rows:
                track = (row["d"] if side == "d" else row["sources"]).get(letter)
                if track is None:
                    continue
                script.paint("metal2", Rect(track.x1, track.y1, snap(cx + 0.19), track.y2))
                cuts.append(script.contact("via2", cx, track.cy, vertical=False))
            spine = Rect(snap(cx - SPINE / 2), cuts[0].y1 - 0.03, snap(cx + SPINE / 2), cuts[-1].y2 + 0.03)
            if spine.height < SPINE_LEAST:
                spine = centred(cx, spine.cy, SPINE, SPINE_LEAST)
            script.paint("metal3", spine.snapped())
            spines[(side, letter)] = spine.snapped()

        # gates on a metal2 spine beyond the column
        gx = snap(column + len(keys) * SPINE_PITCH + GATE_SPINE / 2)
        stubs = []
        for row in rows:
            for layer, bar in row.get("gates", [("metal1", row["g"])]):
                if layer == "metal2":
                    stub = Rect(bar.x1, bar.y1, snap(gx + GATE_SPINE / 2), bar.y2)
                else:
                    cut = script.contact("via1", snap(bar.x2 - 0.16), bar.cy, vertical=False)
                    stub = Rect(cut.x1 - 0.03, cut.y1, snap(gx + GATE_SPINE / 2), cut.y2)
                script.paint("metal2", stub.snapped())
                stubs.append(stub.snapped())
        gate = Rect(snap(gx - GATE_SPINE / 2), stubs[0].y1, snap(gx + GATE_SPINE / 2), stubs[-1].y2)
        script.paint("metal2", gate)

        drains, own = self.branch_pins(spines, gate)
        bbox = bbox.union(source).union(gate)
        for spine in spines.values():
            bbox = bbox.union(spine)
        return {"g": gate, "s": source, "d": drains, "sources": own, "bbox": bbox}
