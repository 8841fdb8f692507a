# ============================================================================
# test_slicer.py  slicer devices against its netlists, layout limits
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from thinring.blocks import slicer
from thinring.blocks.slicer import CAP_CLEARANCE, RISER_SPACE, RISER_WIDTH, Slicer
from thinring.magic import LayoutError, Rect

ROOT    = Path(__file__).resolve().parent.parent
NETLIST = "build/spice/slicer.spice"
TIMEOUT = 300
PORTS   = ["B", "INJ_EN", "INJP", "INJN", "VDD", "VSS"]

# The devices and nets of the reference netlist the schematic was drawn from
REFERENCE = """
.subckt slicer B INJ_EN INJP INJN VDD VSS
XMP1 BB B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMN1 BB B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMP2 BD BB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMN2 BD BB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XR1 R1_1 BD VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR2 R1_2 R1_1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR3 R1_3 R1_2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR4 R1_4 R1_3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR5 R1_5 R1_4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR6 R1_6 R1_5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR7 R1_7 R1_6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XR8 RC R1_7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4
XC1 RC VSS sky130_fd_pr__cap_mim_m3_1 W=2.58 L=2.58 MF=1
XMPT DN RC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=5.0 W=0.62 nf=1
XMNT DN RC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1
XMP3 DL DN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1
XMN3 DL DN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1
XMP4 DN2 DL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMN4 DN2 DL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMBP1 GP DN2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMBP2 GP BD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMBP3 GP INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMAP1 GP DN2 GPA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMAP2 GPA BD GPB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMAP3 GPB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMOPP INJP GP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMOPN INJP GP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMBN1 GN DL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMBN2 GN BB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMBN3 GN INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMAN1 GN DL GNA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMAN2 GNA BB GNB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMAN3 GNB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMONP INJN GN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
XMONN INJN GN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
"""

# ----------------------------------------------------------------------------
# Netlist reading and matching
# ----------------------------------------------------------------------------

MOSFET   = re.compile(r"^X(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_01v8\w*)\s+(.*)$", re.M)
RESISTOR = re.compile(r"^X(R\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(res_\w+)\s+(.*)$", re.M)
MIM      = re.compile(r"^X(C\w+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(cap_mim_\w+)\s+(.*)$", re.M)


def parameter(text, name):
    found = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
    if not found:
        raise ValueError(f"no {name} in {text!r}")
    return float(found.group(1))


def read(text):
    """MOSFETs, resistor segments and MIM units of a subcircuit, by kind."""
    head = re.search(r"^\.subckt\s+slicer\s+(.*)$", text, re.M)
    if not head:
        raise ValueError("no subcircuit slicer")
    mosfets = {name: {"model": model, "w": parameter(rest, "W"), "l": parameter(rest, "L"),
                      "d": d, "g": g, "s": s, "b": b}
               for name, d, g, s, b, model, rest in MOSFET.findall(text)}
    resistors = [(a, b, body, model, parameter(rest, "L")) for _, a, b, body, model, rest in RESISTOR.findall(text)]
    mims = [(top, bottom, model, parameter(rest, "W"), parameter(rest, "L"))
            for _, top, bottom, model, rest in MIM.findall(text)]
    devices = [line for line in text.splitlines() if line.startswith("X")]
    if len(devices) != len(mosfets) + len(resistors) + len(mims):
        raise ValueError("a device line was not read")
    return {"ports": head.group(1).split(), "mosfets": mosfets, "resistors": resistors, "mims": mims}


