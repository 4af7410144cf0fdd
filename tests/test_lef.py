# LEF writer tests
import re
import shutil
from pathlib import Path

import pytest

from fickle_ring.lef import LefError, abstract, antenna_areas, write

ROOT = Path(__file__).resolve().parent.parent
SITE = {"name": "CoreSite", "width": 0.48, "height": 3.78}
PINS = {"A": {"direction": "input", "use": "signal"},
        "Y": {"direction": "output", "use": "signal"},
        "VDD": {"direction": "inout", "use": "power"},
        "VSS": {"direction": "inout", "use": "ground"}}
LABELS = {"A": (0.45, 1.7), "Y": (0.78, 1.0), "VDD": (0.4, 3.78), "VSS": (0.4, 0)}
KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def make_gds(path, width=1.44, labels=None, extra_metal=True, layers=("activ", "poly", "cont")):
    """Write a probe cell: one NMOS of 0.5 by 0.13 um, gate on A and drain on Y."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    metal = layout.layer(8, 0)
    text = layout.layer(8, 25)
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, 3.78))
    cell.shapes(metal).insert(db.DBox(0, -0.22, width, 0.22))
    cell.shapes(metal).insert(db.DBox(0, 3.56, width, 4.0))

    # pin A on the gate contact, Y on the drain, VSS on the source
    cell.shapes(metal).insert(db.DBox(0.3, 1.5, 0.6, 1.9))
    cell.shapes(metal).insert(db.DBox(0.7, 0.5, 0.86, 1.2))
    cell.shapes(metal).insert(db.DBox(0.1, 0.0, 0.26, 1.2))
    if "activ" in layers:
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0.05, 0.6, 0.95, 1.1))
    if "poly" in layers:
        cell.shapes(layout.layer(5, 0)).insert(db.DBox(0.4, 0.45, 0.53, 1.25))
        cell.shapes(layout.layer(5, 0)).insert(db.DBox(0.3, 1.25, 0.6, 1.9))
    if "cont" in layers:
        contact = layout.layer(6, 0)
        cell.shapes(contact).insert(db.DBox(0.37, 1.6, 0.53, 1.76))
        cell.shapes(contact).insert(db.DBox(0.7, 0.7, 0.86, 0.86))
        cell.shapes(contact).insert(db.DBox(0.1, 0.7, 0.26, 0.86))
    if extra_metal:
        cell.shapes(metal).insert(db.DBox(1.1, 0.5, 1.26, 1.2))
    for name, (x, y) in (LABELS if labels is None else labels).items():
        cell.shapes(text).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def pin_block(text, pin):
    return text.split(f"PIN {pin}\n")[1].split(f"END {pin}\n")[0]


def test_pins_and_obstruction(tmp_path):
    text = abstract(make_gds(tmp_path / "probe.gds"), "probe", PINS, SITE)
    assert "SIZE 1.44 BY 3.78 ;" in text
    assert "SITE CoreSite ;" in text
    pin_a = pin_block(text, "A")
    assert "DIRECTION INPUT ;" in pin_a and "RECT 0.3 1.5 0.6 1.9 ;" in pin_a
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    obstruction = text.split("OBS")[1]
    assert "RECT 1.1 0.5 1.26 1.2 ;" in obstruction


def test_antenna_data_in_the_kit_form(tmp_path):
    text = abstract(make_gds(tmp_path / "probe.gds"), "probe", PINS, SITE)

    # gate 0.13 by 0.5, drain from the gate's edge at 0.53 to the Activ edge at 0.95
    pin_a, pin_y = pin_block(text, "A"), pin_block(text, "Y")
    assert "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.065 LAYER Metal1 ;\n" in pin_a
    assert "    ANTENNADIFFAREA 0.21 LAYER Metal1 ;\n" in pin_y
    assert "ANTENNADIFFAREA" not in pin_a and "ANTENNAGATEAREA" not in pin_y
    assert "ANTENNA" not in pin_block(text, "VDD") + pin_block(text, "VSS")


def test_no_obstruction_when_all_metal_is_pins(tmp_path):
    text = abstract(make_gds(tmp_path / "probe.gds", extra_metal=False), "probe", PINS, SITE)
    assert "OBS" not in text


def test_net_label_becomes_obstruction(tmp_path):
    labels = dict(LABELS, m1=(1.18, 0.8))
    text = abstract(make_gds(tmp_path / "probe.gds", labels=labels), "probe", PINS, SITE,
                    nets={"m1"})
    assert "PIN m1" not in text
    assert "RECT 1.1 0.5 1.26 1.2 ;" in text.split("OBS")[1]


def test_misspelt_net_label_fails(tmp_path):
    labels = dict(LABELS, m3=(1.18, 0.8))
    with pytest.raises(LefError, match="labels m3 name no port or net of probe"):
        abstract(make_gds(tmp_path / "probe.gds", labels=labels), "probe", PINS, SITE,
                 nets={"m1", "m2"})


def test_net_label_on_a_pin_fails(tmp_path):
    labels = dict(LABELS, m1=(0.35, 1.6))
    with pytest.raises(LefError, match="net label m1 sits on the Metal1 of a pin"):
        abstract(make_gds(tmp_path / "probe.gds", labels=labels), "probe", PINS, SITE,
                 nets={"m1"})


def test_label_off_metal_fails(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", labels=dict(LABELS, A=(1.0, 2.5)))
    with pytest.raises(LefError, match="label A .* is not on Metal1"):
        abstract(gds, "probe", PINS, SITE)


def test_missing_label_fails(tmp_path):
    labels = {key: value for key, value in LABELS.items() if key != "A"}
    gds = make_gds(tmp_path / "probe.gds", labels=labels)
    with pytest.raises(LefError, match="pins A of probe have no Metal1 label"):
        abstract(gds, "probe", PINS, SITE)


def test_two_pins_on_one_metal_fail(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", labels=dict(LABELS, A=(0.4, 0.1)))
    with pytest.raises(LefError, match="shares its Metal1"):
        abstract(gds, "probe", PINS, SITE)


@pytest.mark.parametrize("missing, reason", [
    ("activ", "no Activ 1/0"),
    ("poly", "no GatPoly 5/0"),
    ("cont", "no Cont 6/0"),
])
def test_missing_device_layer_fails(tmp_path, missing, reason):
    layers = tuple(name for name in ("activ", "poly", "cont") if name != missing)
    gds = make_gds(tmp_path / "probe.gds", layers=layers)
    with pytest.raises(LefError, match=reason):
        abstract(gds, "probe", PINS, SITE)


def test_input_without_gate_fails(tmp_path):
    # the gate contact moved off the A pad leaves A on bare Metal1
    import klayout.db as db

    gds = make_gds(tmp_path / "probe.gds")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("probe")
    contacts = cell.shapes(layout.find_layer(6, 0))
    for shape in list(contacts.each()):
        if shape.dbox.top > 1.5:
            contacts.erase(shape)
    layout.write(str(gds))
    with pytest.raises(LefError, match="input A of probe reaches neither a gate nor diffusion"):
        abstract(gds, "probe", PINS, SITE)


def test_input_into_a_pass_gate_has_diffusion_only(tmp_path):
    # A moved onto the drain, as the data input of a transmission gate sits
    pins = {key: value for key, value in PINS.items() if key != "Y"}
    labels = {key: value for key, value in LABELS.items() if key != "Y"}
    labels["A"] = LABELS["Y"]
    text = abstract(make_gds(tmp_path / "probe.gds", labels=labels), "probe", pins, SITE)
    pin_a = pin_block(text, "A")
    assert "DIRECTION INPUT ;" in pin_a
    assert "    ANTENNADIFFAREA 0.21 LAYER Metal1 ;\n" in pin_a
    assert "ANTENNAMODEL" not in pin_a and "ANTENNAGATEAREA" not in pin_a


def test_width_just_past_a_site_fails(tmp_path):
    gds = make_gds(tmp_path / "probe.gds", width=1.445)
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


def built_lef(name):
    path = ROOT / "build" / "lef" / f"{name}.lef"
    if not path.is_file():
        pytest.fail(f"{path} not found, run 'make lef'")
    return path.read_text()


def test_fr_c2_1_antenna_areas_by_hand():
    text = built_lef("fr_c2_1")

    # A drives XNA1, XNA2 (0.5 um) and XPA1, XPA2 (0.8 um), all 0.13 um long
    gate = float(re.search(r"ANTENNAGATEAREA (\S+)", pin_block(text, "A")).group(1))
    assert gate == pytest.approx((2 * 0.5 + 2 * 0.8) * 0.13, rel=0.01)

    # Q's drains run 0.48 um from the output gate to the Activ edge, 0.5 and 0.92 um wide
    drain = float(re.search(r"ANTENNADIFFAREA (\S+)", pin_block(text, "Q")).group(1))
    assert drain == pytest.approx(0.48 * (0.5 + 0.92), rel=0.01)
    print(f"lef: fr_c2_1 A gate {gate} um2, Q drain {drain} um2")


def test_every_signal_pin_has_antenna_data():
    for path in sorted((ROOT / "cells").glob("fr_*.py")):
        text = built_lef(path.stem)
        for pin, body in re.findall(r"  PIN (\S+)\n(.*?)  END \1\n", text, re.S):
            if "USE SIGNAL" not in body:
                continue
            if "DIRECTION INPUT" in body:
                gate = re.search(r"ANTENNAMODEL OXIDE1 ;\n +ANTENNAGATEAREA [0-9.]+ LAYER Metal1 ;",
                                 body)
                diffusion = re.search(r"ANTENNADIFFAREA [0-9.]+ LAYER Metal1 ;", body)
                assert gate or diffusion, f"{path.stem} {pin}"
            else:
                assert re.search(r"ANTENNADIFFAREA [0-9.]+ LAYER Metal1 ;", body), \
                    f"{path.stem} {pin}"


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_a22oi_1", "sg13g2_mux2_1",
                                  "sg13g2_dfrbp_1"])
def test_kit_cells_read_as_in_the_kit_lef(pdk_root, name):
    # The same rule on the kit's own layouts must give the kit's own figures.
    import klayout.db as db

    gds = Path(pdk_root) / KIT / "gds" / "sg13g2_stdcell.gds"
    lef = Path(pdk_root) / KIT / "lef" / "sg13g2_stdcell.lef"
    for path in (gds, lef):
        if not path.is_file():
            pytest.fail(f"{path} not found")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)

    def layer(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    labels = {}
    for spec in ((8, 25), (8, 2)):
        index = layout.find_layer(*spec)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            if iterator.shape().is_text():
                text = iterator.shape().text.transformed(iterator.trans())
                labels[text.string] = text.position()
            iterator.next()

    macro = lef.read_text().split(f"MACRO {name}\n")[1].split(f"END {name}\n")[0]
    metal = layer((8, 0)).merged()
    checked = 0
    for pin, body in re.findall(r"PIN (\S+)\n(.*?)END \1\n", macro, re.S):
        kit = re.search(r"ANTENNA(GATE|DIFF)AREA (\S+)", body)
        if not kit:
            continue
        point = labels[pin]
        shape = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        gate, drain = antenna_areas(layer, shape, db)
        ours = (gate if kit.group(1) == "GATE" else drain) * layout.dbu ** 2
        assert ours == pytest.approx(float(kit.group(2)), abs=1e-4), f"{name} {pin}"
        checked += 1
    print(f"lef: {checked} antenna figures of {name} agree with the kit's LEF")
    assert checked >= 2


def test_pins_come_from_the_schematic(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "fr_c2_1.py", cells)
    text = (ROOT / "cells" / "fr_c2_1.spice").read_text()
    (cells / "fr_c2_1.spice").write_text(text.replace(" A B Q VDD VSS", " A B Z VDD VSS", 1))
    gds = ROOT / "build" / "gds" / "fr_c2_1.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} not found, run 'make cells'")
    with pytest.raises(LefError, match="are not the schematic's ports A, B, Z, VDD, VSS"):
        write("fr_c2_1", gds, tmp_path / "fr_c2_1.lef", cells_dir=cells)
