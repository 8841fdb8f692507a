# ============================================================================
# resistor.py  serpentine of res_xhigh_po segments
# ============================================================================

import math

from thinring.magic import RESISTOR_GRID, RESISTORS, Device, LayoutError, Rect, check_count, snap

# Neighbouring segments share their implant rings, so the pitch is set by
# the poly and local interconnect spacing of the heads
SEGMENT_SPACE = 0.27
BAR           = 0.3

# Heads, contacts and implant add this to a segment's l at every width
HEAD_SPAN = 4.56

# The generator has no bound on the count. This one refuses a mistyped
# value instead of filling the chip with segments.
SEGMENTS_MAX = 100

# Nominal error within which the squarest block is chosen
ERROR_GOAL = 0.001

# ----------------------------------------------------------------------------
# Kit model at tt
# ----------------------------------------------------------------------------

# sky130_fd_pr__res_xhigh_po of libs.tech/combined, the library that
# sign-off simulates. The older model of libs.ref, which takes 2000 ohm/sq
# on the drawn width and one head term rcon, reads up to 23 % low at
# 0.35 um and up to 4 % low at 1.41 um, so it is not used here.
SHEET_RESISTANCE = 2000.0
LENGTH_LOSS      = 0.0592
WIDTH_LOSS       = 0.056
CROWDING         = (0.0672, 0.69)
HEAD             = (188.2, 1.41)


def body_width(width):
    """weff of the model, less its current-crowding term below 0.69 um."""
    slope, corner = CROWDING
    return width - WIDTH_LOSS - slope * max(corner - width, 0.0)


def head_resistance(width):
    """Both heads of one segment, in ohms."""
    numerator, offset = HEAD
    return 2 * numerator / (body_width(width) + offset)


def segment_resistance(width, length):
    return SHEET_RESISTANCE * (length - LENGTH_LOSS) / body_width(width) + head_resistance(width)


def check_model(model):
    if model in RESISTORS:
        return
    known = ", ".join(sorted(RESISTORS))
    if isinstance(model, str) and model.startswith("res_xhigh_po_"):
        widths = ", ".join(name.rsplit("_", 1)[1] for name in sorted(RESISTORS))
        raise LayoutError(f"model {model!r}: the kit offers no res_xhigh_po of width "
                          f"{model.rsplit('_', 1)[1]}; widths: {widths}")
    raise LayoutError(f"model {model!r} is not a serpentine resistor; known: {known}")


