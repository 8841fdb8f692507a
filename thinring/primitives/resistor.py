# ============================================================================
# resistor.py  serpentine of res_xhigh_po segments
# ============================================================================

from thinring.magic import RESISTORS, Device, LayoutError, Rect, check_count, snap

# Neighbouring segments share their implant rings, so the pitch is set by
# the poly and local interconnect spacing of the heads
SEGMENT_GAP = -0.65
BAR = 0.3


class Serpentine:
    """Equal straight segments side by side, joined head to head on metal1.

    The first segment's lower head is end "a". With an even count the far
    end "b" is also at the bottom, so both ends face the same channel.
    """

    def __init__(self, segments, length, model="res_xhigh_po_0p35"):
        check_count("segments", segments)
        if model not in RESISTORS:
            known = ", ".join(sorted(RESISTORS))
            raise LayoutError(f"model {model!r} is not a serpentine resistor; known: {known}")
        self.device = Device(model, RESISTORS[model]["w"], length)
        self.segments = segments

    def devices(self):
        return [self.device]

    def draw(self, script, footprints, x, y):
        footprint = footprints[self.device.key()]
        pitch = snap(footprint.bbox.width + SEGMENT_GAP)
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
