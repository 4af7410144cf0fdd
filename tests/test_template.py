# Template table tests
import shutil
from pathlib import Path

import pytest

from fickle_ring import template as tpl

ROOT = Path(__file__).resolve().parent.parent
LEF = Path("libs.ref") / tpl.LIBRARY / "lef" / f"{tpl.LIBRARY}.lef"
GDS = Path("libs.ref") / tpl.LIBRARY / "gds" / f"{tpl.LIBRARY}.gds"


def fake_kit(tmp_path, pdk_root, lef_text=None, gds_bytes=None):
    kit = tmp_path / "nokit"
    (kit / LEF).parent.mkdir(parents=True)
    (kit / GDS).parent.mkdir(parents=True)
    real = Path(pdk_root) / "ihp-sg13g2"
    if lef_text is None:
        shutil.copy(real / LEF, kit / LEF)
    else:
        (kit / LEF).write_text(lef_text)
    if gds_bytes is None:
        shutil.copy(real / GDS, kit / GDS)
    else:
        (kit / GDS).write_bytes(gds_bytes)
    return tmp_path


def test_committed_table_matches_the_kit(tmp_path, pdk_root):
    print("regenerating the template table")
    out = tmp_path / "template.toml"
    assert tpl.main(["--pdk-root", pdk_root, "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "template" / "template.toml").read_text()


def test_table_holds_the_kit_values(template):
    assert template["cell"]["height"] == 3.78
    assert template["site"] == {"name": "CoreSite", "width": 0.48}
    assert template["rail"]["width"] == 0.44
    assert template["nwell"]["bottom"] == 1.75
    assert template["tap"]["policy"] == "in_cell"


def test_unknown_kit_fails(pdk_root, capsys):
    assert tpl.main(["--pdk-root", pdk_root, "--kit", "nokit", "--out", "/dev/null"]) == 1
    error = capsys.readouterr().err
    assert "nokit" in error and "not found" in error


def test_missing_gds_fails(tmp_path, pdk_root, capsys):
    root = fake_kit(tmp_path, pdk_root)
    (root / "nokit" / GDS).unlink()
    assert tpl.main(["--pdk-root", str(root), "--kit", "nokit", "--out", "/dev/null"]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_lef_fails(tmp_path, pdk_root, capsys):
    root = fake_kit(tmp_path, pdk_root, lef_text="MACRO x\n  garbage ;\nEND x\n")
    assert tpl.main(["--pdk-root", str(root), "--kit", "nokit", "--out", "/dev/null"]) == 1
    assert "no core SITE" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, pdk_root, capsys):
    root = fake_kit(tmp_path, pdk_root, gds_bytes=b"\x00\x06\x00\x02garbage" * 8)
    assert tpl.main(["--pdk-root", str(root), "--kit", "nokit", "--out", "/dev/null"]) == 1
    assert "cannot read" in capsys.readouterr().err


LEF_HEAD = "SITE CoreSite\n  CLASS CORE ;\n  SIZE 0.48 BY 3.78 ;\nEND CoreSite\n"


def macro(name, area_side):
    return (f"MACRO {name}\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
            f"      LAYER Metal1 ;\n        RECT 0 0 {area_side} {area_side} ;\n    END\n"
            f"  END A\nEND {name}\n")


@pytest.mark.parametrize("order", [("big", "small"), ("small", "big")])
def test_smallest_pin_in_either_order(tmp_path, order):
    sides = {"big": 0.5, "small": 0.3}
    path = tmp_path / "cells.lef"
    path.write_text(LEF_HEAD + "".join(macro(f"cell_{n}", sides[n]) for n in order))
    smallest, narrowest = tpl.smallest_pins(tpl.read_lef(path)["pins"])
    assert smallest["cell"] == "cell_small" and narrowest["cell"] == "cell_small"
    assert smallest["area"] == pytest.approx(0.09)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(tpl.TemplateError, match="not found"):
        tpl.load_template(tmp_path / "template.toml")
    (tmp_path / "template.toml").write_text("[cell\nheight = ")
    with pytest.raises(tpl.TemplateError, match="template.toml"):
        tpl.load_template(tmp_path / "template.toml")