def drawn():
    """The devices that the layout generator places, in the same form."""
    block = Slicer()
    mosfets = {}
    for name, model, w, l, (left, right, gate) in block.instances():
        body = "VDD" if model.startswith("pfet") else "VSS"
        mosfets[name.upper()] = {"model": model, "w": w, "l": l, "d": left, "g": gate, "s": right, "b": body}
    bd, rc = slicer.R1["ends"]
    chain = [bd] + [f"R1_{index}" for index in range(1, block.resistor.segments)] + [rc]
    resistors = [(a, b, "VSS", block.resistor.model, block.resistor.length) for a, b in zip(chain, chain[1:])]
    unit = block.capacitor.device
    mims = [(rc, "VSS", unit.model, unit.w, unit.l)] * block.capacitor.units
    return {"ports": PORTS, "mosfets": mosfets, "resistors": resistors, "mims": mims}


def matched(layout, schematic):
    """Map the layout's nets onto the schematic's, ports fixed; raise where they differ."""
    assert layout["ports"] == schematic["ports"], (layout["ports"], schematic["ports"])
    assert sorted(layout["mosfets"]) == sorted(schematic["mosfets"])
    mapping = {port: port for port in PORTS}

    def bind(net, other):
        if mapping.setdefault(net, other) != other:
            raise AssertionError(f"net {net} meets both {mapping[net]} and {other}")

    for name, mine in layout["mosfets"].items():
        theirs = schematic["mosfets"][name]
        assert mine["model"] == theirs["model"], name
        assert (mine["w"], mine["l"]) == pytest.approx((theirs["w"], theirs["l"])), name
        bind(mine["g"], theirs["g"])
        bind(mine["b"], theirs["b"])

    # source and drain may be exchanged; settle pairs until nothing moves
    pairs = [((mine["d"], mine["s"]), (theirs["d"], theirs["s"]))
             for name, mine in layout["mosfets"].items() for theirs in [schematic["mosfets"][name]]]
    while pairs:
        left = []
        for (a, b), (p, q) in pairs:
            if a in mapping or b in mapping:
                known, other = (a, b) if a in mapping else (b, a)
                if mapping[known] not in (p, q):
                    raise AssertionError(f"net {known} is {mapping[known]} here, not {p} or {q}")
                bind(other, q if mapping[known] == p else p)
            else:
                left.append(((a, b), (p, q)))
        if len(left) == len(pairs):
            raise AssertionError(f"source and drain nets left unsettled: {left}")
        pairs = left

    # R1 in series between its two ends, and C1 from its far end
    def chain(resistors):
        ends = [net for a, b, _, _, _ in resistors for net in (a, b)]
        return sorted(net for net in ends if ends.count(net) == 1)

    assert sorted(mapping[net] for net in chain(layout["resistors"])) == chain(schematic["resistors"])
    assert sorted(r[2:] for r in layout["resistors"]) == sorted(r[2:] for r in schematic["resistors"])
    assert [(mapping[t], mapping[b], *rest) for t, b, *rest in layout["mims"]] == schematic["mims"]
    values = list(mapping.values())
    assert len(values) == len(set(values)), "two layout nets map onto one schematic net"
    return mapping

# ----------------------------------------------------------------------------
# Devices against the reference and the schematic
# ----------------------------------------------------------------------------


def test_devices_match_the_reference():
    mapping = matched(drawn(), read(REFERENCE))
    assert all(net == other for net, other in mapping.items())


def test_reference_counts():
    reference = read(REFERENCE)
    assert len(reference["mosfets"]) == 26
    assert len(reference["resistors"]) == 8
    assert len(reference["mims"]) == 1


