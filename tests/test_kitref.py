# Kit C-element figures
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fickle_ring import ROOT
from fickle_ring.kitref import (FORMS, KIT, LIBERTY, LOAD, SLEW, Form, KitrefError, figures,
                                interpolate, main)

CASES = Path(__file__).resolve().parent / "cases" / "kitref"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
SUPPLY = 1.2

# ngspice showed the Liberty within 2.4 % on delay and 6.1 % on Q slew, fr_c2_1 and fr_c3_1 forms
BOUND = 0.10

# one input edge every 3 ns
SPACING = 3.0

# forms simulated against their summed Liberty figures
SIMULATED = ("fr_c2_1", "fr_c3_1")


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


@pytest.fixture(scope="module")
def forms(kit_liberty):
    print(f"timing every form from {kit_liberty}")
    return {name: figures(kit_liberty, SITE_WIDTH, ROW_HEIGHT, name) for name in FORMS}


def arcs(result):
    return {item["arc"]: item for item in result["arcs"]}


def edges(form):
    """Input edges from all inputs low, and the arc that each edge times."""
    levels = {net: 0 for net in form.inputs}
    found = []
    for source in form.inputs:
        for level, sense in ((1, "rise"), (0, "fall")):
            for other in form.inputs:
                if other != source and levels[other] != level:
                    found.append((other, level, None))
                    levels[other] = level
            found.append((source, level, f"{source} {sense}"))
            levels[source] = level
    return found


def ports(spice, cell):
    for line in spice.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    pytest.fail(f"{spice} has no subcircuit {cell}")