class Serpentine:
    """Equal straight segments side by side, joined head to head on metal1.

    The first segment's lower head is end "a". With an even count the far
    end "b" is also at the bottom, so both ends face the same channel.
    """

    def __init__(self, segments, length, model="res_xhigh_po_0p35"):
        check_count("segments", segments, maximum=SEGMENTS_MAX)
        check_model(model)
        self.device = Device(model, RESISTORS[model]["w"], length)
        self.segments = segments
        self.requested = None

    @classmethod
    def limits(cls, model):
        """Least and greatest value in ohms that the primitive draws for a model."""
        check_model(model)
        device = RESISTORS[model]
        least = segment_resistance(device["w"], device["lmin"])
        greatest = SEGMENTS_MAX * segment_resistance(device["w"], device["lmax"])
        return least, greatest

    @classmethod
    def for_value(cls, ohms, model="res_xhigh_po_1p41", segments=None):
        """The squarest serpentine of a requested value, counting the heads.

        A given segment count is kept, and only the length is chosen.
        """
        check_model(model)
        if segments is not None:
            check_count("segments", segments, maximum=SEGMENTS_MAX)
        if not isinstance(ohms, (int, float)) or isinstance(ohms, bool) or not math.isfinite(ohms):
            raise LayoutError(f"ohms must be a finite number, got {ohms!r}")
        if ohms <= 0:
            raise LayoutError(f"ohms = {ohms} must be above zero")
        least, greatest = cls.limits(model)
        if ohms < least:
            raise LayoutError(f"ohms = {ohms:g} is below the minimum of {least:.1f} ohm for {model}, "
                              f"one segment of {RESISTORS[model]['lmin']} um")
        if ohms > greatest:
            raise LayoutError(f"ohms = {ohms:g} is above the maximum of {greatest:.4g} ohm for {model}, "
                              f"{SEGMENTS_MAX} segments of {RESISTORS[model]['lmax']} um")

        # Even counts keep both ends at the bottom; one segment only where
        # two of the shortest length would be too much
        width = RESISTORS[model]["w"]
        pitch = snap(width + SEGMENT_SPACE)
        counts = [1] if ohms < 2 * least else range(2, SEGMENTS_MAX + 1, 2)
        if segments is not None:
            counts = [segments]
        candidates = []
        for segments in counts:
            length = cls.length_for(ohms / segments, model)
            if length is None:
                continue
            error = abs(segments * segment_resistance(width, length) / ohms - 1)
            aspect = abs(math.log((length + HEAD_SPAN) / (segments * pitch)))
            candidates.append((error, aspect, segments, length))

        # Short segments step coarsely on the length grid, so the squarest
        # block is taken only among those close enough to the value
        if not candidates:
            raise LayoutError(f"ohms = {ohms:g} needs segments outside {RESISTORS[model]['lmin']} to "
                              f"{RESISTORS[model]['lmax']} um when drawn as {segments} segments")
        close = [c for c in candidates if c[0] <= ERROR_GOAL]
        if close:
            _, _, segments, length = min(close, key=lambda c: (c[1], c[2]))
        else:
            _, _, segments, length = min(candidates, key=lambda c: (c[0], c[2]))
        serpentine = cls(segments, length, model)
        serpentine.requested = float(ohms)
        return serpentine

    @staticmethod
    def length_for(ohms, model):
        """Segment length on the length grid for a segment value, or None past the limits."""
        device = RESISTORS[model]
        width = device["w"]
        exact = (ohms - head_resistance(width)) * body_width(width) / SHEET_RESISTANCE + LENGTH_LOSS
        length = round(round(exact / RESISTOR_GRID) * RESISTOR_GRID, 2)
        if length < device["lmin"] or length > device["lmax"]:
            return None
        return length

    @property
    def model(self):
        return self.device.model

    @property
    def length(self):
        return self.device.l

    def resistance(self):
        """Nominal value of the drawn serpentine from the kit's model, in ohms."""
        return self.segments * segment_resistance(self.device.w, self.device.l)

    def error_pct(self):
        """Nominal value against the requested one, in percent."""
        if self.requested is None:
            raise LayoutError("no value was requested of this serpentine")
        return 100 * (self.resistance() / self.requested - 1)

    def devices(self):
        return [self.device]

    def draw(self, script, footprints, x, y):
        footprint = footprints[self.device.key()]
        pitch = snap(self.device.w + SEGMENT_SPACE)
        shift = -footprint.bbox.x1
        placed = [script.place(self.device, footprint, snap(x + shift + index * pitch), y)
                  for index in range(self.segments)]

        # heads joined in turn at the top and the bottom
        for index in range(self.segments - 1):
            side = "p" if index % 2 == 0 else "m"
            left, right = placed[index][side], placed[index + 1][side]
            if side == "p":
                bar = Rect(left.x1, snap(left.y2 - BAR), right.x2, left.y2)
            else:
                bar = Rect(left.x1, left.y1, right.x2, snap(left.y1 + BAR))
            script.paint("metal1", bar)

        last = placed[-1]
        far = last["m"] if self.segments % 2 == 0 else last["p"]
        bbox = placed[0].bbox
        for segment in placed[1:]:
            bbox = bbox.union(segment.bbox)
        return {"a": placed[0]["m"], "b": far, "bbox": bbox}
