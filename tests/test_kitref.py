# Kit C-element figures
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fickle_ring.kitref import (KIT, LIBERTY, LOAD, SLEW, KitrefError, figures, interpolate,
                                main)

CASES = Path(__file__).resolve().parent / "cases" / "kitref"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
SUPPLY = 1.2

# ngspice showed the Liberty within 2.4 % on delay and 5.0 % on Q slew
BOUND = 0.10

# input edges, one every 3 ns from A = B = Q = 0, and the arc that each edge times
EDGES = [("B", 1, None), ("A", 1, "A rise"), ("B", 0, None), ("A", 0, "A fall"),
         ("A", 1, None), ("B", 1, "B rise"), ("A", 0, None), ("B", 0, "B fall")]
SPACING = 3.0


@pytest.fixture(scope="module")
def kit_liberty(pdk_root):
    path = Path(pdk_root) / KIT / LIBERTY
    if not path.is_file():
        pytest.fail(f"{path} not found")
    return path


@pytest.fixture(scope="module")
def kit(kit_liberty):
    print(f"reading {kit_liberty}")
    return figures(kit_liberty, SITE_WIDTH, ROW_HEIGHT)


def arcs(result):
    return {item["arc"]: item for item in result["arcs"]}


def deck(spice):
    ramp = SLEW / 0.6
    levels = {"A": 0, "B": 0}
    points = {"A": [(0.0, 0)], "B": [(0.0, 0)]}
    measures = []
    for number, (pin, level, arc) in enumerate(EDGES, start=1):
        start = number * SPACING
        points[pin] += [(start, levels[pin]), (start + ramp, level)]
        levels[pin] = level
        if arc is None:
            continue
        name = arc.replace(" ", "_").lower()
        sense = arc.split()[1]
        low, high = 0.2 * SUPPLY, 0.8 * SUPPLY
        first, last = (low, high) if sense == "rise" else (high, low)
        measures += [
            f"meas tran {name}_before find v(q) at={start}n",
            f"meas tran {name}_delay trig v({pin.lower()}) val={SUPPLY / 2} td={start}n "
            f"{sense}=1 targ v(q) val={SUPPLY / 2} td={start}n {sense}=1",
            f"meas tran {name}_slew trig v(q) val={first:.3f} td={start}n {sense}=1 "
            f"targ v(q) val={last:.3f} td={start}n {sense}=1",
        ]

    def pwl(pin):
        return " ".join(f"{time:.4f}n {level * SUPPLY}" for time, level in points[pin])

    stop = (len(EDGES) + 1) * SPACING
    return "\n".join([
        "C-element of sg13g2_stdcell gates, majority form, tt",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {spice}",
        ".temp 25",
        "",
        f"VDD vdd 0 {SUPPLY}",
        "VSS vss 0 0",
        f"VA a 0 PWL({pwl('A')})",
        f"VB b 0 PWL({pwl('B')})",
        "XAB ab a b vdd vss sg13g2_nand2_1",
        "XAQ aq a q vdd vss sg13g2_nand2_1",
        "XBQ bq b q vdd vss sg13g2_nand2_1",
        "XQ q ab aq bq vdd vss sg13g2_nand3_1",
        f"CLOAD q 0 {LOAD * 1000}f",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop}n",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(folder, pdk_root):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = Path(pdk_root) / KIT
    spice = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    for path in (spice, spiceinit):
        if not path.is_file():
            pytest.fail(f"{path} not found")

    # run beside a copy of the kit's .spiceinit, which loads the PSP models
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "celement.cir").write_text(deck(spice))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "celement.cir"], cwd=folder, env=environment,
                         capture_output=True, text=True)
    (folder / "ngspice.log").write_text(run.stdout + run.stderr)
    assert run.returncode == 0, f"ngspice exit {run.returncode}, log {folder / 'ngspice.log'}"

    # collect every measure, and fail on one that did not come out
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    expected = [f"{arc.replace(' ', '_').lower()}_{kind}" for _, _, arc in EDGES if arc
                for kind in ("before", "delay", "slew")]
    missing = [name for name in expected if name not in values]
    assert not missing, f"ngspice gave no {', '.join(missing)}, log {folder / 'ngspice.log'}"
    return values


def test_ngspice_delay_and_slew_match_liberty(tmp_path, kit, pdk_root):
    print("simulating the four arcs in ngspice")
    measured = run_ngspice(tmp_path, pdk_root)
    for arc, item in arcs(kit).items():
        name = arc.replace(" ", "_").lower()
        rising = arc.endswith("rise")
        before = measured[f"{name}_before"]
        assert (before < 0.05 * SUPPLY) if rising else (before > 0.95 * SUPPLY), \
            f"{arc}: Q is {before:.3f} V before the edge"
        delay = measured[f"{name}_delay"] * 1e9
        slew = measured[f"{name}_slew"] * 1e9
        print(f"{arc}: delay {delay * 1000:.1f} ps in ngspice, {item['delay'] * 1000:.1f} ps "
              f"in Liberty; Q slew {slew * 1000:.1f} ps, {item['q_slew'] * 1000:.1f} ps")
        assert item["delay"] == pytest.approx(delay, rel=BOUND), arc
        assert item["q_slew"] == pytest.approx(slew, rel=BOUND), arc


