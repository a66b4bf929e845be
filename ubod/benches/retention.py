"""Retention bench: how long each kept or floating state of a cell holds Z while the handshake pauses."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .waves import BenchError, parse_number, post_script, read_waves, text_lines

RUNS_FILE = "retention_runs.txt"
HEADER = "cell state file"

# The window and threshold: a state holds while Z stays within 10 percent of VDD of the
# level it reached 5 ns after the state's last input edge, and no pause counts past 20 ms.
WINDOW_S = 20e-3
SETTLE_S = 5e-9
MOVED = 0.1

# Each cell and the states in which it leaves a node kept or floating, as benches/retention.sp
# names them: Z's level, then each input's. ub_dor2_1's last state is the stalled token.
CELLS = {
    "ub_dc2_1": ("z1_a1_b0", "z1_a0_b1", "z0_a1_b0", "z0_a0_b1"),
    "ub_dor2_1": ("z0_a0_b0_en0", "z1_a1_b0_en0", "z0_a0_b0_en1", "z1_a0_b0_en1"),
}


@dataclass(frozen=True)
class Run:
    cell: str
    state: str
    file: str


@dataclass(frozen=True)
class Result:
    cell: str
    state: str
    start_s: float
    pause_s: float
    held: bool
    z_start_v: float
    z_end_v: float


def levels(state):
    """{'z': 1, 'a': 0, 'b': 1} for the state z1_a0_b1: Z first, then each input."""
    parts = state.split("_")
    found = {}
    for part in parts:
        match = re.fullmatch(r"([a-z]+)([01])", part)
        if not match or match.group(1) in found:
            raise BenchError(f"state name {state!r} is not Z's level followed by each input's")
        found[match.group(1)] = int(match.group(2))
    if parts[0][:-1] != "z" or len(found) < 2:
        raise BenchError(f"state name {state!r} is not Z's level followed by each input's")
    return found


def describe(state):
    """'Z high with A high and B low' for z1_a1_b0."""
    words = {0: "low", 1: "high"}
    found = levels(state)
    inputs = [f"{pin.upper()} {words[level]}" for pin, level in found.items() if pin != "z"]
    return f"Z {words[found['z']]} with {', '.join(inputs[:-1])} and {inputs[-1]}"


# What the deck wrote


def read_runs(path, cells=CELLS):
    """VDD and the listed runs, one for every state of every cell in CELLS."""
    lines = text_lines(path)
    fields = lines[0].split()
    if len(fields) != 2 or fields[0] != "vdd":
        raise BenchError(f"{path} starts with {lines[0]!r}, not 'vdd VALUE'")
    vdd = parse_number(fields[1], "vdd")
    if vdd <= 0:
        raise BenchError(f"vdd {vdd} is not positive")
    if len(lines) < 2 or lines[1].split() != HEADER.split():
        raise BenchError(f"{path} has no column line {HEADER!r}")

    runs = {}
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != len(HEADER.split()):
            raise BenchError(f"{where} has {len(fields)} fields, not {len(HEADER.split())}: {line!r}")
        cell, state, file = fields
        if cell not in cells:
            raise BenchError(f"{where} names cell {cell!r}")
        if state not in cells[cell]:
            raise BenchError(f"{where} names state {state!r}, which {cell} does not have")
        if Path(file).name != file:
            raise BenchError(f"{where} names file {file!r} outside the run folder")
        if (cell, state) in runs:
            raise BenchError(f"{where} repeats {cell} {state}")
        runs[cell, state] = Run(cell, state, file)

    for cell, states in cells.items():
        for state in states:
            if (cell, state) not in runs:
                raise BenchError(f"{cell} {state} never ran: {path} does not list it")
    return vdd, list(runs.values())


def columns(run):
    """Waveform columns of the run's inputs and Z, by pin."""
    return {pin: f"v({pin}_{run.cell}_{run.state})" for pin in levels(run.state)}


# Pauses

def value_at(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"time {moment:g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def last_edge(times, values, level):
    """Time of the last crossing of LEVEL, interpolated, or None."""
    found = None
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) or (before >= 0 > after):
            found = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    return found


def first_departure(times, values, reference, band, after):
    """First time from AFTER on at which VALUES lie BAND or more from REFERENCE, interpolated, or None.

    VALUES must stand at REFERENCE at AFTER.
    """
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        value = values[index]
        if abs(value - reference) < band:
            continue
        if times[index - 1] < after:
            earlier, before = after, reference
        else:
            earlier, before = times[index - 1], values[index - 1]
        level = reference + band if value > reference else reference - band
        return earlier + (times[index] - earlier) * (level - before) / (value - before)
    return None


