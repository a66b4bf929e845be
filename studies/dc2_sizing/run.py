"""ub_dc2_1 sizing: run the decks on the schematic and report function, delays, retention and leakage."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent

# the shared figure reader sits one folder up
sys.path.insert(0, str(HERE.parent))
import figures as shared_figures  # noqa: E402
from figures import StudyError, need  # noqa: E402
REPOSITORY = HERE.parents[1]
SCHEMATIC = REPOSITORY / "cells/ub_dc2_1/ub_dc2_1.cdl"

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
CELL = "ub_dc2_1"
PORTS = ["A", "B", "Z", "VDD", "VSS"]

# model section, supply and temperature of each corner
CORNERS = {
    "tt_1p20V_27C": ("mos_tt", 1.20, 27),
    "ss_1p08V_125C": ("mos_ss", 1.08, 125),
    "ff_1p32V_125C": ("mos_ff", 1.32, 125),
}

# The characteriser's 174 ps slew (20 to 80 percent) is a 290 ps ramp from rail to rail.
LOAD_FF = 39
EDGE_PS = 290
PERIOD_NS = 3

# the retention window, and the largest step once the inputs are still
HOLD_MS = 20
HOLD_STEP_US = 20

# Z must be within this share of VDD of its rail, and a pause ends when Z has moved by it
RAIL_SHARE = 0.1
SETTLE_NS = 5

# the second, fine retention run on the keeper-deleted cell, and how far the two may disagree
FINE_CORNER = "ff_1p32V_125C"
FINE_WINDOW_US = 5
FINE_STEP_NS = 1
FINE_AGREEMENT = 0.05
# the second delay measurement and the leakage operating points against the long hold
ARC_CORNER = "tt_1p20V_27C"
ARC_AGREEMENT = 0.02
LEAK_AGREEMENT = 0.05

STATES = ("z0_a0_b0", "z0_a1_b0", "z0_a0_b1", "z1_a1_b1", "z1_a1_b0", "z1_a0_b1")
KEPT = ("z0_a1_b0", "z0_a0_b1", "z1_a1_b0", "z1_a0_b1")
ARCS = ("a_rise", "b_rise", "a_fall", "b_fall")

# The glitch search runs where the cell is weakest against noise, on the input that would switch Z,
# with 1 fF on Z, and halves the bracket eight times, to VDD/256. On a finer step Z must then survive
# two such steps below the bracket and fail two steps above it.
GLITCH_CORNER = "ff_1p32V_125C"
GLITCH_NETLISTS = ("healthy", "no_m5", "no_mirror", "no_m4")
GLITCH_HALVINGS = 8
GLITCH_MARGIN_STEPS = 2
GLITCH_STEP_PS = 10
GLITCH_FINE_STEP_PS = 2

# planted fault and the sizes and topologies tried against the cell
FAULT = "keeper_deleted"
FAULT_LOSS_US = 1
VARIANTS = ("single_fingers", "m2_widened", "no_m5", "no_mirror", "no_m4")

PREFIXES = ("leakage", "arcs", "glitch")
NGSPICE_FAILURES = re.compile(
    r"^Error on line|Unable to find definition|no simulations run|incomplete or empty netlist"
    r"|Could not find include file|timestep too small|Transient solution failed|no such vector|unknown parameter",
    re.MULTILINE,
)


def state_levels(state):
    """(Z, A, B) of a state name such as z1_a0_b1."""
    match = re.fullmatch(r"z([01])_a([01])_b([01])", state)
    if not match:
        raise StudyError(f"no state named {state}")
    return tuple(int(level) for level in match.groups())


def c_element(a, b, z):
    return 1 if a and b else 0 if not a and not b else z


def runs():
    """Every (deck, corner, netlist) of the study."""
    listed = []
    for corner in CORNERS:
        listed += [("walk", corner, netlist) for netlist in ("healthy",) + VARIANTS]
        listed += [("leakage", corner, netlist) for netlist in ("healthy",) + VARIANTS]
        listed += [("retention", corner, netlist) for netlist in ("healthy", FAULT)]
    listed.append(("arcs", ARC_CORNER, "healthy"))
    listed.append(("retention_fine", FINE_CORNER, FAULT))
    return listed


# Waveforms written by wrdata

def read_waveforms(text, names):
    """Columns of a wrdata file with a single time scale and vector names, by name."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise StudyError("the waveform file is empty")
    header = [name.lower() for name in lines[0]]
    if header[:1] != ["time"]:
        raise StudyError(f"the waveform file starts {' '.join(lines[0][:3])!r}, not with time")
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise StudyError(f"the waveform file has no {', '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise StudyError(f"waveform line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"waveform line {number} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"waveform line {number} is not finite")
        for name in wanted:
            columns[name].append(values[header.index(name)])
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StudyError("the waveform's time does not run forward")
    return columns


def crossings(times, values, level, after=-math.inf, before=math.inf):
    """(time, rising) of each crossing of LEVEL between AFTER and BEFORE, by linear interpolation."""
    found = []
    for index in range(len(times) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if (low < 0 <= high) or (low >= 0 > high):
            moment = times[index] + (times[index + 1] - times[index]) * (-low) / (high - low)
            if after <= moment < before:
                found.append((moment, high > low))
    return found


def value_at(times, values, moment):
    """VALUES at MOMENT by linear interpolation; the waveform must cover it."""
    if not times[0] <= moment <= times[-1]:
        raise StudyError(f"the waveform does not reach {moment * 1e9:g} ns")
    for index in range(len(times) - 1):
        if times[index] <= moment <= times[index + 1]:
            span = times[index + 1] - times[index]
            share = 0.0 if span == 0 else (moment - times[index]) / span
            return values[index] + share * (values[index + 1] - values[index])
    return values[-1]


def input_moves(wave, supply, a="v(a)", b="v(b)"):
    """Every input move as (time, pin, rising), in time order, from the half-supply crossings."""
    moves = [(moment, pin, rising) for pin, name in (("A", a), ("B", b))
             for moment, rising in crossings(wave["time"], wave[name], supply / 2)]
    return sorted(moves)


# Judges

def judge_walk(wave, supply):
    """Each move's end level against the C-element, its delay if Z switches, its excursion if Z holds."""
    times, z = wave["time"], wave["v(z)"]
    moves = input_moves(wave, supply)
    if not moves:
        raise StudyError("the walk moved no input")
    least_gap = 1e-9
    if any(later[0] - earlier[0] < least_gap for earlier, later in zip(moves, moves[1:])):
        raise StudyError("two input moves come less than 1 ns apart")
    if abs(value_at(times, z, moves[0][0])) > RAIL_SHARE * supply:
        raise StudyError("Z does not start low with A and B low")

    levels = {"A": 0, "B": 0}
    state = 0
    rows = []
    for index, (moment, pin, rising) in enumerate(moves):
        if levels[pin] == int(rising):
            raise StudyError(f"move {index + 1}: {pin} moves to the level it already has")
        before = (levels["A"], levels["B"], state)
        levels[pin] = int(rising)
        expected = c_element(levels["A"], levels["B"], state)
        end = moves[index + 1][0] if index + 1 < len(moves) else times[-1]
        settled = value_at(times, z, end - 10e-12)
        name = f"{pin}{'+' if rising else '-'} from a{before[0]}_b{before[1]}_z{before[2]}"
        window = [value for moment_z, value in zip(times, z) if moment <= moment_z < end]
        foot = [value for moment_z, value in zip(times, wave["v(xcell.n_foot)"]) if moment <= moment_z < end]
        if abs(settled - expected * supply) > RAIL_SHARE * supply:
            raise StudyError(f"move {index + 1}, {name}: Z ends at {settled:.3f} V, expected {expected}")
        row = {"move": index + 1, "name": name, "before": before, "pin": pin, "rising": rising,
               "switches": expected != state, "end_v": settled, "foot_peak_mv": 1e3 * max(foot)}
        if row["switches"]:
            output = crossings(times, z, supply / 2, moment, end)
            if not output:
                raise StudyError(f"move {index + 1}, {name}: Z never crosses half supply")
            row["delay_ps"] = (output[0][0] - moment) * 1e12
        else:
            row["excursion_mv"] = 1e3 * max(abs(value - state * supply) for value in window)
        rows.append(row)
        state = expected

    covered = {(row["before"], row["pin"]) for row in rows}
    every = {((a, b, z), pin) for a in (0, 1) for b in (0, 1) for z in (0, 1)
             if c_element(a, b, z) == z for pin in ("A", "B")}
    if covered != every:
        missing = sorted(every - covered)
        raise StudyError(f"the walk misses {len(missing)} of the twelve moves, first {missing[0]}")
    return rows


def arc_delays(rows):
    """The four arcs from a walk, the slowest where an arc comes more than once."""
    delays = {}
    for row in rows:
        if row["switches"]:
            arc = f"{row['pin'].lower()}_{'rise' if row['rising'] else 'fall'}"
            delays[arc] = max(delays.get(arc, -math.inf), row["delay_ps"])
    if set(delays) != set(ARCS):
        raise StudyError(f"the walk gives arcs {sorted(delays)}, not {list(ARCS)}")
    return delays


def foot_peak(rows):
    return max(rows, key=lambda row: row["foot_peak_mv"])


def worst_excursion(rows):
    holding = [row for row in rows if not row["switches"]]
    if not holding:
        raise StudyError("the walk has no move that holds Z")
    return max(holding, key=lambda row: row["excursion_mv"])


def pause(times, z, start, supply, stop):
    """Seconds from START until Z has moved by RAIL_SHARE of VDD from its level SETTLE_NS later.

    None when Z stays within that until STOP, the end of the window.
    """
    reference_time = start + SETTLE_NS * 1e-9
    reference = value_at(times, z, reference_time)
    if times[-1] < stop * (1 - 1e-6):
        raise StudyError(f"the run ended at {times[-1]:g} s, before its window of {stop:g} s")
    band = RAIL_SHARE * supply
    moved = []
    for level in (reference + band, reference - band):
        found = crossings(times, z, level, reference_time, math.inf)
        if found:
            moved.append(found[0][0])
    if not moved:
        return None
    return min(moved) - start


def judge_retention(wave, supply, stop):
    """Level, pause and end current of each state after its entry sequence."""
    result = {}
    for state in STATES:
        z_level, a_level, b_level = state_levels(state)
        times = wave["time"]
        z = wave[f"v(z_{state})"]
        moves = input_moves(wave, supply, f"v(a_{state})", f"v(b_{state})")
        if not moves:
            raise StudyError(f"{state}: no input moved")
        start = moves[-1][0]
        for pin, level in (("a", a_level), ("b", b_level)):
            held = value_at(times, wave[f"v({pin}_{state})"], start + SETTLE_NS * 1e-9)
            if abs(held - level * supply) > RAIL_SHARE * supply:
                raise StudyError(f"{state}: {pin.upper()} is held at {held:.3f} V")
        settled = value_at(times, z, start + SETTLE_NS * 1e-9)
        result[state] = {
            "settled": abs(settled - z_level * supply) <= RAIL_SHARE * supply,
            "settled_v": settled,
            "pause_s": pause(times, z, start, supply, stop),
            "end_z_v": z[-1],
            "current_na": -wave[f"i(vdd_{state})"][-1] * 1e9,
        }
    return result


def judge_leakage(figures, supply):
    result = {}
    for state in STATES:
        z_level = state_levels(state)[0]
        level = need(figures, f"leakage.{state}.z_v")
        if abs(level - z_level * supply) > RAIL_SHARE * supply:
            raise StudyError(f"leakage {state}: Z sits at {level:.3f} V")
        result[state] = need(figures, f"leakage.{state}.current_na")
    return result


def glitch_levels(state):
    """Deck parameters of a held state: the levels that set it, the levels it holds, the glitch's sign."""
    z_level, a_level, b_level = state_levels(state)
    if state not in KEPT:
        raise StudyError(f"{state} is not a kept state")
    # the low input would set a Z = 0 state, the high input would reset a Z = 1 state
    glitched = ("a" if a_level == 0 else "b") if z_level == 0 else ("a" if a_level == 1 else "b")
    sign = -1 if z_level else 1
    return {
        "a_set": 1 if z_level else a_level, "a_hold": a_level, "a_glitch": sign if glitched == "a" else 0,
        "b_set": 1 if z_level else b_level, "b_hold": b_level, "b_glitch": sign if glitched == "b" else 0,
    }


def survives(figures, supply, state):
    """True when Z stays within RAIL_SHARE of VDD of its rail through the glitch."""
    rail = state_levels(state)[0] * supply
    if abs(need(figures, "glitch.before_v") - rail) > RAIL_SHARE * supply:
        raise StudyError(f"glitch {state}: Z is not at its rail before the glitch")
    worst = max(abs(need(figures, "glitch.highest_v") - rail), abs(need(figures, "glitch.lowest_v") - rail))
    return worst <= RAIL_SHARE * supply


def agree(first, second, share):
    return abs(first - second) <= share * max(abs(first), abs(second))


# Schematic, planted fault and variants

def device_words(lines):
    """Indices and words of the device lines, each with at least drain, gate, source, bulk and model."""
    found = []
    for index, line in enumerate(lines):
        if line[:1] in "Mm":
            words = line.split()
            if len(words) < 6:
                raise StudyError(f"cannot read device line {line!r}")
            found.append((index, words))
    return found


def only(devices, what, count=1):
    if len(devices) != count:
        raise StudyError(f"the schematic has {len(devices)} {what}, expected {count}")
    return devices


def edit(lines, netlist):
    """LINES with the planted fault or variant NETLIST applied."""
    devices = device_words(lines)
    drop = set()
    changed = {}
    if netlist == FAULT:
        keepers = only([(i, w) for i, w in devices if w[1] == "N_DYN" and w[2] == "Z"], "keeper devices", 2)
        if sorted(w[5][-4:] for _, w in keepers) != ["nmos", "pmos"]:
            raise StudyError("the keeper is not one PMOS and one NMOS")
        drop = {i for i, _ in keepers}
    elif netlist == "single_fingers":
        seen = {}
        for index, words in devices:
            key = tuple(words[1:])
            if key in seen:
                drop.add(index)
            seen[key] = index
        if not drop:
            raise StudyError("the schematic has no parallel fingers")
    elif netlist == "m2_widened":
        index, words = only([(i, w) for i, w in devices if w[2] == "N_FOOT"], "mirror devices")[0]
        changed[index] = lines[index] + "\n" + " ".join([words[0] + "_WIDE"] + words[1:])
    elif netlist == "no_m5":
        index, mirror = only([(i, w) for i, w in devices if w[2] == "N_FOOT"], "mirror devices")[0]
        below = only([(i, w) for i, w in devices if w[1] == mirror[3] and w[2] == "B"], "devices under the mirror")
        drop = {below[0][0]}
        changed[index] = " ".join(mirror[:3] + ["VSS"] + mirror[4:])
    elif netlist == "no_m4":
        # a 0 V source in place of the foot keeps N_FOOT, now on VSS, for the decks that probe it
        feet = [(i, w) for i, w in devices if w[1] == "N_FOOT" and w[2] == "VDD" and w[3] == "VSS"]
        if not feet:
            raise StudyError("the schematic has no foot device")
        drop = {i for i, _ in feet[1:]}
        changed[feet[0][0]] = "VM4_SHORT N_FOOT VSS 0"
    elif netlist == "no_mirror":
        mirror = only([(i, w) for i, w in devices if w[2] == "N_FOOT"], "mirror devices")
        below = only([(i, w) for i, w in devices if w[1] == mirror[0][1][3] and w[2] == "B"],
                     "devices under the mirror")
        drop = {mirror[0][0], below[0][0]}
    elif netlist != "healthy":
        raise StudyError(f"no netlist named {netlist}")
    edited = []
    for index, line in enumerate(lines):
        if index in drop:
            continue
        edited.append(changed.get(index, line))
    return "\n".join(edited).splitlines()


def schematic_deck(netlist="healthy", schematic=SCHEMATIC):
    """The CDL with NETLIST's edit, its MOS lines as calls of the kit's device subcircuits."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {schematic}: {error}") from None
    header = [line for line in lines if line.upper().startswith(".SUBCKT")]
    if len(header) != 1 or header[0].split()[1:] != [CELL] + PORTS:
        raise StudyError(f"{schematic} has no {CELL} {' '.join(PORTS)}")
    lines = edit(lines, netlist)
    devices = {index for index, _ in device_words(lines)}
    converted = ["X" + line[1:] if index in devices else line for index, line in enumerate(lines)]
    return "\n".join(converted) + "\n"


def device_count(netlist):
    return sum(1 for line in schematic_deck(netlist).splitlines() if line[:1] == "X")


# Running the decks

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    if not (Path(root) / KIT / MODELS).is_file():
        raise StudyError(f"kit file {MODELS} not found under $PDK_ROOT/{KIT}")
    return Path(root) / KIT


def wrapper(deck, corner, netlist, extra=None):
    section, supply, temperature = CORNERS[corner]
    if deck == "retention_fine":
        stop, step = f"{FINE_WINDOW_US}u", f"{FINE_STEP_NS}n"
    else:
        stop, step = f"{HOLD_MS}m", f"{HOLD_STEP_US}u"
    source = "retention" if deck == "retention_fine" else deck
    return "\n".join([
        f"* {deck} at {corner}, {netlist}",
        f".lib $PDK_ROOT/{KIT}/{MODELS} {section}",
        f".param supply={supply} load={LOAD_FF}f edge={EDGE_PS}p period={PERIOD_NS}n",
        f".param stop={stop} maxstep={step}",
        *[f".param {name}={value}" for name, value in (extra or {}).items()],
        f".temp {temperature}",
        f".include {CELL}.sp",
        f".include {HERE / (source + '.sp')}",
        ".end",
        "",
    ])


WAVEFORMS = {
    "walk": ("walk.txt", ["v(a)", "v(b)", "v(z)", "v(xcell.n_foot)"]),
    "retention": ("retention.txt",
                  [f"{kind}_{state})" for state in STATES
                   for kind in ("v(a", "v(b", "v(z", "i(vdd")]),
}
WAVEFORMS["retention_fine"] = WAVEFORMS["retention"]


def run_deck(deck, corner, netlist, work, extra=None, tag=None):
    where = ".".join(part for part in (deck, corner, netlist, tag) if part)
    folder = work / where
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
    (folder / f"{CELL}.sp").write_text(schematic_deck(netlist))
    (folder / "deck.sp").write_text(wrapper(deck, corner, netlist, extra))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {result.returncode}")
    failure = NGSPICE_FAILURES.search(log)
    if failure:
        raise StudyError(f"{where}: ngspice reported {failure.group(0)!r}")
    try:
        if deck in WAVEFORMS:
            name, vectors = WAVEFORMS[deck]
            path = folder / name
            if not path.is_file():
                raise StudyError(f"ngspice wrote no {name}")
            return read_waveforms(path.read_text(), vectors)
        return shared_figures.read_figures(log, PREFIXES, PREFIXES)
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None


def glitch_search(corner, netlist, state, work):
    """Highest glitch that Z survives in STATE, by bisection, with the bracket's ends run again finely."""
    supply = CORNERS[corner][1]
    levels = glitch_levels(state)
    runs_made = []

    def holds(height, step_ps, tag):
        extra = dict(levels, height=f"{height:.6g}", step=f"{step_ps}p")
        figures = run_deck("glitch", corner, netlist, work, extra, f"{state}.{tag}")
        runs_made.append(tag)
        return survives(figures, supply, state)

    if not holds(0.0, GLITCH_STEP_PS, "none"):
        raise StudyError(f"glitch {corner} {netlist} {state}: Z leaves its rail with no glitch")
    if holds(supply, GLITCH_STEP_PS, "full"):
        return {"height_v": supply, "beyond": True, "failing_v": None}
    low, high = 0.0, supply
    for index in range(GLITCH_HALVINGS):
        middle = (low + high) / 2
        if holds(middle, GLITCH_STEP_PS, f"step{index + 1}"):
            low = middle
        else:
            high = middle
    margin = GLITCH_MARGIN_STEPS * supply / 2 ** GLITCH_HALVINGS
    below, above = max(0.0, low - margin), min(supply, high + margin)
    if not holds(below, GLITCH_FINE_STEP_PS, "fine_below") or holds(above, GLITCH_FINE_STEP_PS, "fine_above"):
        raise StudyError(f"glitch {corner} {netlist} {state}: on a {GLITCH_FINE_STEP_PS} ps step Z does not "
                         f"survive {below:.3f} V and fail at {above:.3f} V")
    return {"height_v": low, "beyond": False, "failing_v": high}


# Report

def _pause(seconds):
    if seconds is None:
        return f"more than {HOLD_MS} ms"
    if seconds < 1e-3:
        return f"{seconds * 1e6:.3g} us"
    return f"{seconds * 1e3:.3g} ms"


def report(results):
    lines = [f"ub_dc2_1 schematic, {device_count('healthy')} transistors; Z at {LOAD_FF} fF, "
             f"input edges {EDGE_PS} ps from rail to rail"]
    for corner, (_, supply, _) in CORNERS.items():
        lines.append(corner)
        rows = judge_walk(results[("walk", corner, "healthy")], supply)
        delays = arc_delays(rows)
        worst = worst_excursion(rows)
        lines.append(f"  walk: {len(rows)} moves, every one of the twelve moves taken, Z within "
                     f"{RAIL_SHARE:.0%} of its rail after each")
        lines.append("  delay to Z: " + ", ".join(f"{arc} {value:.0f} ps" for arc, value in delays.items()))
        lines.append(f"  largest excursion of Z while it holds: {worst['excursion_mv']:.1f} mV "
                     f"(move {worst['move']}, {worst['name']})")
        peak = foot_peak(rows)
        lines.append(f"  highest N_FOOT: {peak['foot_peak_mv']:.0f} mV (move {peak['move']}, {peak['name']})")
        leakage = judge_leakage(results[("leakage", corner, "healthy")], supply)
        for netlist in ("healthy", FAULT):
            retention = judge_retention(results[("retention", corner, netlist)], supply, HOLD_MS * 1e-3)
            lines.append(f"  retention, {netlist}:")
            for state in STATES:
                row = retention[state]
                text = f"    {state}: "
                if not row["settled"]:
                    text += f"Z never reached its level ({row['settled_v']:.3f} V)"
                elif row["pause_s"] is None:
                    text += f"Z holds for the whole {HOLD_MS} ms"
                else:
                    text += f"Z moves by {RAIL_SHARE:.0%} of VDD after {_pause(row['pause_s'])}"
                text += f", Z at {row['end_z_v']:.3f} V at the end"
                if netlist == "healthy":
                    if not row["settled"]:
                        raise StudyError(f"{corner} {state}: the healthy cell never reached its level")
                    operating = leakage[state]
                    if not agree(row["current_na"], operating, LEAK_AGREEMENT):
                        raise StudyError(f"{corner} {state}: leakage {row['current_na']:.3f} nA at the end of "
                                         f"the hold against {operating:.3f} nA at the operating point")
                    text += (f", leakage {row['current_na']:.3f} nA ({row['current_na'] * supply:.3f} nW), "
                             f"operating point {operating:.3f} nA")
                lines.append(text)

    lines.append("Variants: delays a_rise, b_rise, a_fall, b_fall; largest excursion of Z while it holds; "
                 "highest N_FOOT; leakage in nW of " + ", ".join(STATES))
    for corner, (_, supply, _) in CORNERS.items():
        lines.append(corner)
        for netlist in ("healthy",) + VARIANTS:
            rows = judge_walk(results[("walk", corner, netlist)], supply)
            delays = arc_delays(rows)
            leakage = judge_leakage(results[("leakage", corner, netlist)], supply)
            lines.append(f"  {netlist} ({device_count(netlist)} transistors): "
                         + " ".join(f"{delays[arc]:.0f}" for arc in ARCS) + " ps; "
                         + f"{worst_excursion(rows)['excursion_mv']:.1f} mV; "
                         + f"{foot_peak(rows)['foot_peak_mv']:.0f} mV; "
                         + " ".join(f"{leakage[state] * supply:.3g}" for state in STATES) + " nW")

    lines.append(f"Highest glitch of 300 ps base that leaves Z within {RAIL_SHARE:.0%} of its rail, {GLITCH_CORNER}, "
                 f"1 fF on Z, to VDD/{2 ** GLITCH_HALVINGS}:")
    for netlist in GLITCH_NETLISTS:
        cells = []
        for state in KEPT:
            found = results[("glitch", GLITCH_CORNER, netlist, state)]
            cells.append(f"{state} " + (f"at least {found['height_v']:.3f} V" if found["beyond"]
                                        else f"{found['height_v']:.3f} V (fails at {found['failing_v']:.3f} V)"))
        lines.append(f"  {netlist}: " + ", ".join(cells))

    walk = arc_delays(judge_walk(results[("walk", ARC_CORNER, "healthy")], CORNERS[ARC_CORNER][1]))
    arcs = results[("arcs", ARC_CORNER, "healthy")]
    lines.append(f"Second delay measurement at {ARC_CORNER} (.meas on a 1 ps step against the walk on a 10 ps step):")
    for arc in ARCS:
        second = need(arcs, f"arcs.{arc}_ps")
        if not agree(walk[arc], second, ARC_AGREEMENT):
            raise StudyError(f"{arc}: {second:.1f} ps from .meas against {walk[arc]:.1f} ps from the walk")
        lines.append(f"  {arc}: {second:.1f} ps against {walk[arc]:.1f} ps")

    supply = CORNERS[FINE_CORNER][1]
    coarse = judge_retention(results[("retention", FINE_CORNER, FAULT)], supply, HOLD_MS * 1e-3)
    fine = judge_retention(results[("retention_fine", FINE_CORNER, FAULT)], supply, FINE_WINDOW_US * 1e-6)
    lines.append(f"Second retention run on {FAULT} at {FINE_CORNER} ({FINE_WINDOW_US} us on a {FINE_STEP_NS} ns step):")
    for state in STATES:
        first, second = coarse[state]["pause_s"], fine[state]["pause_s"]
        if second is None:
            if first is not None and first < FINE_WINDOW_US * 1e-6:
                raise StudyError(f"{state}: the long run loses Z after {_pause(first)}, the fine run never")
            continue
        if first is None or not agree(first, second, FINE_AGREEMENT):
            raise StudyError(f"{state}: Z lost after {_pause(second)} in the fine run, {_pause(first)} in the long one")
        lines.append(f"  {state}: {_pause(second)} against {_pause(first)}")
    lost = [state for state in KEPT if state.startswith("z1")
            and fine[state]["pause_s"] is not None and fine[state]["pause_s"] <= FAULT_LOSS_US * 1e-6]
    lines.append(f"{FAULT} loses Z = 1 within {FAULT_LOSS_US} us at {FINE_CORNER}, as the fault is meant to, "
                 f"in {len(lost)} of the 2 kept Z = 1 states")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for decks and logs (default: a new temporary one)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit_root()
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the PATH")
        work = arguments.work or Path(tempfile.mkdtemp(prefix="dc2_sizing."))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {run: pool.submit(run_deck, *run, work) for run in runs()}
            futures.update({("glitch", GLITCH_CORNER, netlist, state):
                            pool.submit(glitch_search, GLITCH_CORNER, netlist, state, work)
                            for netlist in GLITCH_NETLISTS for state in KEPT})
            results = {run: future.result() for run, future in futures.items()}
        text = report(results)
    except StudyError as error:
        print(f"dc2 sizing: {error}", file=sys.stderr)
        return 1
    text += shared_figures.run_line(work, start, arguments.jobs)
    shared_figures.finish(work, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