def test_path_pins(kit):
    paths = {arc: item["path"] for arc, item in arcs(kit).items()}
    assert paths == {
        "A rise": "nand_ab.A ab fall, nand_q.A Q rise",
        "A fall": "nand_aq.A aq rise, nand_q.B Q fall",
        "B rise": "nand_ab.B ab fall, nand_q.A Q rise",
        "B fall": "nand_bq.A bq rise, nand_q.C Q fall",
    }


def test_area_and_sites(kit):
    assert kit["area"] == pytest.approx(3 * 7.2576 + 9.072, rel=1e-9)
    assert kit["sites"] == 3 * 4 + 5


def test_input_capacitance(kit):
    # A on pin A of nand_ab and nand_aq, B on pin B of nand_ab and pin A of nand_bq
    assert kit["input_cap"]["A"] == pytest.approx(0.00288593 + 0.00288593, rel=1e-9)
    assert kit["input_cap"]["B"] == pytest.approx(0.00297812 + 0.00288593, rel=1e-9)


def test_leakage_by_hand(kit):
    leakage = {tuple(int(state[pin]) for pin in "ABQ"): value for state, value in kit["leakage"]}
    assert set(leakage) == {(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)}

    # A=0 B=1 Q=0: nand_ab !A&B, nand_aq !A&!B, nand_bq A*!B, nand_q A&B&C
    assert leakage[(0, 1, 0)] == pytest.approx(67.7793 + 49.0589 + 43.355 + 247.173, rel=1e-9)

    # A=1 B=0 Q=1: nand_ab A*!B, nand_aq A*B, nand_bq !A&B, nand_q A&!B&C
    assert leakage[(1, 0, 1)] == pytest.approx(43.355 + 164.789 + 67.7793 + 67.6128, rel=1e-9)


def test_energy_by_hand(kit):
    # nand_ab A fall_power at row 0.3294 ns, between loads 0.001 and 0.0234 pF
    middle_load = 0.0028438
    t = (middle_load - 0.001) / (0.0234 - 0.001)
    first = 0.00268919 + t * (0.00249753 - 0.00268919)
    middle_slew = 0.0660637 + t * (0.199508 - 0.0660637)

    # nand_q A rise_power between slews 0.0186, 0.0966 and loads 0.0648, 0.108 pF
    q_load = 0.0648 + 2 * 0.00309603
    s = (middle_slew - 0.0186) / (0.0966 - 0.0186)
    u = (q_load - 0.0648) / (0.108 - 0.0648)
    last = ((1 - s) * (1 - u) * 0.00211316 + s * (1 - u) * 0.00202287
            + (1 - s) * u * 0.00198792 + s * u * 0.00209691)

    item = arcs(kit)["A rise"]
    assert item["middle_slew"] == pytest.approx(middle_slew, rel=1e-6)
    assert item["energy"] == pytest.approx(first + last, rel=1e-6)


def test_interpolation_is_exact_on_a_bilinear_surface():
    index_1 = [0.0, 1.0, 4.0]
    index_2 = [0.0, 2.0, 3.0]

    def surface(x, y):
        return 1.0 + 2.0 * x - 3.0 * y + 0.5 * x * y

    values = [[surface(x, y) for y in index_2] for x in index_1]
    assert interpolate(index_1, index_2, values, 2.5, 2.4) == pytest.approx(surface(2.5, 2.4))
    assert interpolate(index_1, index_2, values, 1.0, 3.0) == pytest.approx(surface(1.0, 3.0))
    assert interpolate(index_1, index_2, values, 0.3, 0.0) == pytest.approx(surface(0.3, 0.0))
    with pytest.raises(KitrefError, match="outside the table"):
        interpolate(index_1, index_2, values, 4.5, 1.0)


def test_main_writes_the_table(tmp_path, kit_liberty, capsys):
    out = tmp_path / "kit_celement_tt.txt"
    assert main(["--lib", str(kit_liberty), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "kitref: reading" in printed and f"kitref: wrote {out}" in printed
    text = out.read_text()
    assert "Area: 30.8448 um2, 17 sites" in text
    assert re.search(r"^A rise .* 35\d\.\d ", text, re.M)


def test_missing_liberty_fails(tmp_path, capsys):
    with pytest.raises(KitrefError, match="not found"):
        figures(tmp_path / "nokit.lib", SITE_WIDTH, ROW_HEIGHT)
    assert main(["--lib", str(tmp_path / "nokit.lib"), "--out", str(tmp_path / "out.txt")]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


def test_garbled_liberty_fails():
    with pytest.raises(KitrefError, match="cannot parse the Liberty"):
        figures(CASES / "garbled.lib", SITE_WIDTH, ROW_HEIGHT)


def test_missing_cell_fails(tmp_path, kit_liberty):
    path = tmp_path / "no_nand3.lib"
    path.write_text(kit_liberty.read_text().replace("cell (sg13g2_nand3_1)",
                                                    "cell (sg13g2_nand3_x)"))
    with pytest.raises(KitrefError, match="no cell sg13g2_nand3_1"):
        figures(path, SITE_WIDTH, ROW_HEIGHT)


def test_missing_table_fails(tmp_path, kit_liberty):
    path = tmp_path / "no_fall_power.lib"
    path.write_text(kit_liberty.read_text().replace("fall_power (", "fall_energy ("))
    with pytest.raises(KitrefError, match="internal_power A -> Y fall_power: no tables"):
        figures(path, SITE_WIDTH, ROW_HEIGHT)
