# Block schematic writer tests
from pathlib import Path

import pytest

from fickle_ring.blockspice import main

CASES = Path(__file__).resolve().parent / "cases" / "blockspice"


def write(tmp_path, netlist, spice=CASES / "cells.spice"):
    out = tmp_path / "block.spice"
    main([str(CASES / netlist), str(out), "--spice", str(spice)])
    return out.read_text()


def instance_line(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(f"X{name} "))


def test_ports_in_header_order_with_supplies(tmp_path):
    text = write(tmp_path, "block.v")
    assert ".subckt block reset_b tap spare_out VDD VSS" in text
    assert text.splitlines()[0].startswith("* block, written by fickle_ring/blockspice.py")


def test_pins_in_subcircuit_order(tmp_path):
    text = write(tmp_path, "block.v")

    # continuation lines of a header are read, and bus bits are flattened
    assert instance_line(text, "ring_0") == ["Xring_0", "ring_1", "ring_1", "reset_b", "ring_0", "VDD", "VSS",
                                             "fr_strss_1"]
    assert instance_line(text, "tap_inv") == ["Xtap_inv", "tap_b", "ring_0", "VDD", "VSS", "sg13g2_inv_1"]


def test_open_output_gets_a_net_of_its_own(tmp_path):
    text = write(tmp_path, "block.v")
    assert instance_line(text, "spare")[3] == "spare_Q_open"


@pytest.mark.parametrize("netlist, reason", [
    ("constant.v", "tied to a constant"),
    ("unknown_master.v", "no subcircuit for sg13g2_buf_9"),
    ("unknown_pin.v", "tap_inv \\(sg13g2_inv_1\\) has no pin Z"),
    ("absent.v", "no such netlist"),
])
def test_bad_netlist_fails(tmp_path, netlist, reason):
    with pytest.raises(SystemExit, match=reason):
        write(tmp_path, netlist)


def test_bus_port_keeps_its_brackets(tmp_path):
    text = write(tmp_path, "bus_port.v")
    assert ".subckt bus_block data[0] data[1] tap VDD VSS" in text
    assert instance_line(text, "tap_buf") == ["Xtap_buf", "tap", "data[0]", "VDD", "VSS", "sg13g2_buf_1"]


def test_inner_bus_bit_loses_its_brackets(tmp_path):
    text = write(tmp_path, "block.v")
    assert "ring[" not in text


def test_missing_spice_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such SPICE file"):
        write(tmp_path, "block.v", spice=CASES / "absent.spice")
