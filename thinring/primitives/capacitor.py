# ============================================================================
# capacitor.py  grid of equal cap_mim_m3_1 units
# ============================================================================

import math

from thinring.magic import CAPACITORS, Device, LayoutError, Rect, check_count, snap

MODEL = "cap_mim_m3_1"

# Kit capacitance at tt, camimc and cpmimc of res_typical__cap_typical__lin.spice
AREA_CAP      = 2.00e-15
PERIMETER_CAP = 0.19e-15

# The model draws each side m3_dw smaller (sky130_fd_pr__model__r+c.model.spice)
SIDE_SHRINK = -0.025

# Largest grid, units a side
MAX_SIDE = 8

# Wiring of the grid, in um
ROW_GAP    = 1.2
COLUMN_GAP = 0.0
STRAP      = 0.5
SHORT      = 1.0
SPINE      = 1.0
STRIP      = 1.0

# Metal3 of the top plate's pad must keep 1.34 um from every capacitor plate
# (Magic's metal3 to mimcap spacing, which also covers capm.2b_a)
CAP_CLEARANCE = 1.4


def unit_value(w, l):
    """Capacitance of one unit of w by l um, as the kit's model computes it."""
    width, length = w + SIDE_SHRINK, l + SIDE_SHRINK
    return AREA_CAP * width * length + PERIMETER_CAP * 2 * (width + length)


def square_side(value):
    """Side of the square unit nearest to value, on the generator's grid."""
    grid = CAPACITORS[MODEL]["grid"]
    area, perimeter = AREA_CAP, 4 * PERIMETER_CAP
    inner = (-perimeter + math.sqrt(perimeter ** 2 + 4 * area * value)) / (2 * area)
    return round(round((inner - SIDE_SHRINK) / grid) * grid, 2)


def grids():
    """Grids of near-square shape, smallest first, columns never fewer than rows."""
    shapes = {(rows, columns) for rows in range(1, MAX_SIDE + 1)
              for columns in (rows, rows + 1) if columns <= MAX_SIDE}
    return sorted(shapes, key=lambda shape: (shape[0] * shape[1], shape[0]))


def check_value(value, low, high):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
        raise LayoutError(f"value must be a number of farads, got {value!r}")
    if value <= 0 or value < low:
        raise LayoutError(f"value = {value:g} F is below the minimum of {low:.4g} F")
    if value > high:
        raise LayoutError(f"value = {value:g} F is above the maximum of {high:.4g} F")


class MimArray:
    """Equal MIM units in rows and columns, sharing a metal3 bottom plate.

    A value alone gets the smallest near-square grid whose units stay within
    the generator's largest plate, and square units sized for the value.
    """

    def __init__(self, value=None, w=None, l=None, rows=None, columns=None, dummies=False):
        limits = CAPACITORS[MODEL]
        if not isinstance(dummies, bool):
            raise LayoutError(f"dummies must be True or False, got {dummies!r}")
        if (rows is None) != (columns is None):
            raise LayoutError("rows and columns must be given together")
        if rows is not None:
            check_count("rows", rows)
            check_count("columns", columns)
            for name, count in (("rows", rows), ("columns", columns)):
                if count > MAX_SIDE:
                    raise LayoutError(f"{name} = {count} is above the maximum of {MAX_SIDE}")

        if value is not None:
            if w is not None or l is not None:
                raise LayoutError("give either value or the unit's w and l, not both")
            smallest = unit_value(limits["min"], limits["min"])
            largest = unit_value(limits["max"], limits["max"])
            if rows is None:
                check_value(value, smallest, MAX_SIDE * MAX_SIDE * largest)
                rows, columns = next((r, c) for r, c in grids() if r * c * largest >= value)
            else:
                check_value(value, rows * columns * smallest, rows * columns * largest)
            w = l = square_side(value / (rows * columns))
        elif w is None or l is None or rows is None:
            raise LayoutError("give a value, or the unit's w and l with rows and columns")

        self.device = Device(MODEL, w, l)
        self.rows = rows
        self.columns = columns
        self.dummies = dummies
        self.requested = value if value is not None else self.nominal()

    def devices(self):
        return [self.device]

    @property
    def units(self):
        return self.rows * self.columns

    def nominal(self):
        """Capacitance of the drawn units at tt, dummies left out."""
        return self.units * unit_value(self.device.w, self.device.l)

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, script, footprints, x, y):
        """Place the grid with its lower left corner at x, y.

        Returns the top plate's pad on metal3 ("top"), its metal4 spine
        ("top_metal4"), the bottom plate's strip on metal3 ("bottom") and the
        bounding box.
        """
        footprint = footprints[self.device.key()]
        unit = footprint.bbox
        margin = snap(footprint.terminals["cap"].x1 - unit.x1)
        ring = 1 if self.dummies else 0
        rows, columns = self.rows + 2 * ring, self.columns + 2 * ring

        # spine and pad left of the plate
        spine_gap = snap(CAP_CLEARANCE - margin)
        left = snap(x + SPINE + spine_gap)
        bottom = snap(y + STRIP)
        pitch_x = snap(unit.width + COLUMN_GAP)
        pitch_y = snap(unit.height + ROW_GAP)

        # units, the ring of dummies outside
        placed = {}
        for row in range(rows):
            for column in range(columns):
                ux = snap(left + column * pitch_x - unit.x1)
                uy = snap(bottom + row * pitch_y - unit.y1)
                placed[row, column] = script.place(self.device, footprint, ux, uy)

        # shared bottom plate and its strip
        plate = placed[0, 0].bbox.union(placed[rows - 1, columns - 1].bbox)
        strip = Rect(plate.x1, y, plate.x2, plate.y1)
        script.paint("metal3", plate.union(strip))

        # dummies shorted on metal4
        active = {(row, column) for row in range(ring, rows - ring)
                  for column in range(ring, columns - ring)}
        for key, unit_placed in placed.items():
            if key in active:
                continue
            top, contact = unit_placed["top"], unit_placed["contact"]
            script.paint("metal4", Rect(top.x1, snap(top.cy - SHORT / 2),
                                        contact.x2, snap(top.cy + SHORT / 2)))

        # top plates up to a strap over each row, straps to the spine
        spine_x1, spine_x2 = x, snap(x + SPINE)
        right = max(placed[key]["top"].x2 for key in active)
        strap_tops = []
        for row in range(ring, rows - ring):
            row_top = placed[row, 0].bbox.y2
            strap = Rect(spine_x1, snap(row_top + (ROW_GAP - STRAP) / 2),
                         snap(right), snap(row_top + (ROW_GAP + STRAP) / 2))
            script.paint("metal4", strap)
            strap_tops.append(strap.y2)
            for column in range(ring, columns - ring):
                top = placed[row, column]["top"]
                script.paint("metal4", Rect(top.x1, top.y2, top.x2, strap.y2))
        spine = Rect(spine_x1, y, spine_x2, max(strap_tops))
        script.paint("metal4", spine)

        # top plate's pad on metal3
        pad = Rect(spine_x1, y, spine_x2, snap(y + SPINE))
        script.paint("metal3", pad)
        script.contact("via3", pad.cx, pad.cy)

        bbox = Rect(x, y, plate.x2, max(plate.y2, spine.y2))
        return {"top": pad, "top_metal4": spine, "bottom": strip, "bbox": bbox}
