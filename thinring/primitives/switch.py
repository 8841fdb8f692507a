# ============================================================================
# switch.py  NMOS injection switch, fingers in a row
# ============================================================================

from thinring.magic import Device, Rect, check_count, snap

FINGER_GAP = 0.5
BAR = 0.3
SPACE = 0.14


class InjectionSwitch:
    """Parallel nfet_01v8 fingers with gates, sources and drains strapped."""

    def __init__(self, w=1.0, l=0.15, fingers=1):
        check_count("fingers", fingers)
        self.device = Device("nfet_01v8", w, l, "top")
        self.fingers = fingers

    def devices(self):
        return [self.device]

    def draw(self, script, footprints, x, y):
        footprint = footprints[self.device.key()]
        pitch = snap(footprint.terminals["active"].width + FINGER_GAP)
        placed = [script.place(self.device, footprint, x + index * pitch, y)
                  for index in range(self.fingers)]
        first, last = placed[0], placed[-1]
        active = first["active"]

        # gates on the top pads
        gate = Rect(first["g"].x1, first["g"].y1, last["g"].x2, first["g"].y2)
        script.paint("metal1", gate)

        # sources down to a bar under the row
        top = snap(active.y1 - SPACE)
        source = Rect(first["s"].x1, snap(top - BAR), last["s"].x2, top)
        script.paint("metal1", source)
        for finger in placed:
            script.paint("metal1", Rect(finger["s"].x1, source.y1, finger["s"].x2, finger["s"].y2))

        # drains on metal2 across the row
        drain_vias = [script.contact("via1", finger["d"].cx, finger["d"].cy) for finger in placed]
        drain = Rect(drain_vias[0].x1, drain_vias[0].y1, drain_vias[-1].x2, drain_vias[-1].y2)
        script.paint("metal2", drain)

        bbox = first.bbox
        for finger in placed[1:]:
            bbox = bbox.union(finger.bbox)
        bbox = bbox.union(source).union(gate)
        return {"g": gate, "s": source, "d": drain, "bbox": bbox}
