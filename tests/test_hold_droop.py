# Hold bench post-processing tests
import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("hold_droop", BENCHES / "hold_droop.py")
hold_droop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(hold_droop)

NAMES = ["up_a_high", "down_a_high", "up_b_low", "down_b_low"]


def log(values):
    return "\n".join(f"{name:<20}=  {value}" for name, value in values.items()) + "\n"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_of_unequal_values_in_either_order(order):
    pair = [("up_a_high", 0.25), ("down_b_low", 7.5)]
    values = dict.fromkeys(NAMES, 0.01) | dict(pair[at] for at in order)
    assert hold_droop.worst(log(values), NAMES) == (7.5, "down_b_low")


def test_missing_measure_fails():
    values = dict.fromkeys(NAMES[:-1], 0.01)
    with pytest.raises(hold_droop.DroopError, match="no value for down_b_low"):
        hold_droop.worst(log(values), NAMES)


def test_failed_measure_fails():
    text = log(dict.fromkeys(NAMES[:-1], 0.01)) + "down_b_low          =  failed\n"
    with pytest.raises(hold_droop.DroopError, match="not a number"):
        hold_droop.worst(text, NAMES)


def test_bench_cases_cover_every_cell_and_level():
    names = hold_droop.expected()
    cells = {"c2", "strs", "c2r", "strsr", "strss"}
    for cell in cells:
        for level in ("high", "low"):
            assert f"up_{cell}_{level}" in names and f"down_{cell}_{level}" in names


def test_missing_log_fails(tmp_path, capsys):
    assert hold_droop.main([str(tmp_path / "run.log")]) == 1
    assert "not found" in capsys.readouterr().err


def test_prints_the_figure(tmp_path, capsys):
    values = {name: 0.0 for name in hold_droop.expected()} | {"down_c2_high": 1080.1}
    (tmp_path / "run.log").write_text(log(values))
    assert hold_droop.main([str(tmp_path / "run.log")]) == 0
    assert "droop_mv = 1080.1" in capsys.readouterr().out
