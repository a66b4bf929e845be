"""Writes the retention bench's cases: python3 tests/cases/retention/write_cases.py.

bench/ is a whole run folder of made-up straight-line waveforms at 1.2 V for ub_dc2_1 and
ub_dor2_1, with the deck's input edges and round pauses, and each other .txt file replaces its
waveform file. no_keeper() gives
the extracted ub_dc2_1 without its keeper for the tests, from build/extracted/ub_dc2_1.spice.
"""
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
EXTRACTED = ROOT / "build/extracted/ub_dc2_1.spice"

VDD = 1.2
CELL = "ub_dc2_1"
STATES = ("z1_a1_b0", "z1_a0_b1", "z0_a1_b0", "z0_a0_b1")
DOR2 = "ub_dor2_1"
DOR2_STATES = ("z0_a0_b0_en0", "z1_a1_b0_en0", "z0_a0_b0_en1", "z1_a0_b0_en1")
CELLS = {CELL: STATES, DOR2: DOR2_STATES}

# the deck's timing: one 290 ps edge per 2 ns slot from 1 ns, a 20 ms window and 100 us more
EDGE = 290e-12
LEAD = 1e-9
SLOT = 2e-9
STOP = 20e-3 + 100e-6
Z_DELAY = 200e-12
Z_EDGE = 200e-12

# the stalled token's pulse on A at tt, 100.8 ps wide on 31 ps edges
PULSE = 100.794e-12
PULSE_EDGE = 18.6e-12 / 0.6

# A departure crosses the 10 percent band exactly at the pause, on a ramp 2 us long.
RAMP = 1e-6
BAND = 0.1 * VDD

# Every copy runs a whole handshake in slots 0 to 3, then enters its state. "a^" is the pulse on A.
CYCLE = {CELL: ("a+", "b+", "a-", "b-"), DOR2: ("en+", "b+", "en-", "b-")}
ENTRIES = {"z1_a1_b0": ("a+", "b+", "b-"), "z1_a0_b1": ("b+", "a+", "a-"), "z0_a1_b0": ("a+",), "z0_a0_b1": ("b+",),
           "z0_a0_b0_en0": (), "z1_a1_b0_en0": ("en+", "a+", "en-"), "z0_a0_b0_en1": ("en+",),
           "z1_a0_b0_en1": ("en+", "a^")}
PINS = {CELL: ("a", "b"), DOR2: ("a", "b", "en")}


def next_z(cell, levels, z):
    """Z after a move: a C-element, or Z' = EN (Z + A + B) + !EN Z (A + B)."""
    if cell == CELL:
        return 1 if levels["a"] and levels["b"] else 0 if not levels["a"] and not levels["b"] else z
    either = levels["a"] or levels["b"]
    return int(bool(z or either)) if levels["en"] else int(bool(z and either))


def cell_of(name):
    return next(cell for cell, states in CELLS.items() if name in states)

# keeper devices of the extracted netlist, PMOS W/L 0.30/0.50 and NMOS 0.30/1.00
KEEPER = {"sg13_lv_pmos": ("0.3u", "0.5u"), "sg13_lv_nmos": ("0.3u", "1u")}


