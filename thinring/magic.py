# ============================================================================
# magic.py  Magic Tcl writer, runner and device probe
# ============================================================================

import hashlib
import json
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

GRID = 0.005
ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class LayoutError(ValueError):
    """A parameter that the generators refuse."""


class MagicError(RuntimeError):
    """Magic failed, or printed an error."""


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise LayoutError(f"rectangle {self} has negative size")

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def snapped(self):
        return Rect(snap(self.x1), snap(self.y1), snap(self.x2), snap(self.y2))

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def tcl(self):
        return " ".join(f"{snap(v):g}um" for v in (self.x1, self.y1, self.x2, self.y2))


def centred(cx, cy, width, height):
    return Rect(snap(cx - width / 2), snap(cy - height / 2),
                snap(cx + width / 2), snap(cy + height / 2))


# ----------------------------------------------------------------------------
# Contacts and wires
# ----------------------------------------------------------------------------

# Contact layer, cut square size as Magic draws it, lower and upper metal
# enclosure (x, y) on each side
CONTACTS = {
    "mcon": ("mcon", 0.17, "locali", (0.0, 0.08), "metal1", (0.03, 0.06)),
    "via1": ("via1", 0.26, "metal1", (0.0, 0.03), "metal2", (0.0, 0.03)),
    "via2": ("via2", 0.28, "metal2", (0.01, 0.05), "metal3", (0.03, 0.03)),
    "via3": ("via3", 0.32, "metal3", (0.0, 0.03), "metal4", (0.005, 0.005)),
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

MOSFETS = {
    "nfet_01v8":     {"wmin": 0.42, "lmin": 0.15},
    "pfet_01v8":     {"wmin": 0.42, "lmin": 0.15},
    "pfet_01v8_lvt": {"wmin": 0.42, "lmin": 0.35},
}

# Every res_xhigh_po width of the kit. The generator draws the body
# l - 0.16 um long and centred, and Magic extracts a length off the 10 nm
# grid rounded up, so lengths keep to that grid. The generator's own lmin of
# 0.50 um draws a body of 0.34 um, which fails P+poly.1a (0.35 um), so the
# least length here is 0.51 um. It sets no maximum, and lmax is the
# project's own, so that a mistyped length is refused rather than drawn.
RESISTORS = {
    "res_xhigh_po_0p35": {"w": 0.35, "lmin": 0.51, "lmax": 100.0},
    "res_xhigh_po_0p69": {"w": 0.69, "lmin": 0.51, "lmax": 100.0},
    "res_xhigh_po_1p41": {"w": 1.41, "lmin": 0.51, "lmax": 100.0},
    "res_xhigh_po_2p85": {"w": 2.85, "lmin": 0.51, "lmax": 100.0},
    "res_xhigh_po_5p73": {"w": 5.73, "lmin": 0.51, "lmax": 100.0},
}
RESISTOR_GRID = 0.01

# Plate limits of sky130::sky130_fd_pr__cap_mim_m3_1_defaults (sky130A.tcl).
# The generator clamps a plate outside them with only a message on stderr,
# and it centres the plate on the box, so a side off the 0.01 um grid is
# drawn 5 nm larger than asked.
CAPACITORS = {
    "cap_mim_m3_1": {"min": 2.0, "max": 30.0, "grid": 0.01, "surround": 0.2},
}

# The top plate is contacted by a metal4 stripe about 1 um wide (ccov), not
# by a full metal4 plate. Magic's extraction counts metal4 over metal3
# through the MIM plate, because the tech file orders the cap1 plane after
# every metal, so a full plate adds about 5 % that the model already holds.
MIM_STRIPE = 1.0


def check_length(name, value, minimum, maximum=None, grid=GRID):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise LayoutError(f"{name} must be a number, got {value!r}")
    if value != value or value < minimum:
        raise LayoutError(f"{name} = {value} is below the minimum of {minimum} um")
    if maximum is not None and value > maximum:
        raise LayoutError(f"{name} = {value} is above the maximum of {maximum} um")
    if value == float("inf"):
        raise LayoutError(f"{name} = {value} is not a finite length")
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise LayoutError(f"{name} = {value} is off the {grid} um grid")


def check_count(name, value, minimum=1, maximum=None):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise LayoutError(f"{name} = {value} is below the minimum of {minimum}")
    if maximum is not None and value > maximum:
        raise LayoutError(f"{name} = {value} is above the maximum of {maximum}")


@dataclass(frozen=True)
class Device:
    """One device from Magic's sky130 generators, nf = 1 for MOSFETs, one MIM unit."""

    model: str
    w: float
    l: float
    gate: str = "top"

    def __post_init__(self):
        if self.model in MOSFETS:
            limits = MOSFETS[self.model]
            check_length("w", self.w, limits["wmin"])
            check_length("l", self.l, limits["lmin"])
            if self.gate not in ("top", "bottom"):
                raise LayoutError(f"gate must be top or bottom, got {self.gate!r}")
        elif self.model in RESISTORS:
            limits = RESISTORS[self.model]
            if abs(self.w - limits["w"]) > 1e-9:
                raise LayoutError(f"w = {self.w} must be {limits['w']} um for {self.model}")
            check_length("l", self.l, limits["lmin"], limits["lmax"], RESISTOR_GRID)
        elif self.model in CAPACITORS:
            limits = CAPACITORS[self.model]
            check_length("w", self.w, limits["min"], limits["max"], limits["grid"])
            check_length("l", self.l, limits["min"], limits["max"], limits["grid"])
        else:
            known = ", ".join(sorted(MOSFETS) + sorted(RESISTORS) + sorted(CAPACITORS))
            raise LayoutError(f"device {self.model!r} is unknown; known devices: {known}")

    @property
    def kind(self):
        if self.model in CAPACITORS:
            return "cap"
        return "mos" if self.model in MOSFETS else "res"

    def gencell(self, instance="xdev"):
        name = f"sky130::sky130_fd_pr__{self.model}"
        if self.kind == "mos":
            topc, botc = (1, 0) if self.gate == "top" else (0, 1)
            return (f"magic::gencell {name} {instance} w {self.w:g} l {self.l:g} nf 1 m 1 "
                    f"guard 0 full_metal 1 topc {topc} botc {botc}")
        if self.kind == "cap":
            return (f"magic::gencell {name} {instance} w {self.w:g} l {self.l:g} nx 1 ny 1 "
                    f"ccov {self.coverage}")
        return (f"magic::gencell {name} {instance} w {self.w:g} l {self.l:g} nx 1 m 1 "
                f"guard 0 full_metal 1")

    @property
    def coverage(self):
        """Share of the top plate's width under its contact, in percent."""
        inner = self.w - 2 * CAPACITORS[self.model]["surround"]
        return min(100, math.ceil(100 * MIM_STRIPE / inner))

    def key(self):
        suffix = {"mos": self.gate, "res": "r", "cap": "c"}[self.kind]
        return f"{self.model}_w{self.w:g}_l{self.l:g}_{suffix}"


@dataclass(frozen=True)
class Footprint:
    """Device shapes with the generator's box corner at the origin."""

    bbox: Rect
    terminals: dict

    def at(self, x, y):
        moved = {name: rect.moved(x, y) for name, rect in self.terminals.items()}
        return Placed(self.bbox.moved(x, y), moved)


@dataclass(frozen=True)
class Placed:
    bbox: Rect
    terminals: dict

    def __getitem__(self, name):
        return self.terminals[name]


# ----------------------------------------------------------------------------
# Script writer
# ----------------------------------------------------------------------------

class Script:
    """Tcl for one cell, painted in microns."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.ports = []
        self.placements = []

    def add(self, line):
        self.lines.append(line)

    def paint(self, layer, rect):
        self.add(f"box {rect.tcl()}")
        self.add(f"paint {layer}")

    def contact(self, kind, cx, cy, vertical=True):
        layer, size, lower, lower_enc, upper, upper_enc = CONTACTS[kind]
        cut = centred(cx, cy, size, size)
        for metal, (short, long) in ((lower, lower_enc), (upper, upper_enc)):
            dx, dy = (short, long) if vertical else (long, short)
            self.paint(metal, cut.grown(dx, dy))
        self.paint(layer, cut)
        return cut

    def place(self, device, footprint, x, y):
        x, y = snap(x), snap(y)
        self.add(f"box {x:g}um {y:g}um {x:g}um {y:g}um")
        self.placements.append((device, x, y))
        self.add(device.gencell(f"x{len(self.placements)}"))
        return footprint.at(x, y)

    def label(self, name, layer, rect, port=True):
        self.add(f"box {rect.tcl()}")
        self.add(f"label {name} FreeSans 0.1um 0 0 0 c {layer}")
        if port:
            self.ports.append(name)
            self.add(f"port make {len(self.ports)}")

    def tcl(self, gds_path):
        head = [
            "drc off",
            "crashbackups stop",
            f"cellname create {self.cell}",
            f"load {self.cell}",
        ]
        tail = [
            f"save {self.cell}",
            f"gds write {gds_path}",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"


class Shifted:
    """A script seen through an offset, so a block draws in its own frame."""

    def __init__(self, script, dx, dy):
        self.script = script
        self.dx, self.dy = snap(dx), snap(dy)

    def paint(self, layer, rect):
        self.script.paint(layer, rect.moved(self.dx, self.dy))

    def contact(self, kind, cx, cy, vertical=True):
        cut = self.script.contact(kind, cx + self.dx, cy + self.dy, vertical)
        return cut.moved(-self.dx, -self.dy)

    def place(self, device, footprint, x, y):
        self.script.place(device, footprint, x + self.dx, y + self.dy)
        return footprint.at(snap(x), snap(y))

    def label(self, name, layer, rect, port=True):
        self.script.label(name, layer, rect.moved(self.dx, self.dy), port)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def magicrc():
    pdk_root = os.environ.get("PDK_ROOT", "")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not pdk_root or not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}; set PDK_ROOT and PDK")
    return path


def run_magic(tcl_text, workdir, stem):
    """Run a Tcl script through Magic in batch mode, failing on any error."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / f"{stem}.tcl"
    log = workdir / f"{stem}.log"
    script.write_text(tcl_text)
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script.name],
            cwd=workdir, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            timeout=600)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if is_error(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise MagicError(f"Magic failed on {script}: {detail} (log {log})")
    return log


def is_error(line):
    lowered = line.lower()
    if lowered.startswith("error") or "error while reading" in lowered:
        return True
    if "invalid command name" in lowered or "can't read" in lowered or "wrong # args" in lowered:
        return True
    return lowered.startswith("couldn't") or lowered.startswith("unknown")


# ----------------------------------------------------------------------------
# Device probe
# ----------------------------------------------------------------------------

LAYERS = {"diff": (65, 20), "m1": (68, 20), "m3": (70, 20), "m4": (71, 20), "capm": (89, 44)}


def probe(devices, workdir=None):
    """Footprints of devices, drawn once by Magic and read back from GDS."""
    workdir = Path(workdir) if workdir else BUILD / "probe"
    workdir.mkdir(parents=True, exist_ok=True)
    unique = {device.key(): device for device in devices}

    # The cache file is named by the generator call and the kit's start-up
    # file, so a changed call or kit is probed afresh
    rcfile = str(magicrc())
    stems = {k: f"{k}_{hashlib.sha1((d.gencell() + rcfile).encode()).hexdigest()[:10]}"
             for k, d in unique.items()}
    missing = [d for k, d in unique.items() if not (workdir / f"{stems[k]}.json").is_file()]
    if missing:
        lines = ["drc off", "crashbackups stop"]
        for device in missing:
            stem = stems[device.key()]
            lines += [f"cellname create probe_{stem[-10:]}", f"load probe_{stem[-10:]}",
                      "box 0 0 0 0", device.gencell(), f"gds write {stem}.gds"]
        lines.append("quit -noprompt")
        run_magic("\n".join(lines) + "\n", workdir, "probe")
        for device in missing:
            stem = stems[device.key()]
            footprint = read_footprint(device, workdir / f"{stem}.gds")
            (workdir / f"{stem}.json").write_text(json.dumps(encode(footprint)))
    return {k: decode(json.loads((workdir / f"{stems[k]}.json").read_text())) for k in unique}


def encode(footprint):
    return {
        "bbox": list(vars(footprint.bbox).values()),
        "terminals": {k: list(vars(r).values()) for k, r in footprint.terminals.items()},
    }


def decode(data):
    return Footprint(Rect(*data["bbox"]), {k: Rect(*v) for k, v in data["terminals"].items()})


def read_footprint(device, gds):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def boxes(name):
        layer, datatype = LAYERS[name]
        index = layout.find_layer(layer, datatype)
        if index is None:
            return []
        region = kdb.Region(top.begin_shapes_rec(index)).merged()
        return [Rect(*(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)))
                for b in (p.bbox() for p in region.each())]

    box = top.dbbox()
    bbox = Rect(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
    if device.kind == "cap":
        return Footprint(bbox, read_plates(device, boxes))
    metal = sorted(boxes("m1"), key=lambda r: (r.cx, r.cy))
    if device.kind == "mos":
        diff = boxes("diff")
        if len(diff) != 1:
            raise MagicError(f"{device.key()}: expected one diffusion, found {len(diff)}")
        active = diff[0]
        stripes = [r for r in metal if r.y1 < active.y2 and r.y2 > active.y1]
        gates = [r for r in metal if r.y1 >= active.y2 or r.y2 <= active.y1]
        if len(stripes) != 2 or len(gates) != 1:
            raise MagicError(f"{device.key()}: expected two diffusion stripes and one gate pad "
                             f"on metal1, found {len(stripes)} and {len(gates)}")
        terminals = {"s": stripes[0], "d": stripes[1], "g": gates[0], "active": active}
    else:
        ends = sorted(metal, key=lambda r: r.cy)
        if len(ends) != 2:
            raise MagicError(f"{device.key()}: expected two resistor heads on metal1, found {len(ends)}")
        terminals = {"m": ends[0], "p": ends[1]}
    return Footprint(bbox, terminals)


def read_plates(device, boxes):
    """The MIM unit's plate, its metal4 top plate, bottom contact and metal3."""
    caps, lower = boxes("capm"), boxes("m3")
    if len(caps) != 1 or len(lower) != 1:
        raise MagicError(f"{device.key()}: expected one capacitor plate and one metal3 plate, "
                         f"found {len(caps)} and {len(lower)}")
    cap = caps[0]
    upper = boxes("m4")
    over = [r for r in upper if r.x1 < cap.x2 and r.x2 > cap.x1 and r.y1 < cap.y2 and r.y2 > cap.y1]
    beside = [r for r in upper if r.x1 >= cap.x2]
    if len(over) != 1 or len(beside) != 1 or len(upper) != 2:
        raise MagicError(f"{device.key()}: expected a metal4 top plate and a bottom contact on "
                         f"its right, found {len(over)} and {len(beside)} of {len(upper)}")
    return {"cap": cap, "top": over[0], "contact": beside[0], "bottom": lower[0]}
