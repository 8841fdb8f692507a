# ============================================================================
# guard_ring.py  tap ring around an enclosed box
# ============================================================================

from thinring.magic import GRID, LayoutError, Rect, check_length, on_grid, snap

TAPS = {
    "p": ("psubdiff", "psubdiffcont"),
    "n": ("nsubdiff", "nsubdiffcont"),
}

# Tap rules used to place the ring
MIN_WIDTH = 0.41
CONTACT = 0.17
NWELL_ENCLOSURE = 0.18


class GuardRing:
    """A closed tap ring on local interconnect around an enclosed box."""

    def __init__(self, enclosed, tap="p", width=0.5):
        if not isinstance(enclosed, Rect):
            raise LayoutError(f"enclosed must be a Rect, got {enclosed!r}")
        for name in ("x1", "y1", "x2", "y2"):
            if not on_grid(getattr(enclosed, name)):
                raise LayoutError(f"enclosed.{name} = {getattr(enclosed, name)} is off the {GRID} um grid")
        if enclosed.width <= 0 or enclosed.height <= 0:
            raise LayoutError("enclosed box must have a positive width and height")
        if tap not in TAPS:
            raise LayoutError(f"tap must be 'p' or 'n', got {tap!r}")
        check_length("width", width, MIN_WIDTH)
        self.enclosed = enclosed
        self.tap = tap
        self.width = width

    @property
    def outer(self):
        return self.enclosed.grown(self.width)

    @property
    def well(self):
        """The n-well that an n-tap ring needs, covering the enclosed box."""
        return self.outer.grown(NWELL_ENCLOSURE) if self.tap == "n" else None

    def sides(self):
        inner, outer = self.enclosed, self.outer
        return [
            Rect(outer.x1, outer.y1, outer.x2, inner.y1),
            Rect(outer.x1, inner.y2, outer.x2, outer.y2),
            Rect(outer.x1, inner.y1, inner.x1, inner.y2),
            Rect(inner.x2, inner.y1, outer.x2, inner.y2),
        ]

    def draw(self, script):
        diffusion, contact = TAPS[self.tap]
        if self.well is not None:
            script.paint("nwell", self.well)
        for side in self.sides():
            script.paint(diffusion, side)
            script.paint("locali", side)
        inset = (self.width - CONTACT) / 2
        for side in self.sides():
            horizontal = side.width > side.height
            if horizontal:
                strip = Rect(side.x1 + self.width, snap(side.y1 + inset),
                             side.x2 - self.width, snap(side.y2 - inset))
            else:
                strip = Rect(snap(side.x1 + inset), side.y1, snap(side.x2 - inset), side.y2)
            script.paint(contact, strip)
        return self.outer

    def tie(self, script, x, side="bottom"):
        """A metal1 landing on the ring at x, for the supply net."""
        rect = self.sides()[0 if side == "bottom" else 1]
        cy = rect.cy
        cut = script.contact("mcon", snap(x), snap(cy), vertical=False)
        landing = Rect(snap(x - 0.3), snap(cy - 0.15), snap(x + 0.3), snap(cy + 0.15))
        script.paint("metal1", landing)
        return cut, landing
