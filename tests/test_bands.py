# Band step tests
import pytest

from fickle_ring.bands import BandError, add_bands


def make_gds(path, with_upper_psd):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 0.96, 3.78))
    cell.shapes(layout.layer(31, 0)).insert(db.DBox(-0.24, 1.75, 1.2, 4.17))
    psd = layout.layer(14, 0)
    cell.shapes(psd).insert(db.DBox(-0.07, -0.18, 1.03, 0.18))
    if with_upper_psd:
        cell.shapes(psd).insert(db.DBox(-0.07, 1.76, 1.03, 3.6))
    else:
        cell.shapes(psd).insert(db.DBox(0.1, 2.0, 0.9, 3.4))
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, -0.22, 0.96, 0.22))
    layout.write(str(path))
    return path


def test_complete_bands_add_nothing(tmp_path, template):
    added = add_bands(make_gds(tmp_path / "a.gds", True), "probe", template, 0.96)
    assert all(area == 0 for area in added.values())


def test_short_band_is_filled(tmp_path, template):
    import klayout.db as db

    gds = make_gds(tmp_path / "b.gds", False)
    added = add_bands(gds, "probe", template, 0.96)
    assert added[(14, 0)] == pytest.approx(1.1 * 1.84 - 0.8 * 1.4)
    assert added[(31, 0)] == 0
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.cell("probe").shapes(layout.find_layer(8, 0)))
    assert metal.area() * layout.dbu ** 2 == pytest.approx(0.96 * 0.44)


def test_missing_gds_fails(tmp_path, template):
    with pytest.raises(BandError, match="not found"):
        add_bands(tmp_path / "none.gds", "probe", template, 0.96)
