# LEF writer tests
import pytest

from fickle_ring.lef import LefError, abstract

SITE = {"name": "CoreSite", "width": 0.48, "height": 3.78}
PINS = {"A": {"direction": "input", "use": "signal"},
        "VDD": {"direction": "inout", "use": "power"},
        "VSS": {"direction": "inout", "use": "ground"}}


def make_gds(path, width=0.96, labels=None, extra_metal=True):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    metal = layout.layer(8, 0)
    text = layout.layer(8, 25)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, 3.78))
    cell.shapes(metal).insert(db.DBox(0, -0.22, width, 0.22))
    cell.shapes(metal).insert(db.DBox(0, 3.56, width, 4.0))
    cell.shapes(metal).insert(db.DBox(0.3, 1.5, 0.6, 1.9))
    if extra_metal:
        cell.shapes(metal).insert(db.DBox(0.3, 0.5, 0.46, 1.2))
    if labels is None:
        labels = {"A": (0.45, 1.7), "VDD": (0.4, 3.78), "VSS": (0.4, 0)}
    for name, (x, y) in labels.items():
        cell.shapes(text).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def test_pins_and_obstruction(tmp_path):
    text = abstract(make_gds(tmp_path / "probe.gds"), "probe", PINS, SITE)
    assert "SIZE 0.96 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    pin_a = text.split("PIN A")[1].split("END A")[0]
    assert "DIRECTION INPUT ;" in pin_a and "RECT 0.3 1.5 0.6 1.9 ;" in pin_a
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    obstruction = text.split("OBS")[1]
    assert "RECT 0.3 0.5 0.46 1.2 ;" in obstruction


def test_no_obstruction_when_all_metal_is_pins(tmp_path):
    text = abstract(make_gds(tmp_path / "probe.gds", extra_metal=False), "probe", PINS, SITE)
    assert "OBS" not in text


def test_label_off_metal_fails(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", labels={"A": (0.8, 1.0), "VDD": (0.4, 3.78),
                                                   "VSS": (0.4, 0)})
    with pytest.raises(LefError, match="label A .* is not on Metal1"):
        abstract(gds, "probe", PINS, SITE)


def test_missing_label_fails(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", labels={"VDD": (0.4, 3.78), "VSS": (0.4, 0)})
    with pytest.raises(LefError, match="pins A of probe have no Metal1 label"):
        abstract(gds, "probe", PINS, SITE)


def test_two_pins_on_one_metal_fail(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", labels={"A": (0.4, 0.1), "VDD": (0.4, 3.78),
                                                   "VSS": (0.4, 0)})
    with pytest.raises(LefError, match="shares its Metal1"):
        abstract(gds, "probe", PINS, SITE)


def test_width_just_past_a_site_fails(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", width=0.965)
    with pytest.raises(LefError, match="not a whole number of sites"):
        abstract(gds, "probe", PINS, SITE)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="not found"):
        abstract(tmp_path / "none.gds", "probe", PINS, SITE)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(LefError, match="cannot read"):
        abstract(path, "probe", PINS, SITE)