def deck(form, spice):
    ramp = SLEW / 0.6
    sequence = edges(form)
    levels = {net: 0 for net in form.inputs}
    points = {net: [(0.0, 0)] for net in form.inputs}
    measures = []
    for number, (pin, level, arc) in enumerate(sequence, start=1):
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

    # wire each gate by the port order of the kit's subcircuit
    supplies = {"VDD": "vdd", "VSS": "vss"}
    instances = []
    for gate, (cell, pins) in form.gates.items():
        nets = [supplies.get(port) or pins[port].lower() for port in ports(spice, cell)]
        instances.append(f"X{gate} {' '.join(nets)} {cell}")

    stop = (len(sequence) + 1) * SPACING
    return "\n".join([
        f"Kit form of {form.cell} in sg13g2_stdcell gates, tt",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {spice}",
        ".temp 25",
        "",
        f"VDD vdd 0 {SUPPLY}",
        "VSS vss 0 0",
        *(f"V{net} {net.lower()} 0 PWL({pwl(net)})" for net in form.inputs),
        *(f"V{net} {net.lower()} 0 {SUPPLY if inactive else 0}"
          for net, (inactive, _) in form.controls.items()),
        *instances,
        f"CLOAD q 0 {LOAD * 1000}f",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop}n",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(folder, pdk_root, form):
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
    (folder / "celement.cir").write_text(deck(form, spice))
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
    expected = [f"{arc.replace(' ', '_').lower()}_{kind}" for _, _, arc in edges(form) if arc
                for kind in ("before", "delay", "slew")]
    missing = [name for name in expected if name not in values]
    assert not missing, f"ngspice gave no {', '.join(missing)}, log {folder / 'ngspice.log'}"
    return values


@pytest.mark.parametrize("name", SIMULATED)
def test_ngspice_delay_and_slew_match_liberty(tmp_path, forms, pdk_root, name):
    print(f"simulating the arcs of the {name} form in ngspice")
    measured = run_ngspice(tmp_path, pdk_root, FORMS[name])
    for arc, item in arcs(forms[name]).items():
        label = arc.replace(" ", "_").lower()
        rising = arc.endswith("rise")
        before = measured[f"{label}_before"]
        assert (before < 0.05 * SUPPLY) if rising else (before > 0.95 * SUPPLY), \
            f"{arc}: Q is {before:.3f} V before the edge"
        delay = measured[f"{label}_delay"] * 1e9
        slew = measured[f"{label}_slew"] * 1e9
        print(f"{arc}: delay {delay * 1000:.1f} ps in ngspice, {item['delay'] * 1000:.1f} ps "
              f"in Liberty; Q slew {slew * 1000:.1f} ps, {item['q_slew'] * 1000:.1f} ps")
        assert item["delay"] == pytest.approx(delay, rel=BOUND), arc
        assert item["q_slew"] == pytest.approx(slew, rel=BOUND), arc


def test_edges_of_the_majority_form():
    print("fr_c2_1 edges: B, A rise, B, A fall, A, B rise, A, B fall")
    assert edges(FORMS["fr_c2_1"]) == [
        ("B", 1, None), ("A", 1, "A rise"), ("B", 0, None), ("A", 0, "A fall"),
        ("A", 1, None), ("B", 1, "B rise"), ("A", 0, None), ("B", 0, "B fall")]


@pytest.mark.parametrize("name, held", [("fr_c2_1", 6), ("fr_c2_2", 6), ("fr_c2_2_nor", 6),
                                        ("fr_c2_2_aoi", 6), ("fr_c2s_1", 10), ("fr_c3_1", 14)])
def test_every_form_gives_its_arcs_and_held_states(forms, name, held):
    form = FORMS[name]
    result = forms[name]
    print(f"{name}: a rise and a fall from each of {', '.join(form.inputs)}, {held} held states")
    assert [item["arc"] for item in result["arcs"]] == [
        f"{net} {sense}" for net in form.inputs for sense in ("rise", "fall")]
    for item in result["arcs"]:
        assert len(item["stages"]) == 2 and item["stages"][-1]["net"] == "Q", item["arc"]
        assert item["delay"] > 0 and item["q_slew"] > 0 and item["energy"] > 0, item["arc"]
    assert len(result["leakage"]) == held
    assert all(value > 0 for _, value in result["leakage"])
    assert set(result["input_cap"]) == {*form.inputs, *form.controls}


def test_set_form_holds_q_high_while_set_b_is_low(forms):
    print("fr_c2s_1: Q = 1 in every held state with SET_B low")
    low = [state for state, _ in forms["fr_c2s_1"]["leakage"] if not state["SET_B"]]
    assert len(low) == 4 and all(state["Q"] for state in low)


def test_two_drive_form_paths(forms):
    print("fr_c2_2: rising Q through nand_ab, falling Q through the O21AI")
    paths = {arc: item["path"] for arc, item in arcs(forms["fr_c2_2"]).items()}
    assert paths == {
        "A rise": "nand_ab.A ab fall, nand_q.A Q rise",
        "A fall": "oai_abq.A1 abq rise, nand_q.B Q fall",
        "B rise": "nand_ab.B ab fall, nand_q.A Q rise",
        "B fall": "oai_abq.A2 abq rise, nand_q.B Q fall",
    }


def test_path_pins(kit):
    print("fr_c2_1: each arc through the expected NAND2 and NAND3 pins")
    paths = {arc: item["path"] for arc, item in arcs(kit).items()}
    assert paths == {
        "A rise": "nand_ab.A ab fall, nand_q.A Q rise",
        "A fall": "nand_aq.A aq rise, nand_q.B Q fall",
        "B rise": "nand_ab.B ab fall, nand_q.A Q rise",
        "B fall": "nand_bq.A bq rise, nand_q.C Q fall",
    }


def test_area_and_sites(kit):
    print("fr_c2_1: three NAND2 and a NAND3 in 17 sites")
    assert kit["area"] == pytest.approx(3 * 7.2576 + 9.072, rel=1e-9)
    assert kit["sites"] == 3 * 4 + 5


def test_input_capacitance(kit):
    print("fr_c2_1: input capacitance from the kit's pins")
    # A on pin A of nand_ab and nand_aq, B on pin B of nand_ab and pin A of nand_bq
    assert kit["input_cap"]["A"] == pytest.approx(0.00288593 + 0.00288593, rel=1e-9)
    assert kit["input_cap"]["B"] == pytest.approx(0.00297812 + 0.00288593, rel=1e-9)


def test_leakage_by_hand(kit):
    print("fr_c2_1: leakage of two held states summed by hand")
    leakage = {tuple(int(state[pin]) for pin in "ABQ"): value for state, value in kit["leakage"]}
    assert set(leakage) == {(0, 0, 0), (0, 1, 0), (0, 1, 1), (1, 0, 0), (1, 0, 1), (1, 1, 1)}

    # A=0 B=1 Q=0: nand_ab !A&B, nand_aq !A&!B, nand_bq A*!B, nand_q A&B&C
    assert leakage[(0, 1, 0)] == pytest.approx(67.7793 + 49.0589 + 43.355 + 247.173, rel=1e-9)

    # A=1 B=0 Q=1: nand_ab A*!B, nand_aq A*B, nand_bq !A&B, nand_q A&!B&C
    assert leakage[(1, 0, 1)] == pytest.approx(43.355 + 164.789 + 67.7793 + 67.6128, rel=1e-9)


def test_energy_by_hand(kit):
    print("fr_c2_1: energy of A rise interpolated by hand")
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
    assert item["stages"][0]["transition"] == pytest.approx(middle_slew, rel=1e-6)
    assert item["energy"] == pytest.approx(first + last, rel=1e-6)


def test_interpolation_is_exact_on_a_bilinear_surface():
    print("interpolation of a bilinear surface, and no extrapolation")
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
    print("fr_c2_1 report by default, as the Makefile writes it")
    out = tmp_path / "kit_celement_tt.txt"
    assert main(["--lib", str(kit_liberty), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    assert "kitref: reading" in printed and f"kitref: wrote {out}" in printed
    text = out.read_text()
    assert "Area: 30.8448 um2, 17 sites" in text
    assert re.search(r"^A rise .* 35\d\.\d ", text, re.M)


@pytest.mark.parametrize("name", list(FORMS))
def test_reports_match_the_committed_ones(tmp_path, kit_liberty, name):
    committed = ROOT / "reports" / FORMS[name].report
    print(f"{name}: report equals reports/{committed.name}")
    out = tmp_path / committed.name
    assert main(["--lib", str(kit_liberty), "--form", name, "--out", str(out)]) == 0
    assert out.read_text() == committed.read_text()
    first = out.read_text().splitlines()[0]
    assert FORMS[name].function in first
    if name != "fr_c2_1":
        assert first.startswith(f"Kit form of {FORMS[name].cell} ")
        assert "generated by fickle_ring/kitref.py" in first


def test_form_that_is_not_a_celement_fails(kit_liberty):
    print("a form without the B feedback holds other states than the C-element")
    form = Form(cell="fr_c2_1", function="Q = NAND2(NAND2(A, B), NAND2(A, Q))", heading="",
                gates={"nand_ab": ("sg13g2_nand2_1", {"A": "A", "B": "B", "Y": "ab"}),
                       "nand_aq": ("sg13g2_nand2_1", {"A": "A", "B": "Q", "Y": "aq"}),
                       "nand_q": ("sg13g2_nand2_1", {"A": "ab", "B": "aq", "Y": "Q"})},
                inputs=("A", "B"), pin_order="", feedback="", report="")
    with pytest.raises(KitrefError, match="the kit form holds A B Q = .*, the cell"):
        figures(kit_liberty, SITE_WIDTH, ROW_HEIGHT, form)


def test_unknown_form_fails(tmp_path, capsys):
    print("a cell without a kit form")
    with pytest.raises(KitrefError, match="no kit form of fr_x"):
        figures(tmp_path / "nokit.lib", SITE_WIDTH, ROW_HEIGHT, "fr_x")


def test_missing_liberty_fails(tmp_path, capsys):
    print("a Liberty that is not there")
    with pytest.raises(KitrefError, match="not found"):
        figures(tmp_path / "nokit.lib", SITE_WIDTH, ROW_HEIGHT)
    assert main(["--lib", str(tmp_path / "nokit.lib"), "--out", str(tmp_path / "out.txt")]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "out.txt").exists()


def test_garbled_liberty_fails():
    print("a Liberty that does not parse")
    with pytest.raises(KitrefError, match="cannot parse the Liberty"):
        figures(CASES / "garbled.lib", SITE_WIDTH, ROW_HEIGHT)


@pytest.mark.parametrize("name, cell", [("fr_c2_1", "sg13g2_nand3_1"),
                                        ("fr_c2_2", "sg13g2_o21ai_1"),
                                        ("fr_c3_1", "sg13g2_nand4_1")])
def test_missing_cell_fails(tmp_path, kit_liberty, name, cell):
    print(f"{name}: a kit Liberty without {cell}")
    path = tmp_path / "missing.lib"
    path.write_text(kit_liberty.read_text().replace(f"cell ({cell})", f"cell ({cell}_x)"))
    with pytest.raises(KitrefError, match=f"no cell {cell}"):
        figures(path, SITE_WIDTH, ROW_HEIGHT, name)


def test_missing_table_fails(tmp_path, kit_liberty):
    print("a kit Liberty without fall_power tables")
    path = tmp_path / "no_fall_power.lib"
    path.write_text(kit_liberty.read_text().replace("fall_power (", "fall_energy ("))
    with pytest.raises(KitrefError, match="internal_power A -> Y fall_power: no tables"):
        figures(path, SITE_WIDTH, ROW_HEIGHT)
