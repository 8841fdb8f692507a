# ============================================================================
# ilro_delay.py  current-starved differential delay stage
# ============================================================================

from thinring.magic import Device, Rect, Script, probe, snap
from thinring.primitives.latch import LatchPair
from thinring.primitives.resistor import Serpentine
from thinring.route import TRACK_PITCH, Slot, TwoRows

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

SIZES = {
    "source":   {"w": 1.0,  "l": 2.0},
    "inverter": {"pmos_w": 0.42, "pmos_l": 0.5, "nmos_w": 0.42, "nmos_l": 0.5},
    "latch":    {"pmos_w": 0.42, "pmos_l": 1.0, "nmos_w": 0.42, "nmos_l": 1.0},
    "resistor": {"segments": 10, "length": 20.0},
}

SERPENTINE_GAP = 1.0


class DelayStage:
    """Two starved inverters and a latch, fed by one degenerated PMOS source."""

    def __init__(self, sizes=None):
        self.sizes = sizes or SIZES
        inverter = self.sizes["inverter"]
        latch = self.sizes["latch"]
        source = self.sizes["source"]
        self.source = Device("pfet_01v8", source["w"], source["l"], "top")
        self.inverter = LatchPair(inverter["nmos_w"], inverter["nmos_l"],
                                  inverter["pmos_w"], inverter["pmos_l"])
        self.latch = LatchPair(latch["nmos_w"], latch["nmos_l"], latch["pmos_w"], latch["pmos_l"])
        self.resistor = Serpentine(self.sizes["resistor"]["segments"], self.sizes["resistor"]["length"])

    def devices(self):
        return [self.source] + self.inverter.devices() + self.latch.devices() + self.resistor.devices()

    def rows(self):
        inverter_p, inverter_n = self.inverter.devices()[1], self.inverter.devices()[0]
        latch_p, latch_n = self.latch.devices()[1], self.latch.devices()[0]
        pmos = [
            Slot("mps", self.source, {"s": "vdeg", "d": "vsrc", "g": "VCS"}),
            Slot("mp1", inverter_p, {"s": "vsrc", "d": "OUTN", "g": "INP"}),
            Slot("mp2", inverter_p, {"s": "vsrc", "d": "OUTP", "g": "INN"}),
            Slot("mpl1", latch_p, {"s": "vsrc", "d": "OUTN", "g": "OUTP"}),
            Slot("mpl2", latch_p, {"s": "vsrc", "d": "OUTP", "g": "OUTN"}),
        ]
        nmos = [
            None,
            Slot("mn1", inverter_n, {"s": "VSS", "d": "OUTN", "g": "INP"}),
            Slot("mn2", inverter_n, {"s": "VSS", "d": "OUTP", "g": "INN"}),
            Slot("mnl1", latch_n, {"s": "VSS", "d": "OUTN", "g": "OUTP"}),
            Slot("mnl2", latch_n, {"s": "VSS", "d": "OUTP", "g": "OUTN"}),
        ]
        return TwoRows(pmos, nmos, columns=True,
                       inner=["VSS", "OUTN", "OUTP", "vsrc", "vdeg", "VDD"],
                       top=["VCS", "INP", "INN", "OUTP", "OUTN"],
                       bottom=["INP", "INN", "OUTP", "OUTN"])

    def layout(self, footprints=None):
        rows = self.rows()
        footprints = footprints or probe(self.devices())
        script = Script("ilro_delay")
        rows.draw(script, footprints)
        jumpers = ["INP", "INN", "OUTP", "OUTN"]

        # serpentine right of the jumpers, heads across the VDD and vdeg tracks
        inner = rows.channels["inner"]
        head = footprints[self.resistor.device.key()].terminals["m"]
        x = rows.right + len(jumpers) * 0.8 + SERPENTINE_GAP
        y = snap((inner.tracks["VDD"] + inner.tracks["vdeg"]) / 2 - head.cy)
        ends = self.resistor.draw(script, footprints, x, y)
        script.contact("via1", snap(ends["a"].cx), inner.tracks["VDD"], vertical=False)
        script.contact("via1", snap(ends["b"].cx), inner.tracks["vdeg"], vertical=False)

        rows.finish(script, jumpers=jumpers, extra_landings={
            ("inner", "VDD"): [snap(ends["a"].cx)],
            ("inner", "vdeg"): [snap(ends["b"].cx)],
        })
        for net in ("INP", "INN", "VCS"):
            script.label(net, "metal2", rows.track(net, "top"))
        for net in ("OUTP", "OUTN", "VDD", "VSS"):
            script.label(net, "metal2", rows.track(net, "inner"))
        return script
