# Latch strip generator tests
import pytest

from fickle_ring import latch
from fickle_ring.draw import draw
from fickle_ring.latch import StripError, contact, gate
from fickle_ring.layout import Cell


def inverter(wn=0.42, wp=0.6, gap=latch.CUT_TO_GATE):
    return [contact("out"), gate("in", wn, wp, gap=gap), contact("rail", n="rail", p="rail")]


def test_columns_are_placed_from_the_activ_edge():
    placed = latch.place(0.12, [contact("a"), gate("g", 0.42, 0.6), gate("h", 0.42, 0.6, gap=0.2),
                                contact("b", gap=0.3)])
    assert [column["x"] for column in placed] == [0.19, 0.46, 0.79, 1.22]
    assert placed[1]["centre"] == 0.525


@pytest.mark.parametrize("columns, message", [
    (inverter(gap=0.105), "gap 0.105 um before gate in is under 0.11 um"),
    ([contact("a"), gate("g", 0.42, 0.6), gate("h", 0.42, 0.6, gap=0.175), contact("b")],
     "gap 0.175 um before gate h is under 0.18 um"),
    ([contact("a"), contact("b"), gate("g", 0.42, 0.6), contact("c")], "no gate between them"),
    ([gate("g", 0.42, 0.6), contact("a")], "start and end with a contact"),
    ([contact("a"), gate("g", 0.42, 0.6)], "start and end with a contact"),
    ([], "start and end with a contact"),
])
def test_bad_column_order_or_gap_fails(columns, message):
    with pytest.raises(StripError, match=message):
        latch.place(0.12, columns)


def test_unknown_route_fails():
    with pytest.raises(StripError, match="unknown route 'up'"):
        contact("a", n="up")


def test_two_columns_with_one_name_fail(template):
    cell = Cell("probe", template, 4)
    with pytest.raises(StripError, match="two columns named out"):
        latch.Strip(cell, 0.12, [contact("out"), gate("in", 0.42, 0.6), contact("out")])


@pytest.mark.parametrize("wn, wp, message", [
    (0.425, 0.6, "NMOS width 0.425 over 0.42"),
    (0.42, 0.605, "PMOS width 0.605 over 0.6"),
])
def test_width_just_past_the_channel_fails(template, wn, wp, message):
    cell = Cell("probe", template, 4)
    with pytest.raises(StripError, match=message):
        latch.Strip(cell, 0.12, inverter(wn, wp)).draw()


def test_widest_devices_leave_the_rows_their_spacing():
    assert latch.ROWS[0] == pytest.approx(latch.N_TOP_MAX + latch.CONTACT_TO_ACTIV)
    assert latch.ROWS[-1] + latch.CUT + latch.CONTACT_TO_ACTIV == pytest.approx(latch.P_BOTTOM_MIN)
    print(f"latch: rows at {latch.ROWS} um")


def test_contact_without_room_for_a_cut_fails(template):
    cell = Cell("probe", template, 4)
    columns = [contact("out", n_cut_top=0.70), gate("in", 0.42, 0.6), contact("rail")]
    with pytest.raises(StripError, match="contact out has no room for a NMOS cut"):
        latch.Strip(cell, 0.12, columns).draw()


def test_activ_steps_down_past_the_drain_extension(template):
    # a 0.42 um gate beside a 0.30 um gate: the wider Activ ends 0.23 um past its own gate
    cell = Cell("probe", template, 4)
    strip = latch.Strip(cell, 0.12, [contact("a"), gate("wide", 0.42, 0.6), contact("b"),
                                     gate("narrow", 0.3, 0.42), contact("c")]).draw()
    wide = strip["wide"]
    edges = [shape[3] for shape in cell.shapes if shape[0] == "ndiff" and shape[1] == 0.12]
    assert edges == [round(wide["x"] + latch.GATE + latch.OVERHANG, 3)]


def test_activ_steps_on_each_side_apart(template):
    # NMOS narrower and PMOS wider beyond the contact: each wider side stops at its own gate
    cell = Cell("probe", template, 4)
    strip = latch.Strip(cell, 0.12, [contact("a"), gate("left", 0.42, 0.42), contact("b"),
                                     gate("right", 0.3, 0.6), contact("c")]).draw()
    left, b, right = strip["left"], strip["b"], strip["right"]
    n_edges = [shape[3] for shape in cell.shapes if shape[0] == "ndiff" and shape[1] == 0.12]
    p_edges = [shape[3] for shape in cell.shapes if shape[0] == "pdiff" and shape[1] == 0.12]
    assert n_edges == [round(left["x"] + latch.GATE + latch.OVERHANG, 3)]
    assert p_edges == [round(b["x"] + latch.CUT + latch.CUT_IN_ACTIV, 3)]
    p_right = [shape for shape in cell.shapes if shape[0] == "pdiff" and shape[1] != 0.12]
    assert p_right[0][1] == round(right["x"] - latch.OVERHANG, 3)


def test_split_gate_with_touching_halves_fails(template):
    cell = Cell("probe", template, 4)
    strip = latch.Strip(cell, 0.12, inverter()).draw()
    with pytest.raises(StripError, match="halves on rows 1 and 2 touch"):
        latch.split_gate(cell, strip["in"], 1, 2)


def test_jog_without_room_under_the_pmos_fails():
    bottom = latch.jog_band(latch.P_BOTTOM_MIN, 3)
    assert latch.P_BOTTOM_MIN - latch.POLY_TO_ACTIV - bottom >= latch.JOG
    with pytest.raises(StripError, match="no room for a poly jog"):
        latch.jog_band(round(latch.P_BOTTOM_MIN - 0.005, 3), 3)


def test_jumper_with_one_landing_fails(template):
    cell = Cell("probe", template, 4)
    with pytest.raises(StripError, match="needs two landings, got 1"):
        latch.jumper(cell, [1.0])


def test_fr_detff_1_draws_clean(tmp_path, template):
    print("drawing fr_detff_1 with Magic")
    cell, gds, report = draw("fr_detff_1", build_dir=tmp_path, template=template)
    assert "magic drc: 0 errors" in report
    # the goal is 25 sites of 0.48 um, 47 um2
    assert cell.sites <= 25
    print(f"fr_detff_1: {cell.sites} sites, {cell.width * cell.height:.2f} um2")
