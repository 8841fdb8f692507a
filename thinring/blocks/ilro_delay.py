# ============================================================================
# ilro_delay.py  current-starved differential delay stage
# ============================================================================

from thinring.magic import Device, LayoutError, Script, probe, snap
from thinring.primitives.resistor import Serpentine
from thinring.route import JUMPER_PITCH, Slot, TwoRows

# ----------------------------------------------------------------------------
# Devices, as in xschem/ilro_delay.sch
# ----------------------------------------------------------------------------

# Each column holds a PMOS over an NMOS (or nothing). Nets are (s, d, g).
COLUMNS = [
    (("msrc", 3.0, 0.45, ("vdeg", "vsrc", "VCS")), None),
    (("mfix1", 1.0, 2.0, ("VDD", "vsrc", "VBP")), None),
    (("mfix2", 1.0, 2.0, ("VDD", "vsrc", "VBP")), None),
    (("mpn", 0.42, 0.5, ("vsrc", "OUTN", "INP")), ("mnn", 0.42, 0.15, ("VSS", "OUTN", "INP"))),
    (("mpp", 0.42, 0.5, ("vsrc", "OUTP", "INN")), ("mnp", 0.42, 0.15, ("VSS", "OUTP", "INN"))),
    (("mlpn", 0.42, 1.0, ("vsrc", "OUTN", "OUTP")), ("mlnn", 0.42, 0.15, ("VSS", "OUTN", "OUTP"))),
    (("mlpp", 0.42, 1.0, ("vsrc", "OUTP", "OUTN")), ("mlnp", 0.42, 0.15, ("VSS", "OUTP", "OUTN"))),
]

# Degeneration resistor from VDD to vdeg
RESISTOR = {"segments": 6, "length": 15.0}

# Track order keeps complementary nets and each inverter's input and output
# two pitches apart, with a quiet net's track between them, to hold down the
# Miller and coupling capacitance of the ring nodes
INNER = ["VSS", "OUTN", "VDD", "OUTP", "vsrc", "vdeg"]
TOP = ["INP", "VCS", "OUTP", "VDD", "OUTN", "VBP", "INN"]
BOTTOM = ["OUTN", "INN", "VSS", "INP", "OUTP"]
JUMPERS = ["INP", "OUTP", "OUTN", "INN"]

SERPENTINE_GAP = 1.0


def slot(entry, model, gate):
    if entry is None:
        return None
    name, w, l, (source, drain, gate_net) = entry
    return Slot(name, Device(model, w, l, gate), {"s": source, "d": drain, "g": gate_net})


class DelayStage:
    """Two starved inverters and a latch on one split, degenerated PMOS source."""

    def __init__(self, columns=COLUMNS, resistor=RESISTOR, inner=INNER, top=TOP, bottom=BOTTOM,
                 name="ilro_delay"):
        self.pmos = [slot(p, "pfet_01v8", "top") for p, _ in columns]
        self.nmos = [slot(n, "nfet_01v8", "bottom") for _, n in columns]
        if resistor["segments"] % 2:
            raise LayoutError(f"segments = {resistor['segments']} must be even, so both ends face the inner channel")
        self.resistor = Serpentine(resistor["segments"], resistor["length"])
        self.tracks = {"inner": list(inner), "top": list(top), "bottom": list(bottom)}
        self.name = name

    def devices(self):
        mos = [s.device for s in self.pmos + self.nmos if s is not None]
        return mos + self.resistor.devices()

    def draw(self, script, footprints):
        """Devices, tracks and jumpers in the stage's own frame; returns the rows."""
        rows = TwoRows(self.pmos, self.nmos, columns=True, **self.tracks)
        rows.draw(script, footprints)

        # serpentine right of the jumpers, heads across the VDD and vdeg tracks
        inner = rows.channels["inner"]
        head = footprints[self.resistor.device.key()].terminals["m"]
        x = rows.right + len(JUMPERS) * JUMPER_PITCH + SERPENTINE_GAP
        y = snap((inner.tracks["VDD"] + inner.tracks["vdeg"]) / 2 - head.cy)
        ends = self.resistor.draw(script, footprints, x, y)
        script.contact("via1", snap(ends["a"].cx), inner.tracks["VDD"], vertical=False)
        script.contact("via1", snap(ends["b"].cx), inner.tracks["vdeg"], vertical=False)

        rows.finish(script, jumpers=JUMPERS, extra_landings={
            ("inner", "VDD"): [snap(ends["a"].cx)],
            ("inner", "vdeg"): [snap(ends["b"].cx)],
        })
        rows.bbox = ends["bbox"].union(rows.pring.outer).union(rows.nring.outer)
        return rows

    def layout(self, footprints=None):
        footprints = footprints or probe(self.devices())
        script = Script(self.name)
        rows = self.draw(script, footprints)
        for net in ("INP", "INN", "VCS", "VBP"):
            script.label(net, "metal2", rows.track(net, "top"))
        for net in ("OUTP", "OUTN", "VDD", "VSS"):
            script.label(net, "metal2", rows.track(net, "inner"))
        return script
