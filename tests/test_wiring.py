# ============================================================================
# test_wiring.py  ring node wiring from an extracted netlist
# ============================================================================

import pytest

from thinring.wiring import RING_NODES, WiringError, main, node_wiring, outside, read_capacitors


def netlist(tmp_path, values, extra=()):
    lines = [".subckt ilro INJP INJN VCS VBP OSC V2NBUF VDD VSS"]
    for index, (node, farads) in enumerate(values.items()):
        lines.append(f"Cw{index} {node} VSS {farads:g}")
    lines += list(extra) + [".ends"]
    path = tmp_path / "ilro.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def even(ff=16.0):
    return {node: ff * 1e-15 for node in RING_NODES}


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ff, fails", [(13.99, True), (14.0, False), (18.0, False), (18.01, True)])
def test_window_edges(tmp_path, ff, fails):
    values = even()
    values["v2n"] = ff * 1e-15
    totals = node_wiring(read_capacitors(netlist(tmp_path, values)))
    assert (outside(totals) == ["v2n"]) is fails


@pytest.mark.parametrize("first, second", [(15.0, 17.0), (17.0, 15.0)])
def test_largest_and_smallest_in_both_orders(tmp_path, capsys, first, second):
    values = even()
    values["v1p"], values["v4n"] = first * 1e-15, second * 1e-15
    assert main([str(netlist(tmp_path, values))]) == 0
    text = capsys.readouterr().out
    assert "wiring_max_ff = 17.000" in text
    assert "wiring_min_ff = 15.000" in text
    largest = "v1p" if first > second else "v4n"
    assert f"largest node: {largest}" in text


def test_coupling_counts_on_both_nodes(tmp_path):
    path = netlist(tmp_path, even(10.0), extra=["Cw99 v1p V1N 2e-15"])
    totals = node_wiring(read_capacitors(path))
    assert totals["v1p"] == pytest.approx(12.0)
    assert totals["v1n"] == pytest.approx(12.0)
    assert totals["v2p"] == pytest.approx(10.0)


def test_total_counts_each_capacitor_once(tmp_path, capsys):
    path = netlist(tmp_path, even(10.0), extra=["Cw99 v1p v1n 2e-15"])
    assert main([str(path)]) == 0
    assert "wiring_total_ff = 82.000" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "none.spice")]) == 1


def test_garbled_capacitor_fails(tmp_path):
    path = netlist(tmp_path, even(), extra=["Cw99 v1p VSS 1.2f"])
    with pytest.raises(WiringError, match="not a plain number"):
        read_capacitors(path)
    path = netlist(tmp_path, even(), extra=["Cw99 v1p"])
    assert main([str(path)]) == 1


def test_netlist_without_ring_nodes_fails(tmp_path):
    path = netlist(tmp_path, {"net1": 1e-15})
    with pytest.raises(WiringError, match="no extracted capacitor on v1p"):
        node_wiring(read_capacitors(path))
    assert main([str(path)]) == 1
