# FIFO bench post-processing tests
import importlib.util
import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "fifo"
spec = importlib.util.spec_from_file_location("fifo_words", BENCHES / "fifo_words.py")
fifo_words = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fifo_words)

WORDS = list(fifo_words.WORDS)
VDD = 1.2
STEP = 5e-12
RAMP = 40e-12
PERIOD = 1e-9


def ramped(changes, time):
    """Level at a time of a wave that ramps linearly to each (start, level) in turn."""
    level = changes[0][1]
    for start, target in changes[1:]:
        if time <= start:
            break
        share = min(1.0, (time - start) / RAMP)
        level = level + share * (target - level)
    return level


def toggles(count, first):
    return [(0.0, 0.0)] + [(first + index * PERIOD, VDD * ((index + 1) % 2)) for index in range(count)]


def bus(words, first, lead):
    """Per bit, changes that put each word on the bus 'lead' before its edge; None is half the supply."""
    bits = []
    for bit in range(4):
        changes = [(0.0, 0.0)]
        for index, word in enumerate(words):
            level = VDD / 2 if word is None else VDD * (word >> bit & 1)
            changes.append((first + index * PERIOD - lead, level))
        bits.append(changes)
    return bits


def write_waves(path, received, sent=WORDS, runt_at=None):
    """A wrdata file of an ideal handshake: words sent from 1 ns and read from 3 ns, one a ns."""
    end = 4e-9 + max(len(sent), len(received)) * PERIOD
    in_req = toggles(len(sent), 1e-9)
    out_req = toggles(len(received), 3e-9)
    if runt_at is not None:
        level = out_req[-1][1]
        out_req = sorted(out_req + [(runt_at, VDD / 2), (runt_at + RAMP, level)], key=lambda change: change[0])
    waves = {"fifo_reset_b": [(0.0, VDD)], "in_req": in_req, "in_ack": toggles(len(sent), 1.5e-9),
             "out_req": out_req, "out_ack": out_req}
    waves |= {f"in_data_{bit}": changes for bit, changes in enumerate(bus(sent, 1e-9, 0.1e-9))}
    waves |= {f"out_data_{bit}": changes for bit, changes in enumerate(bus(received, 3e-9, 0.2e-9))}
    names = list(fifo_words.SIGNALS)
    lines = [" time " + " ".join(f"v({name})" for name in names)]
    for point in range(int(end / STEP) + 1):
        time = point * STEP
        lines.append(" ".join(f"{value:.8e}" for value in [time] + [ramped(waves[name], time) for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return path


def judge(path):
    return fifo_words.judge(fifo_words.read_waves(path), VDD, say=lambda text: None)


# the sequence
def test_sequence_rules():
    assert len(WORDS) == 12 and len(set(WORDS)) == 12
    assert {0x0, 0xF, 0x5, 0xA} <= set(WORDS)
    assert all(before != after for before, after in zip(WORDS, WORDS[1:]))
    for bit in range(4):
        levels = [word >> bit & 1 for word in WORDS]
        assert (0, 1) in zip(levels, levels[1:]) and (1, 0) in zip(levels, levels[1:])


def pwl_level(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    raise AssertionError(f"{x} is outside the table")


def deck_tables():
    text = (BENCHES / "fifo.sp").read_text().replace("\n+", " ")
    tables = {}
    for name, body in re.findall(r"^b(in_data_\d|in_req) \S+ 0 v = \{vdd\} \* pwl\(v\(sent\)(?: \+ v\(start\))?,([^)]*)\)",
                                 text, re.M):
        numbers = [float(value) for value in body.replace(",", " ").split()]
        tables[name] = list(zip(numbers[::2], numbers[1::2]))
    return tables


def test_deck_producer_sends_the_sequence():
    tables = deck_tables()
    assert sorted(tables) == ["in_data_0", "in_data_1", "in_data_2", "in_data_3", "in_req"]
    for count, word in enumerate(WORDS):
        assert sum(round(pwl_level(tables[f"in_data_{bit}"], count)) << bit for bit in range(4)) == word

    # the request level is the parity of the requests made, twelve at most
    levels = [round(pwl_level(tables["in_req"], requests)) for requests in range(16)]
    assert levels == [count % 2 if count <= 12 else 0 for count in range(16)]

    # each word is on the bus before its request
    data_steps = {x for bit in range(4) for x, _ in tables[f"in_data_{bit}"][1:-1]}
    request_steps = [x - 1 for x, _ in tables["in_req"][1:-1]]
    assert max(data_steps) < max(request_steps)
    for step in range(1, 12):
        assert max(x for x in data_steps if step - 1 < x < step) < min(x for x in request_steps if step - 1 < x < step)


# judging
def test_clean_run(tmp_path):
    figures = judge(write_waves(tmp_path / "fifo.txt", WORDS))
    assert figures["errors"] == 0
    assert figures["cycle_ps"] == pytest.approx(1000, abs=0.5)
    assert figures["latency_ps"] == pytest.approx(2000, abs=0.5)


@pytest.mark.parametrize("place", [0, 5, 11])
def test_lost_word_fails(tmp_path, place):
    received = WORDS[:place] + WORDS[place + 1:]
    figures = judge(write_waves(tmp_path / "fifo.txt", received))
    assert figures["errors"] == 1
    assert "cycle_ps" not in figures


@pytest.mark.parametrize("place", [0, 5, 11])
def test_repeated_word_fails(tmp_path, place):
    received = WORDS[:place + 1] + WORDS[place:]
    assert judge(write_waves(tmp_path / "fifo.txt", received))["errors"] == 1


@pytest.mark.parametrize("bit", [0, 3])
def test_changed_word_fails(tmp_path, bit):
    received = list(WORDS)
    received[6] ^= 1 << bit
    assert judge(write_waves(tmp_path / "fifo.txt", received))["errors"] == 1


def test_bit_off_the_rails_fails(tmp_path):
    received = list(WORDS)
    received[4] = None
    assert judge(write_waves(tmp_path / "fifo.txt", received))["errors"] == 1


def test_two_errors_in_either_order(tmp_path):
    lost_then_repeated = WORDS[:2] + WORDS[3:8] + [WORDS[7]] + WORDS[8:]
    repeated_then_lost = WORDS[:3] + [WORDS[2]] + WORDS[3:8] + WORDS[9:]
    assert judge(write_waves(tmp_path / "first.txt", lost_then_repeated))["errors"] == 2
    assert judge(write_waves(tmp_path / "second.txt", repeated_then_lost))["errors"] == 2


def test_out_req_runt_fails(tmp_path):
    figures = judge(write_waves(tmp_path / "fifo.txt", WORDS, runt_at=3.5e-9))
    assert figures["errors"] == 1


def test_producer_off_the_sequence_stops(tmp_path):
    sent = WORDS[:3] + [WORDS[4]]
    with pytest.raises(fifo_words.WordsError, match="does not start the sequence"):
        judge(write_waves(tmp_path / "fifo.txt", WORDS[:4], sent=sent))


def test_short_run_is_judged_on_what_was_sent(tmp_path):
    figures = judge(write_waves(tmp_path / "fifo.txt", WORDS[:7], sent=WORDS[:7]))
    assert figures["errors"] == 5


# unreadable results
def garbled(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("name, make, reason", [
    ("missing", lambda path: path, "not found"),
    ("empty", lambda path: garbled(path, ""), "is empty"),
    ("no_header", lambda path: garbled(path, "0 1 2\n"), "names no time column"),
    ("cut", lambda path: garbled(path, (CASES / "cut.txt").read_text()), "columns, not"),
    ("word", lambda path: garbled(path, (CASES / "not_a_number.txt").read_text()), "not a number"),
    ("column", lambda path: garbled(path, (CASES / "no_out_req.txt").read_text()), "no column for out_req"),
])
def test_unreadable_waves_fail(tmp_path, capsys, name, make, reason):
    path = make(tmp_path / f"{name}.txt")
    assert fifo_words.main([str(path), "--vdd", str(VDD)]) == 1
    assert reason in capsys.readouterr().err


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert fifo_words.main([str(write_waves(tmp_path / "fifo.txt", WORDS))]) == 1
    assert "no supply given" in capsys.readouterr().err


def test_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write_waves(tmp_path / "fifo.txt", WORDS)
    assert fifo_words.main([]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^errors = 0$", out, re.M)
    assert re.search(r"^cycle_ps = 1000(\.\d+)?$", out, re.M)