def judge(run, times, waves, vdd, window_s=WINDOW_S):
    """The run's pause: from its last input edge until Z leaves its held level, at most the window."""
    what = f"{run.cell} {run.state}"
    names = columns(run)
    wanted = levels(run.state)
    edges = [last_edge(times, waves[names[pin]], vdd / 2) for pin in wanted if pin != "z"]
    edges = [edge for edge in edges if edge is not None]
    if not edges:
        raise BenchError(f"{what} never entered its state: no input moved")
    start = max(edges)
    settled = start + SETTLE_S
    stop = start + window_s
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{what}: the run ends at {times[-1] * 1e3:.6g} ms, before the window closes at "
                         f"{stop * 1e3:.6g} ms")

    band = MOVED * vdd
    for pin, level in wanted.items():
        if pin == "z":
            continue
        held = [value for time, value in zip(times, waves[names[pin]]) if time >= settled]
        if any(abs(value - level * vdd) >= band for value in held):
            raise BenchError(f"{what}: {pin.upper()} is not held at {level * vdd:g} V through the window")
    z = waves[names["z"]]
    reference = value_at(times, z, settled)
    if abs(reference - wanted["z"] * vdd) >= band:
        raise BenchError(f"{what} never entered its state: Z stands at {reference:.4g} V "
                         f"{SETTLE_S * 1e9:g} ns after the last input edge")
    # Z must have stood at its other level before the entry, or the state was not reached by a handshake
    other = (1 - wanted["z"]) * vdd
    if not any(abs(value - other) < band for time, value in zip(times, z) if time < start):
        raise BenchError(f"{what} never entered its state through a handshake: Z does not stand at "
                         f"{other:g} V at any time before the last input edge")

    moved = first_departure(times, z, reference, band, settled)
    if moved is None or moved >= stop:
        return Result(run.cell, run.state, start, window_s, True, reference, value_at(times, z, stop))
    return Result(run.cell, run.state, start, moved - start, False, reference, value_at(times, z, moved))


def judge_runs(folder, vdd, runs, window_s=WINDOW_S):
    """A Result for every run, reading each waveform file once."""
    by_file = {}
    for run in runs:
        by_file.setdefault(run.file, []).append(run)
    results = []
    for file, listed in by_file.items():
        names = [name for run in listed for name in columns(run).values()]
        times, waves = read_waves(Path(folder) / file, names)
        results += [judge(run, times, waves, vdd, window_s) for run in listed]
    return results


def least(results):
    """The result with the shortest pause, the first listed among equals."""
    if not results:
        raise BenchError("no states to compare")
    return min(results, key=lambda result: result.pause_s)


# Report

def _duration(seconds):
    if seconds >= 1e-3:
        return f"{seconds * 1e3:.4g} ms"
    if seconds >= 1e-6:
        return f"{seconds * 1e6:.4g} us"
    return f"{seconds * 1e9:.4g} ns"


def report(folder, cells=CELLS, window_s=WINDOW_S):
    vdd, runs = read_runs(Path(folder) / RUNS_FILE, cells)
    results = judge_runs(folder, vdd, runs, window_s)
    lines = []
    for cell in cells:
        own = [result for result in results if result.cell == cell]
        found = least(own)
        lines.append(f"{cell}_pause_ms = {found.pause_s * 1e3:.6f}")
        if all(result.held for result in own):
            lines.append(f"retention: every state of {cell} held Z for the whole {_duration(window_s)} window, "
                         f"so the figure is the window's length and not a measured pause")
        ties = [result.state for result in own if result is not found and result.pause_s == found.pause_s]
        lines.append(f"retention: {cell}'s least pause comes from {found.state}, {describe(found.state)}"
                     + (f", tied with {', '.join(ties)}" if ties else ""))
        for result in own:
            if result.held:
                outcome = f"held Z within {MOVED:.0%} of VDD for the whole window, ending at {result.z_end_v:.4f} V"
            else:
                outcome = (f"held Z for {_duration(result.pause_s)}, then Z left {result.z_start_v:.4f} V "
                           f"by {MOVED:.0%} of VDD")
            lines.append(f"retention: {cell} {result.state} ({describe(result.state)}) {outcome}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return post_script(argv, "retention", report)


if __name__ == "__main__":
    sys.exit(main())
