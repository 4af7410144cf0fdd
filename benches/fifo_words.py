"""Words through the FIFO bench"""

import argparse
import math
import os
import sys
from pathlib import Path

# the deck's producer holds the same sequence
WORDS = (0x5, 0xA, 0x0, 0xF, 0x3, 0xC, 0x6, 0x9, 0x1, 0xE, 0x4, 0xB)
BITS = 4
SIGNALS = ("fifo_reset_b", "in_req", "in_ack", "out_req", "out_ack",
           *(f"in_data_{bit}" for bit in range(BITS)), *(f"out_data_{bit}" for bit in range(BITS)))
RAIL = 0.1
STEADY_FROM = 4
WAVES = "fifo.txt"


class WordsError(RuntimeError):
    pass


def read_waves(path):
    """{signal: (times, values)} from a wrdata file with one time column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise WordsError(f"{path} not found")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WordsError(f"{path} is empty")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WordsError(f"{path}: the first line names no time column")
    missing = [signal for signal in SIGNALS if signal not in names]
    if missing:
        raise WordsError(f"{path}: no column for {', '.join(missing)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise WordsError(f"{path}:{number}: {len(fields)} columns, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WordsError(f"{path}:{number}: a value is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WordsError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2:
        raise WordsError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WordsError(f"{path}: time does not rise from point to point")
    return {name: (times, column) for name, column in zip(names, columns) if name in SIGNALS}


def level_at(wave, time):
    times, values = wave
    if not times[0] <= time <= times[-1]:
        raise WordsError(f"{time:.4g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def edges(wave, vdd):
    """(times of full swings at half the supply, count of swings that turned back short of the other rail)."""
    times, values = wave
    low, high, middle = RAIL * vdd, (1 - RAIL) * vdd, vdd / 2
    state = None
    found, runts, crossing = [], 0, None
    for index, value in enumerate(values):
        before = values[index - 1] if index else value
        if before < middle <= value or before > middle >= value:
            share = (middle - before) / (value - before)
            crossing = times[index - 1] + share * (times[index] - times[index - 1])
        if value <= low or value >= high:
            now = value >= high
            if state is not None and now != state:
                found.append(crossing)
            elif state is not None and crossing is not None:
                runts += 1
            state, crossing = now, None
    return found, runts


def word_at(waves, prefix, time, vdd):
    """The word on a bus at a time, or None where a bit is not within RAIL of a rail."""
    word = 0
    for bit in range(BITS):
        level = level_at(waves[f"{prefix}_{bit}"], time) / vdd
        if RAIL < level < 1 - RAIL:
            return None
        word |= (level >= 1 - RAIL) << bit
    return word


def align(sent, received):
    """Fewest (lost, repeated, changed) words that turn the sent sequence into the received one."""
    rows, columns = len(sent) + 1, len(received) + 1
    cost = [[(0, 0, 0)] * columns for _ in range(rows)]
    for row in range(1, rows):
        cost[row][0] = (row, 0, 0)
    for column in range(1, columns):
        cost[0][column] = (0, column, 0)
    for row in range(1, rows):
        for column in range(1, columns):
            lost, repeated, changed = cost[row - 1][column]
            options = [(lost + 1, repeated, changed)]
            lost, repeated, changed = cost[row][column - 1]
            options.append((lost, repeated + 1, changed))
            lost, repeated, changed = cost[row - 1][column - 1]
            same = sent[row - 1] == received[column - 1]
            options.append((lost, repeated, changed + (not same)))
            cost[row][column] = min(options, key=lambda counts: (sum(counts), counts))
    return cost[-1][-1]


def show(words):
    return " ".join("?" if word is None else f"{word:x}" for word in words)


def judge(waves, vdd, say=print):
    """Figures of one run: errors, and cycle_ps and latency_ps where every word arrived."""
    requests, request_runts = edges(waves["in_req"], vdd)
    if not requests:
        raise WordsError("in_req never moves, so the producer sent nothing")
    if request_runts:
        raise WordsError(f"in_req turned back short of a rail {request_runts} times")

    # The producer changes in_data just before each request, so read each word halfway to the next.
    end = waves["in_req"][0][-1]
    sent = [word_at(waves, "in_data", (time + after) / 2, vdd) for time, after in zip(requests, requests[1:] + [end])]
    if sent != list(WORDS[:len(sent)]):
        raise WordsError(f"the producer sent {show(sent)}, which does not start the sequence {show(WORDS)}")
    say(f"fifo_words: producer sent {len(sent)} of {len(WORDS)} words: {show(sent)}")

    # read each word at its out_req edge, where the consumer acknowledges
    arrivals, runts = edges(waves["out_req"], vdd)
    received = [word_at(waves, "out_data", time, vdd) for time in arrivals]
    say(f"fifo_words: consumer read {len(received)} words: {show(received) or 'none'}")
    lost, repeated, changed = align(WORDS, received)
    say(f"fifo_words: {lost} lost, {repeated} repeated, {changed} changed, {runts} out_req runts")
    figures = {"errors": lost + repeated + changed + runts}
    if len(arrivals) == len(WORDS) and len(arrivals) > STEADY_FROM:
        steady = arrivals[STEADY_FROM - 1:]
        figures["cycle_ps"] = 1e12 * (steady[-1] - steady[0]) / (len(steady) - 1)
        figures["latency_ps"] = 1e12 * (arrivals[0] - requests[0])
        say(f"fifo_words: cycle over out_req edges {STEADY_FROM} to {len(arrivals)}, "
            "latency from the first in_req edge to the first out_req edge")
    else:
        say("fifo_words: no cycle or latency, because not every word arrived")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the words of the fifo bench.")
    parser.add_argument("waves", nargs="?", type=Path)
    parser.add_argument("--vdd", type=float)
    arguments = parser.parse_args(argv)
    waves = arguments.waves or Path(os.environ.get("SIGNOFF_DIR", ".")) / WAVES
    try:
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("fifo_words: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        print(f"fifo_words: reading {waves}")
        figures = judge(read_waves(waves), vdd)
    except WordsError as error:
        print(f"fifo_words: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
