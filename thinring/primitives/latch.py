# ============================================================================
# latch.py  cross-coupled inverter latch pair
# ============================================================================

from thinring.magic import Device
from thinring.route import Slot


class LatchPair:
    """Two inverters, each driving the other's input."""

    def __init__(self, nmos_w=0.42, nmos_l=0.15, pmos_w=0.42, pmos_l=0.15):
        self.nmos = Device("nfet_01v8", nmos_w, nmos_l, "bottom")
        self.pmos = Device("pfet_01v8", pmos_w, pmos_l, "top")

    def devices(self):
        return [self.nmos, self.pmos]

    def slots(self, a="A", b="B", source="VP", ground="VSS", prefix="l"):
        """PMOS and NMOS slots for a TwoRows placement."""
        pmos = [Slot(f"{prefix}pa", self.pmos, {"s": source, "d": a, "g": b}),
                Slot(f"{prefix}pb", self.pmos, {"s": source, "d": b, "g": a})]
        nmos = [Slot(f"{prefix}na", self.nmos, {"s": ground, "d": a, "g": b}),
                Slot(f"{prefix}nb", self.nmos, {"s": ground, "d": b, "g": a})]
        return pmos, nmos
