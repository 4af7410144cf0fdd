# Netlist comparison tests
from pathlib import Path

import pytest

from fickle_ring.netcompare import main

CASES = Path(__file__).resolve().parent / "cases" / "netcompare"
SOURCE = CASES / "source.v"


def run(capsys, stage):
    code = main([str(SOURCE), str(CASES / stage)])
    return code, capsys.readouterr().out


@pytest.mark.parametrize("stage", ["fill_added.v", "escaped_names.v"])
def test_passes(capsys, stage):
    code, out = run(capsys, stage)
    assert code == 0, out
    assert f"PASS: {CASES / stage}" in out


@pytest.mark.parametrize("stage, reason", [
    ("buffer_added.v", "instance output1 (sg13g2_buf_1) was added"),
    ("instance_removed.v", "instance tap_buf (sg13g2_buf_1) is missing"),
    ("connection_swapped.v", "source net req (port req, stage/A) lies in the stage on node[0]"),
    ("master_changed.v", "tap_buf is sg13g2_buf_1 in the source and sg13g2_buf_2 in the stage"),
    ("decap_added.v", "instance FILLER_0_0 (sg13g2_decap_4) was added"),
    ("supply_open.v", "spare_high/VSS is not connected"),
    ("missing.v", "no such netlist"),
    ("garbled.v", "garbled.v:27: ERROR: syntax error"),
])
def test_fails(capsys, stage, reason):
    code, out = run(capsys, stage)
    assert code != 0, out
    assert "FAIL" in out and reason in out


def test_fill_count_is_reported(capsys):
    _, out = run(capsys, "fill_added.v")
    assert "fill cells added: 2 (sg13g2_fill_1, sg13g2_fill_2)" in out


def test_fails_without_yosys(capsys, monkeypatch):
    monkeypatch.setenv("PATH", "")
    code, out = run(capsys, "fill_added.v")
    assert code != 0 and "yosys is not on PATH" in out