@pytest.fixture(scope="module")
def schematic():
    for tool in ("make", "xschem"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    result = subprocess.run(["make", "-s", NETLIST], cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return read((ROOT / NETLIST).read_text())


def test_devices_match_the_schematic(schematic):
    matched(drawn(), schematic)


def test_ports_of_layout_and_schematic(schematic):
    assert schematic["ports"] == PORTS
    text = (ROOT / "xschem" / "slicer.sch").read_text()
    pins = sorted(re.findall(r"\{devices/i?o?pin\.sym\} .*?lab=(\w+)\}", text))
    assert pins == sorted(PORTS)

# ----------------------------------------------------------------------------
# The matching refuses what differs
# ----------------------------------------------------------------------------


def changed(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("XMP3 DL DN VDD VDD", "XMP3 DL DL VDD VDD"),
    ("XMAN1 GN DL GNA VSS", "XMAN1 GN DN2 GNA VSS"),
    ("XMAP2 GPA BD GPB VSS", "XMAP2 GPA BD GNB VSS"),
    ("sky130_fd_pr__pfet_01v8_lvt L=5.0 W=0.62", "sky130_fd_pr__pfet_01v8 L=5.0 W=0.62"),
    ("XMOPP INJP GP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84", "XMOPP INJP GP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.85"),
    ("XMNT DN RC VSS VSS sky130_fd_pr__nfet_01v8 L=8", "XMNT DN RC VSS VSS sky130_fd_pr__nfet_01v8 L=7.9"),
    ("XR8 RC R1_7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=17.4", "XR8 RC R1_7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=15.9"),
    ("XC1 RC VSS", "XC1 VSS RC"),
    ("XMONN INJN GN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1\n", ""),
])
def test_a_changed_reference_does_not_match(old, new):
    with pytest.raises(AssertionError):
        matched(drawn(), read(changed(REFERENCE, old, new)))


@pytest.mark.parametrize("text", ["", "XMP1 BB B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42\n",
                                  REFERENCE.replace("L=17.4", "L=", 1),
                                  REFERENCE.replace("XMP1 BB B VDD VDD", "XMP1 BB B VDD", 1)])
def test_a_garbled_netlist_is_refused(text):
    with pytest.raises(ValueError):
        read(text)

# ----------------------------------------------------------------------------
# Layout limits
# ----------------------------------------------------------------------------


def test_drawn_values():
    block = Slicer()
    assert (block.resistor.segments, block.resistor.length, block.resistor.model) == (8, 17.4, "res_xhigh_po_0p35")
    assert (block.capacitor.units, block.capacitor.device.w, block.capacitor.device.l) == (1, 2.58, 2.58)


def test_a_column_of_two_gate_nets_is_refused(monkeypatch):
    pmos, nmos = slicer.LOGIC[0]
    monkeypatch.setattr(slicer, "LOGIC", [(pmos, (*nmos[:4], ("BD", "VSS", "B")))] + slicer.LOGIC[1:])
    with pytest.raises(LayoutError, match="mp2 and mn2 share a column but not a gate net"):
        Slicer()


def riser(x):
    return Rect(round(x - RISER_WIDTH / 2, 3), 0.0, round(x + RISER_WIDTH / 2, 3), 5.0)


FAR_PLATE = Rect(100.0, 0.0, 104.0, 4.0)


@pytest.mark.parametrize("space, bad", [(RISER_SPACE, False), (RISER_SPACE - 0.005, True)])
def test_riser_spacing(space, bad):
    pitch = RISER_WIDTH + space
    for rects in ([riser(0.0), riser(pitch)], [riser(pitch), riser(0.0)]):
        if bad:
            with pytest.raises(LayoutError, match="come closer than"):
                Slicer._check_risers(rects, FAR_PLATE)
        else:
            Slicer._check_risers(rects, FAR_PLATE)


@pytest.mark.parametrize("clearance, bad", [(CAP_CLEARANCE, False), (CAP_CLEARANCE - 0.005, True)])
def test_riser_clearance_from_c1(clearance, bad):
    for plate in (Rect(round(RISER_WIDTH / 2 + clearance, 3), 0.0, 10.0, 4.0),
                  Rect(-10.0, 0.0, round(-RISER_WIDTH / 2 - clearance, 3), 4.0)):
        if bad:
            with pytest.raises(LayoutError, match="of C1"):
                Slicer._check_risers([riser(0.0)], plate)
        else:
            Slicer._check_risers([riser(0.0)], plate)


def test_layout_ports():
    assert Slicer().layout().ports == PORTS
