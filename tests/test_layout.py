# Drawing flow tests
from pathlib import Path

import pytest

from fickle_ring import celement
from fickle_ring.draw import DrawError, draw, load_description
from fickle_ring.layout import Cell, LayoutError

ROOT = Path(__file__).resolve().parent.parent


def test_unknown_layer_fails(template):
    cell = Cell("probe", template, 2)
    with pytest.raises(LayoutError, match="unknown layer 'metal9'"):
        cell.paint("metal9", 0, 0, 0.5, 0.5)


def test_off_grid_coordinate_fails(template):
    cell = Cell("probe", template, 2)
    with pytest.raises(LayoutError, match="off the 0.005 um grid"):
        cell.paint("metal1", 0, 0, 0.5051, 0.5)


def test_grid_coordinate_passes(template):
    cell = Cell("probe", template, 2)
    cell.paint("metal1", 0, 0, 0.505, 0.5)
    assert cell.shapes == [("metal1", 0, 0, 0.505, 0.5)]


def test_empty_rectangle_fails(template):
    cell = Cell("probe", template, 2)
    with pytest.raises(LayoutError, match="empty"):
        cell.paint("metal1", 0.5, 0, 0.5, 0.5)


def test_width_just_past_its_bound_fails(template):
    cell = Cell("probe", template, 9)
    with pytest.raises(ValueError, match="network NMOS width"):
        celement.draw(cell, 0.12, 0.735, 0.8, 0.6, 0.92)


def test_missing_description_fails(tmp_path):
    with pytest.raises(DrawError, match="not found"):
        load_description(tmp_path / "fr_none.py")


def test_description_with_an_unknown_layer_fails_the_draw(tmp_path, template):
    (tmp_path / "fr_bad.py").write_text(
        "from fickle_ring.layout import Cell\n\n"
        "def build(template):\n"
        "    cell = Cell('fr_bad', template, 2)\n"
        "    cell.paint('diffusion', 0, 0, 0.5, 0.5)\n"
        "    return cell\n")
    with pytest.raises(LayoutError, match="unknown layer 'diffusion'"):
        draw("fr_bad", cells_dir=tmp_path, build_dir=tmp_path / "build", template=template)


def test_cell_draws_with_boundary_and_bands(tmp_path, template):
    import klayout.db as db

    print("drawing fr_c2_1 with Magic")
    cell, gds, report = draw("fr_c2_1", build_dir=tmp_path, template=template)
    assert "magic drc: 0 errors" in report
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("fr_c2_1")
    boundary = db.Region(top.begin_shapes_rec(layout.find_layer(189, 4))).bbox()
    assert boundary.to_dtype(layout.dbu) == db.DBox(0, 0, 4.32, 3.78)
    psd = db.Region(top.begin_shapes_rec(layout.find_layer(14, 0))).merged()
    band = db.Region(db.DBox(-0.07, 1.76, 4.39, 3.6).to_itype(layout.dbu))
    assert (band - psd).is_empty()


@pytest.mark.parametrize("fingers, wn, wp, inverter, message", [
    (0, 0.96, 0.3, None, "0 fingers"),
    (1, 0.965, 0.3, None, "series NMOS finger width"),
    (1, 0.96, 0.25, None, "parallel PMOS width"),
    (1, 0.96, 0.3, (0.6, 0.9), "needs a control stage of at least two fingers"),
    (2, 0.5, 0.3, (0.6, 0.9), "R inverter NMOS finger width"),
    (2, 0.96, 0.3, (0.6, 1.245), "R inverter PMOS finger width"),
])
def test_control_stage_outside_its_bounds_fails(template, fingers, wn, wp, inverter, message):
    cell = Cell("probe", template, 14)
    with pytest.raises(ValueError, match=message):
        celement.control_stage(cell, 0.12, wn, wp, fingers=fingers, inverter=inverter)


@pytest.mark.parametrize("wn, wp, message", [
    (0.585, 0.6, "output NMOS finger width"),
    (0.4, 0.905, "output PMOS finger width"),
])
def test_output_stage_outside_its_bounds_fails(template, wn, wp, message):
    cell = Cell("probe", template, 14)
    core = celement.draw(cell, 1.14, 0.73, 1.01, 0, 0, output=False)
    with pytest.raises(ValueError, match=message):
        celement.output_stage(cell, core, wn, wp)


@pytest.mark.parametrize("wn, wp, message", [
    (0.925, 1.0, "input NMOS finger width"),
    (0.76, 1.245, "input PMOS finger width"),
])
def test_input_inverter_outside_its_bounds_fails(template, wn, wp, message):
    cell = Cell("probe", template, 4)
    with pytest.raises(ValueError, match=message):
        celement.input_inverter(cell, 0.12, wn, wp)


@pytest.mark.parametrize("wn, wp, message", [
    (0.345, 1.01, "network NMOS width"),
    (0.735, 1.01, "network NMOS width"),
    (0.73, 0.635, "network PMOS width"),
    (0.73, 1.015, "network PMOS width"),
])
def test_three_input_network_outside_its_bounds_fails(template, wn, wp, message):
    cell = Cell("probe", template, 10)
    with pytest.raises(ValueError, match=message):
        celement.three_input_network(cell, 0.12, wn, wp)


def test_jumper_with_one_landing_fails(template):
    cell = Cell("probe", template, 2)
    with pytest.raises(ValueError, match="needs two landings"):
        celement.jumper(cell, [0.5], celement.N_JUMPER)
