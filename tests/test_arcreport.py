# OpenSTA arc report tests
import shutil
from pathlib import Path

import pytest

from fickle_ring.arcreport import ArcReportError, main, report, same_condition

CASES = Path(__file__).resolve().parent / "cases" / "arcreport"


@pytest.fixture(scope="module")
def sta():
    if not shutil.which("sta"):
        pytest.fail("sta is not on PATH")
    return "sta"


def dropped(text):
    """Return the arcs listed under 'Arcs that OpenSTA does not build'."""
    if "Arcs that OpenSTA does not build:" not in text:
        return []
    block = text.split("Arcs that OpenSTA does not build:\n")[1]
    out = []
    for line in block.splitlines():
        if not line.startswith("    "):
            break
        if not line.startswith("      "):
            out.append(line.strip())
    return out


def test_planted_arc_is_listed(sta):
    print("reading planted.lib in OpenSTA")
    text = report([CASES / "planted.lib"], sta)
    arcs = dropped(text)
    assert len(arcs) == 1, text
    assert arcs[0].startswith("fr_c2_1 RESET_B->Q combinational positive_unate "), text
    assert "port RESET_B not found." in text.split(arcs[0])[1].splitlines()[1]
    assert "builds 4 of 5 timing arcs" in text
    assert "OpenSTA reads every cell of this file." in text


def test_clean_file_lists_none(sta):
    print("reading clean.lib in OpenSTA")
    text = report([CASES / "clean.lib"], sta)
    assert dropped(text) == []
    assert "OpenSTA builds every arc of this file." in text
    assert "OpenSTA printed no warning while reading this file." in text


def test_silent_drop_has_no_reason(sta):
    print("reading silent.lib in OpenSTA")
    text = report([CASES / "silent.lib"], sta)
    arcs = dropped(text)
    assert len(arcs) == 1 and arcs[0].startswith("fr_c2_1 A->Q nochange_high_high "), text
    assert "OpenSTA gave no reason." in text


def test_report_is_the_same_on_every_run(sta, tmp_path):
    paths = [CASES / "clean.lib", CASES / "planted.lib"]
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    assert main(["--out", str(first)] + [str(path) for path in paths]) == 0
    assert main(["--out", str(second)] + [str(path) for path in paths]) == 0
    text = first.read_text()
    assert text == second.read_text()
    assert str(CASES) not in text and str(tmp_path) not in text
    assert text.index("\nclean.lib\n") < text.index("\nplanted.lib\n")


def test_garbled_liberty_fails(sta):
    with pytest.raises(ArcReportError, match="liberty-parser cannot read it: Error on line 11"):
        report([CASES / "garbled.lib"], sta)


def test_liberty_that_only_opensta_rejects_fails(sta):
    with pytest.raises(ArcReportError, match="OpenSTA cannot read it: Error: 1141 unnamed.lib "
                                             "line 4, library missing name"):
        report([CASES / "unnamed.lib"], sta)


def test_missing_liberty_fails(sta, tmp_path):
    with pytest.raises(ArcReportError, match="Liberty file not found"):
        report([CASES / "clean.lib", tmp_path / "none.lib"], sta)


def test_crashing_sta_fails(sta):
    with pytest.raises(ArcReportError, match="sta crashed with signal"):
        report([CASES / "crash.lib"], sta)


def test_missing_sta_fails(tmp_path, capsys):
    assert main(["--out", str(tmp_path / "arcs.txt"), "--sta", str(tmp_path / "sta"),
                 str(CASES / "clean.lib")]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (tmp_path / "arcs.txt").exists()


def test_sta_time_out_fails(tmp_path):
    stalled = tmp_path / "sta"
    stalled.write_text("#!/bin/sh\n"
                       "[ \"$1\" = -version ] && { echo 3.1.0; exit 0; }\n"
                       "exec sleep 30\n")
    stalled.chmod(0o755)
    with pytest.raises(ArcReportError, match="sta timed out after 1 s"):
        report([CASES / "clean.lib"], str(stalled), timeout=1)


def test_conditions_compare_by_value():
    assert same_condition("!B&IQ", "!B*IQ")
    assert same_condition("A & !IQ", "!IQ A")
    assert not same_condition("!B&IQ", "B*IQ")
    assert not same_condition("", "B")
