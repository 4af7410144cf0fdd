# Cell logic tests
import pytest

from fickle_ring import logic

ENTRY = {"inputs": ["F", "R"], "output": "Q", "state_node": "X",
         "rises": "F & !R", "falls": "!F & R"}


def test_ring_stage_arcs_and_senses():
    stage = logic.Logic("probe", ENTRY)
    senses = {(arc.pin, arc.edge): arc.sense for arc in stage.arcs()}
    assert senses == {("F", 1): "positive_unate", ("F", 0): "positive_unate",
                      ("R", 1): "negative_unate", ("R", 0): "negative_unate"}
    assert stage.statetable() == [["L", "L", "N"], ["L", "H", "L"], ["H", "L", "H"], ["H", "H", "N"]]


def test_path_reaches_a_held_state():
    stage = logic.Logic("probe", ENTRY)
    path = stage.path(((0, 0), 1))
    assert path[-1] == (0, 0) and stage.next(path[0], 0) == 1


@pytest.mark.parametrize("key, text, reason", [
    ("rises", "F & & R", "cannot read"),
    ("rises", "F & C", "C is no input"),
    ("falls", "F | R", "both true"),
])
def test_bad_expression_fails(key, text, reason):
    with pytest.raises(logic.LogicError, match=reason):
        logic.Logic("probe", ENTRY | {key: text})


def test_missing_key_and_table_fail(tmp_path):
    with pytest.raises(logic.LogicError, match="no 'state_node'"):
        logic.Logic("probe", {key: value for key, value in ENTRY.items() if key != "state_node"})
    with pytest.raises(logic.LogicError, match="not found"):
        logic.load(tmp_path / "logic.toml")