def value(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def last_edge(state):
    """Half-VDD crossing of the state's last input edge."""
    moves = CYCLE[cell_of(state)] + ENTRIES[state]
    begin = LEAD + (len(moves) - 1) * SLOT
    return begin + PULSE + PULSE_EDGE / 2 if moves[-1] == "a^" else begin + EDGE / 2


def state(name, pause=None, sag=None, set_fails=False, frozen=False, wobble=None):
    """Points of each input and Z for one copy.

    PAUSE: Z leaves its level by the band that long after the last input edge. SAG: Z moves by
    that share of VDD at 5 ms and stays there. SET_FAILS: Z never rises. FROZEN: no input moves.
    WOBBLE: (pin, level) that the pin dips to for 1 us at 10 ms.
    """
    cell = cell_of(name)
    moves = CYCLE[cell] + ENTRIES[name]
    levels = {pin: 0 for pin in PINS[cell]}
    z = 0
    points = {pin: [(0.0, 0.0)] for pin in PINS[cell] + ("z",)}
    for slot, move in enumerate(moves):
        pin, rising = move[:-1], move[-1] != "-"
        begin = LEAD + slot * SLOT
        if not frozen:
            points[pin] += [(begin, levels[pin] * VDD), (begin + EDGE, VDD if rising else 0.0)]
            if move == "a^":
                points[pin][-1] = (begin + PULSE_EDGE, VDD)
                points[pin] += [(begin + PULSE, VDD), (begin + PULSE + PULSE_EDGE, 0.0)]
        levels[pin] = int(rising)
        new = next_z(cell, levels, z)
        if move == "a^":
            levels[pin] = 0
        if set_fails:
            new = 0
        if new != z and not frozen:
            points["z"] += [(begin + EDGE / 2 + Z_DELAY, z * VDD), (begin + EDGE / 2 + Z_DELAY + Z_EDGE, new * VDD)]
        z = new

    held = z * VDD
    away = -1 if z else 1
    start = last_edge(name)
    if pause is not None:
        points["z"] += [(start + pause - RAMP, held), (start + pause + RAMP, held + away * 2 * BAND)]
    if sag is not None:
        points["z"] += [(start + 5e-3, held), (start + 5e-3 + RAMP, held + away * sag * VDD)]
    if wobble is not None:
        pin, level = wobble
        points[pin] += [(start + 10e-3, levels[pin] * VDD), (start + 10e-3 + RAMP / 2, level),
                        (start + 10e-3 + RAMP, levels[pin] * VDD)]
    return points


def write(path, copies, stop=STOP, dropped=()):
    """copies: {state: points}, written as wrdata does with one time column and vector names."""
    names = [(cell, name, pin) for cell, states in CELLS.items() for name in states for pin in PINS[cell] + ("z",)
             if f"v({pin}_{cell}_{name})" not in dropped]
    times = sorted({0.0, stop} | {time for _, pin_points in copies.items() for points in pin_points.values()
                                  for time, _ in points if 0.0 < time < stop})
    lines = [" ".join(f"{column:<30}" for column in ["time"] + [f"v({pin}_{cell}_{name})" for cell, name, pin in names])]
    for time in times:
        row = [time] + [value(copies[name][pin], time) for _, name, pin in names]
        lines.append(" ".join(f"{number:.15e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def waves(path, changes=None, **options):
    copies = {name: state(name, **(changes or {}).get(name, {})) for states in CELLS.values() for name in states}
    write(path, copies, **options)


def runs_file(folder):
    lines = [f"vdd {VDD}", "cell state file"] + [f"{cell} {name} retention_waves.txt"
                                                 for cell, states in CELLS.items() for name in states]
    (folder / "retention_runs.txt").write_text("\n".join(lines) + "\n")


def no_keeper():
    """The extracted netlist less its two keeper devices, found by type and W/L."""
    lines = EXTRACTED.read_text().splitlines()
    kept, dropped = [], []
    # the extractor's title line gives way to this file's own
    for line in lines[1:] if lines[0].startswith("*") else lines:
        fields = line.split()
        sizes = dict(re.findall(r"\b([wl])=(\S+)", line))
        if line[:1] in "Xx" and len(fields) > 5 and KEEPER.get(fields[5]) == (sizes.get("w"), sizes.get("l")):
            dropped.append(fields[0])
        else:
            kept.append(line)
    if len(dropped) != 2:
        raise SystemExit(f"{EXTRACTED} has {len(dropped)} devices of the keeper's sizes, not 2")
    first = (f"* ub_dc2_1 with its keeper deleted, a test input: build/extracted/ub_dc2_1.spice less "
             f"{dropped[0]} and {dropped[1]}, the devices at W/L 0.30/0.50 (PMOS) and 0.30/1.00 (NMOS)")
    return "\n".join([first] + kept) + "\n"


def main():
    bench = HERE / "bench"
    bench.mkdir(exist_ok=True)
    runs_file(bench)
    # z1_a1_b0 lost after 2 ms, z1_a0_b1 after 3 ms, z0_a0_b1's Z rising after 5 ms, and
    # ub_dor2_1's stalled token lost after 12 ms and z0_a0_b0_en0's Z rising after 15 ms
    waves(bench / "retention_waves.txt", {"z1_a1_b0": {"pause": 2e-3}, "z1_a0_b1": {"pause": 3e-3},
                                          "z0_a0_b1": {"pause": 5e-3}, "z1_a0_b0_en1": {"pause": 12e-3},
                                          "z0_a0_b0_en0": {"pause": 15e-3}})

    # the least pause in the last column, and the same two pauses the other way round
    waves(HERE / "least_last.txt", {"z1_a0_b1": {"pause": 4e-3}, "z0_a0_b1": {"pause": 1.5e-3}})
    waves(HERE / "least_first.txt", {"z1_a1_b0": {"pause": 1.5e-3}, "z0_a0_b1": {"pause": 4e-3}})
    waves(HERE / "all_held.txt")
    # Z sags by just under and just over 10 percent of VDD
    waves(HERE / "sag_under.txt", {"z1_a0_b1": {"sag": 0.099}})
    waves(HERE / "sag_over.txt", {"z1_a0_b1": {"sag": 0.101}})
    # Z lost 1 us before and 1 us after the window closes
    waves(HERE / "lost_inside.txt", {"z1_a1_b0": {"pause": 20e-3 - 1e-6}})
    waves(HERE / "lost_outside.txt", {"z1_a1_b0": {"pause": 20e-3 + 1e-6}})

    # states that were never entered, or not held
    waves(HERE / "z_not_set.txt", {"z1_a1_b0": {"set_fails": True}})
    waves(HERE / "no_moves.txt", {"z0_a1_b0": {"frozen": True}})
    waves(HERE / "input_not_held.txt", {"z0_a0_b1": {"wobble": ("b", 0.9)}})
    waves(HERE / "no_column.txt", dropped=(f"v(z_{CELL}_z1_a0_b1)",))
    waves(HERE / "short_run.txt", stop=19e-3)

    # ub_dor2_1: the least pause in its first and in its last column, just past the band on
    # the stalled token, a pulse too short to set Z, EN not held, and a column missing
    waves(HERE / "dor2_least_first.txt", {"z0_a0_b0_en0": {"pause": 3e-3}, "z1_a0_b0_en1": {"pause": 7e-3}})
    waves(HERE / "dor2_least_last.txt", {"z0_a0_b0_en0": {"pause": 7e-3}, "z1_a0_b0_en1": {"pause": 3e-3}})
    waves(HERE / "dor2_sag_under.txt", {"z1_a0_b0_en1": {"sag": 0.099}})
    waves(HERE / "dor2_sag_over.txt", {"z1_a0_b0_en1": {"sag": 0.101}})
    waves(HERE / "dor2_token_not_set.txt", {"z1_a0_b0_en1": {"set_fails": True}})
    waves(HERE / "dor2_en_not_held.txt", {"z1_a1_b0_en0": {"wobble": ("en", 0.2)}})
    waves(HERE / "dor2_no_column.txt", dropped=(f"v(en_{DOR2}_z0_a0_b0_en1)",))

    # a letter O for a zero, and an empty file
    lines = (bench / "retention_waves.txt").read_text().splitlines()
    lines[6] = lines[6].replace("0e+00", "Oe+00", 1)
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")
    (HERE / "empty.txt").write_text("")



if __name__ == "__main__":
    main()
