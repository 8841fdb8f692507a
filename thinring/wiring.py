# ============================================================================
# wiring.py  wiring capacitance of the ring nodes, from extraction
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

RING_NODES = ["v1p", "v1n", "v2p", "v2n", "v3p", "v3n", "v4p", "v4n"]
WINDOW_FF  = (14.0, 18.0)
DEFAULT    = Path("build/extracted/ilro.spice")


class WiringError(ValueError):
    """A netlist that cannot give the ring's node capacitance."""


def read_capacitors(path):
    """Every capacitor of the netlist as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    capacitors = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise WiringError(f"{path}:{number}: cannot read capacitor line {line!r}")
        try:
            value = float(fields[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: capacitor value {fields[3]!r} is not a plain number") from None
        if value < 0 or value != value:
            raise WiringError(f"{path}:{number}: capacitor value {fields[3]!r} is negative or not a number")
        capacitors.append((fields[1].lower(), fields[2].lower(), value))
    return capacitors


def node_wiring(capacitors, nodes=RING_NODES):
    """Sum of every capacitor on each node in fF, coupling counted on both of its nodes."""
    totals = {node: 0.0 for node in nodes}
    touched = set()
    for first, second, value in capacitors:
        for node in {first, second}:
            if node in totals:
                totals[node] += value * 1e15
                touched.add(node)
    missing = [node for node in nodes if node not in touched]
    if missing:
        raise WiringError(f"no extracted capacitor on {', '.join(missing)}")
    return totals


def outside(totals, window=WINDOW_FF):
    low, high = window
    return [node for node, value in totals.items() if value < low or value > high]


def report(path):
    capacitors = read_capacitors(path)
    totals = node_wiring(capacitors)
    lines = [f"wiring_{node}_ff = {value:.3f}" for node, value in totals.items()]
    largest = max(totals, key=totals.get)
    smallest = min(totals, key=totals.get)
    lines += [
        f"wiring_max_ff = {totals[largest]:.3f}",
        f"wiring_min_ff = {totals[smallest]:.3f}",
        f"wiring_total_ff = {sum(value for _, _, value in capacitors) * 1e15:.3f}",
        f"largest node: {largest}, smallest node: {smallest}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="thinring.wiring")
    parser.add_argument("netlist", nargs="?", help="extracted ilro netlist (default: $SIGNOFF_NETLIST, else build/extracted/ilro.spice)")
    args = parser.parse_args(argv)
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST") or DEFAULT
    try:
        lines = report(path)
    except WiringError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
