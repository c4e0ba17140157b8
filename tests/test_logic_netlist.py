from pathlib import Path

import pytest

from ravagc import netlist
from ravagc.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "logic"
ROUTED = (CASES / "routed.v").read_text()
CELLS = (CASES / "cells.spice").read_text()


def test_the_routed_netlist_becomes_the_subcircuit():
    assert netlist.spice(ROUTED, CELLS) == (CASES / "routed.spice").read_text()


def test_kit_pin_order_and_devices():
    cells = netlist.kit_cells(CELLS)
    assert cells["cell_buf"] == (["X", "A", "VDD", "VSS"], 4)
    assert cells["cell_fill"] == (["VDD", "VSS"], 0)


def test_pins_follow_the_kit_order_not_the_verilog_order():
    routed = ROUTED.replace(" cell_inv _0_ (.Y(net2),\n    .A(net1),",
                            " cell_inv _0_ (.A(net1),\n    .Y(net2),")
    assert "x_0_ net2 net1 VDD VSS cell_inv" in netlist.spice(routed, CELLS)


def test_an_open_output_gets_a_node_of_its_own():
    routed = ROUTED.replace(" cell_inv _0_ (.Y(net2),", " cell_inv _0_ (.Y(),")
    assert "x_0_ open_1 net1 VDD VSS cell_inv" in netlist.spice(routed, CELLS)


@pytest.mark.parametrize("old, new", [
    (" cell_inv _0_", " cell_nand _0_"),
    ("    .A(net1),\n    .VDD(VDD),\n    .VSS(VSS));\n cell_buf input1", "    .VDD(VDD),\n    .VSS(VSS));\n cell_buf input1"),
    (".A(test),", ".B(test),"),
    ("    test,\n", "    tst,\n"),
    ("module test_ctrl", "module other"),
    (" cell_buf output7 (.A(net2),", " cell_buf output7 (net2,"),
    (" cell_buf output7 (.A(net2),", " cell_buf output7 (.A(net2), .A(net1),"),
])
def test_a_netlist_that_does_not_fit_fails(old, new):
    routed = ROUTED.replace(old, new, 1)
    assert routed != ROUTED
    with pytest.raises(MeasureError):
        netlist.spice(routed, CELLS)


def test_a_netlist_of_fill_alone_fails():
    routed = ROUTED.split(" cell_inv _0_")[0] + "endmodule\n"
    with pytest.raises(MeasureError):
        netlist.spice(routed, CELLS)
