"""ub_dor2_1 sizing: run the decks on the schematic and report function, delays, pulse width, retention and slopes."""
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
SCHEMATIC = REPOSITORY / "cells/ub_dor2_1/ub_dor2_1.cdl"

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
CELL = "ub_dor2_1"
PORTS = ["A", "B", "EN", "Z", "VDD", "VSS"]
PINS = ("EN", "A", "B")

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

# The pulse search: slews are 20 to 80 percent, so a ramp is slew / 0.6. The bracket starts at
# FIRST_PS and doubles until Z sets, then halves HALVINGS times. A run lasts TAIL_NS past the pulse's
# fall, and the pulse sets Z when Z sits within RAIL_SHARE of VDD for the last JUDGED_NS of it.
PULSE_SLEWS_PS = (18.6, 174)
PULSE_FIRST_PS = 640
PULSE_LARGEST_PS = 5120
PULSE_HALVINGS = 8
PULSE_TAIL_NS = 15
PULSE_JUDGED_NS = 3
PULSE_STEP_PS = 50
PULSE_FINE_STEP_PS = 10
PULSE_MARGIN_STEPS = 2
# A and B at the delays' load, and A alone at the ends of the Liberty index
PULSE_SEARCHES = [(pin, slew, LOAD_FF) for pin in ("A", "B") for slew in PULSE_SLEWS_PS]
PULSE_SEARCHES += [("A", slew, load) for load in (1, 300) for slew in PULSE_SLEWS_PS]
# signoff's arcs check wants the cell disturbed by a pulse this much shorter than the figure
PULSE_DISTURBED = 0.7
# The stalled token of the retention deck is entered after the shortest pulse at this slew that the
# fine run confirmed, the search's result plus PULSE_MARGIN_STEPS steps.
STALL_SLEW_PS = 174

# second measurements, and how far each may disagree with the first
FINE_CORNER = "ff_1p32V_125C"
FINE_WINDOW_US = 2
FINE_STEP_NS = 1
FINE_AGREEMENT = 0.05
ARC_CORNER = "tt_1p20V_27C"
ARC_AGREEMENT = 0.02
LEAK_AGREEMENT = 0.05
DIP_AGREEMENT = 0.15
DIP_FLOOR_MV = 3

STATES = ("en0_a0_b0_z0", "en0_a1_b0_z1", "en0_a1_b0_z0", "en1_a0_b0_z0", "en1_a0_b0_z1")

# the slope deck's copies, after Z's load in fF and EN's ramp in ps
SLOPE_COPIES = tuple(f"load{load}_ramp{ramp}" for load in (1, 39) for ramp in (31, 290, 2500))
SLOPE_CORNER = "ss_1p08V_125C"

# The switching moves, after the input, its sense and the inputs that stay high: the arcs deck
# takes each in a copy of its own.
ARCS = {
    ("A", True, ""): "a_rise", ("B", True, ""): "b_rise",
    ("EN", True, "A"): "en_rise_a", ("EN", True, "B"): "en_rise_b", ("EN", True, "AB"): "en_rise_ab",
    ("A", False, ""): "a_fall", ("B", False, ""): "b_fall", ("EN", False, ""): "en_fall",
}

# Variants drop devices by name, give one a new size or gate, or add lines. Faults run the retention
# deck at FINE_CORNER. keeper_from_n_dyn drives the keeper of N_DYN from an inverter of its own.
VARIANTS = {
    "single_clear": {"drop": ("MCZB", "MCDB")},
    "m2_single": {"drop": ("M2B",)},
    "no_mirror": {"drop": ("M2A", "M2B", "M5")},
    "no_m6": {"drop": ("M6", "MEN")},
    "narrow_kz": {"size": {"MKZ": "w=0.3u"}},
    "keeper_from_n_dyn": {"gate": {"MKP": "N_KEEP", "MKN": "N_KEEP"},
                          "add": ("MKIP N_KEEP N_DYN VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1",
                                  "MKIN N_KEEP N_DYN VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1")},
}
FAULTS = {
    "output_keeper_deleted": {"drop": ("MKZ",)},
    "dynamic_keeper_nmos_deleted": {"drop": ("MKN",)},
}
VARIANT_CORNER = "tt_1p20V_27C"
# the pulse search on the variant whose keeper does not wait for Z
KEEPER_VARIANT = "keeper_from_n_dyn"
KEEPER_SEARCHES = [("A", PULSE_SLEWS_PS[0], load) for load in (1, LOAD_FF, 300)]
FAULT_LOSS_US = 1

PREFIXES = ("leakage", "arcs", "slope")
NGSPICE_FAILURES = re.compile(
    r"^Error on line|Unable to find definition|no simulations run|incomplete or empty netlist"
    r"|Could not find include file|timestep too small|Transient solution failed|no such vector|unknown parameter",
    re.MULTILINE,
)


def statetable(en, a, b, z):
    """Z' = EN (Z + A + B) + !EN Z (A + B)."""
    return int(bool((en and (z or a or b)) or (not en and z and (a or b))))


def stable_states():
    """Every (EN, A, B, Z) that holds, all of them reachable from EN = A = B = Z = 0."""
    return [(en, a, b, z) for en in (0, 1) for a in (0, 1) for b in (0, 1) for z in (0, 1)
            if statetable(en, a, b, z) == z]


def state_levels(state):
    """(EN, A, B, Z) of a state name such as en1_a0_b0_z1."""
    match = re.fullmatch(r"en([01])_a([01])_b([01])_z([01])", state)
    if not match:
        raise StudyError(f"no state named {state}")
    return tuple(int(level) for level in match.groups())


def ramp_ps(slew_ps):
    return slew_ps / 0.6


def runs():
    """Every (deck, corner, netlist) that needs no pulse width."""
    listed = []
    for corner in CORNERS:
        listed += [("walk", corner, "healthy"), ("leakage", corner, "healthy"), ("slope", corner, "healthy")]
    listed += [("walk", VARIANT_CORNER, variant) for variant in VARIANTS]
    listed += [("slope", SLOPE_CORNER, variant) for variant in VARIANTS]
    listed.append(("arcs", ARC_CORNER, "healthy"))
    return listed


def retention_runs():
    """Every retention run, which enters the stalled token after the corner's shortest pulse."""
    listed = [("retention", corner, "healthy") for corner in CORNERS]
    listed += [("retention", FINE_CORNER, fault) for fault in FAULTS]
    listed.append(("retention_fine", FINE_CORNER, "output_keeper_deleted"))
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


def input_moves(wave, supply, names=None):
    """Every input move as (time, pin, rising), in time order, from the half-supply crossings."""
    names = names or {pin: f"v({pin.lower()})" for pin in PINS}
    moves = [(moment, pin, rising) for pin, name in names.items()
             for moment, rising in crossings(wave["time"], wave[name], supply / 2)]
    return sorted(moves)


# Judges

def judge_walk(wave, supply):
    """Each move's end level against the statetable, its delay if Z switches, its excursion if Z holds."""
    times, z = wave["time"], wave["v(z)"]
    moves = input_moves(wave, supply)
    if not moves:
        raise StudyError("the walk moved no input")
    least_gap = 1e-9
    if any(later[0] - earlier[0] < least_gap for earlier, later in zip(moves, moves[1:])):
        raise StudyError("two input moves come less than 1 ns apart")
    if abs(value_at(times, z, moves[0][0])) > RAIL_SHARE * supply:
        raise StudyError("Z does not start low with EN, A and B low")

    levels = {pin: 0 for pin in PINS}
    state = 0
    rows = []
    for index, (moment, pin, rising) in enumerate(moves):
        if levels[pin] == int(rising):
            raise StudyError(f"move {index + 1}: {pin} moves to the level it already has")
        before = (levels["EN"], levels["A"], levels["B"], state)
        levels[pin] = int(rising)
        expected = statetable(levels["EN"], levels["A"], levels["B"], state)
        end = moves[index + 1][0] if index + 1 < len(moves) else times[-1]
        settled = value_at(times, z, end - 10e-12)
        name = f"{pin}{'+' if rising else '-'} from en{before[0]}_a{before[1]}_b{before[2]}_z{before[3]}"
        if abs(settled - expected * supply) > RAIL_SHARE * supply:
            raise StudyError(f"move {index + 1}, {name}: Z ends at {settled:.3f} V, expected {expected}")
        window = [value for moment_z, value in zip(times, z) if moment <= moment_z < end]
        high = "".join(other for other in ("A", "B") if other != pin and levels[other])
        row = {"move": index + 1, "name": name, "before": before, "pin": pin, "rising": rising,
               "high": high, "switches": expected != state, "end_v": settled}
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
    every = {(state, pin) for state in stable_states() for pin in PINS}
    if covered != every:
        missing = sorted(every - covered)
        raise StudyError(f"the walk misses {len(missing)} of the {len(every)} moves, first {missing[0]}")
    return rows


def arc_delays(rows):
    """The eight switching moves of a walk, the slowest where a move comes more than once."""
    delays = {}
    for row in rows:
        if row["switches"]:
            key = (row["pin"], row["rising"], row["high"] if row["pin"] == "EN" and row["rising"] else "")
            if key not in ARCS:
                raise StudyError(f"move {row['move']}, {row['name']}: Z switches on a move the statetable forbids")
            delays[ARCS[key]] = max(delays.get(ARCS[key], -math.inf), row["delay_ps"])
    if set(delays) != set(ARCS.values()):
        raise StudyError(f"the walk gives arcs {sorted(delays)}, not {sorted(ARCS.values())}")
    return delays


def worst_excursion(rows, keep=lambda row: True):
    holding = [row for row in rows if not row["switches"] and keep(row)]
    if not holding:
        raise StudyError("the walk has no such move that holds Z")
    return max(holding, key=lambda row: row["excursion_mv"])


def rising_in_precharge(row):
    """A or B rising while EN = 0 and Z = 0, review row O2."""
    return row["pin"] != "EN" and row["rising"] and row["before"][0] == 0 and row["before"][3] == 0


def enable_moves_with_z_high(row):
    """EN moving while Z = 1 and an input is high, review row L1b and its mirror."""
    return row["pin"] == "EN" and row["before"][3] == 1 and row["high"] != ""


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
        levels = dict(zip(("en", "a", "b", "z"), state_levels(state)))
        times = wave["time"]
        z = wave[f"v(z_{state})"]
        names = {pin: f"v({pin.lower()}_{state})" for pin in PINS}
        moves = input_moves(wave, supply, names)
        if not moves:
            raise StudyError(f"{state}: no input moved")
        start = moves[-1][0]
        for pin in ("en", "a", "b"):
            held = value_at(times, wave[f"v({pin}_{state})"], start + SETTLE_NS * 1e-9)
            if abs(held - levels[pin] * supply) > RAIL_SHARE * supply:
                raise StudyError(f"{state}: {pin.upper()} is held at {held:.3f} V")
        settled = value_at(times, z, start + SETTLE_NS * 1e-9)
        result[state] = {
            "settled": abs(settled - levels["z"] * supply) <= RAIL_SHARE * supply,
            "settled_v": settled,
            "pause_s": pause(times, z, start, supply, stop),
            "end_z_v": z[-1],
            "current_na": -wave[f"i(vdd_{state})"][-1] * 1e9,
        }
    return result


def judge_leakage(figures, supply):
    result = {}
    for state in STATES:
        z_level = state_levels(state)[3]
        level = need(figures, f"leakage.{state}.z_v")
        if abs(level - z_level * supply) > RAIL_SHARE * supply:
            raise StudyError(f"leakage {state}: Z sits at {level:.3f} V")
        result[state] = need(figures, f"leakage.{state}.current_na")
    return result


def judge_slope(figures, supply):
    """Z's dip below its rail, in percent of VDD, as EN falls and as EN rises, for each copy."""
    result = {}
    for copy in SLOPE_COPIES:
        before = need(figures, f"slope.{copy}.before_v")
        end = need(figures, f"slope.{copy}.end_v")
        for moment, level in (("before EN falls", before), ("at the end", end)):
            if abs(level - supply) > RAIL_SHARE * supply:
                raise StudyError(f"slope {copy}: Z sits at {level:.3f} V {moment}")
        result[copy] = {edge: 100 * (supply - need(figures, f"slope.{copy}.{edge}_low_v")) / supply
                        for edge in ("fall", "rise")}
    return result


def judge_pulse(wave, supply, pin, width_ps):
    """Whether a pulse of WIDTH_PS on PIN set Z, and how Z moved after it.

    Over the last PULSE_JUDGED_NS of the run Z must sit within RAIL_SHARE of one rail, VDD when the
    pulse set Z and VSS when it did not; anything else is undecided. A pulse that set Z gives the time
    from its fall until Z last rose through (1 - RAIL_SHARE) of VDD, one that did not the time until Z
    was last above RAIL_SHARE of VDD.
    """
    times, z = wave["time"], wave["v(z)"]
    edges = crossings(times, wave[f"v({pin.lower()})"], supply / 2)
    other = "B" if pin == "A" else "A"
    if crossings(times, wave[f"v({other.lower()})"], supply / 2):
        raise StudyError(f"pulse on {pin}: {other} moved too")
    if width_ps <= 0:
        raise StudyError(f"pulse on {pin}: no width")
    if [rising for _, rising in edges] != [True, False]:
        raise StudyError(f"pulse on {pin}: {len(edges)} half-supply crossings, not one rise and one fall")
    measured_ps = (edges[1][0] - edges[0][0]) * 1e12
    if abs(measured_ps - width_ps) > 1:
        raise StudyError(f"pulse on {pin}: {measured_ps:.1f} ps between crossings, not {width_ps:.1f} ps")
    rise, fall = edges[0][0], edges[1][0]
    if abs(value_at(times, z, rise)) > RAIL_SHARE * supply:
        raise StudyError(f"pulse on {pin}: Z is not low when the pulse starts")
    if times[-1] < fall + (PULSE_TAIL_NS - 1e-3) * 1e-9:
        raise StudyError(f"pulse on {pin}: the run ends {(times[-1] - fall) * 1e9:.2f} ns after the pulse, "
                         f"not {PULSE_TAIL_NS} ns")
    judged = [value for moment, value in zip(times, z) if moment >= times[-1] - PULSE_JUDGED_NS * 1e-9]
    sets = min(judged) >= (1 - RAIL_SHARE) * supply
    if not sets and max(judged) > RAIL_SHARE * supply:
        raise StudyError(f"pulse on {pin}: Z lies between {min(judged):.3f} and {max(judged):.3f} V at the end, "
                         f"neither set nor clear")
    after = [(moment, value) for moment, value in zip(times, z) if moment >= rise]
    found = {"sets": sets, "peak_v": max(value for _, value in after)}
    if sets:
        rises = [moment for moment, rising in crossings(times, z, (1 - RAIL_SHARE) * supply, rise) if rising]
        found["settle_ns"] = (rises[-1] - fall) * 1e9
    else:
        above = [moment for moment, value in after if value > RAIL_SHARE * supply]
        found["back_ns"] = (max(above) - fall) * 1e9 if above else 0.0
    return found


def bisect_pulse(sets, first=PULSE_FIRST_PS, largest=PULSE_LARGEST_PS, halvings=PULSE_HALVINGS):
    """(failing, setting) width in ps around the shortest pulse that sets Z, by bisection.

    SETS(width) runs one pulse. The bracket starts at (0, FIRST) and doubles until its top sets Z; a
    pulse of no width is taken as failing without a run. It is then halved HALVINGS times.
    """
    low, high = 0.0, float(first)
    while not sets(high):
        low, high = high, 2 * high
        if high > largest:
            raise StudyError(f"no pulse up to {largest} ps sets Z")
    for _ in range(halvings):
        middle = (low + high) / 2
        if sets(middle):
            high = middle
        else:
            low = middle
    return low, high


def agree(first, second, share):
    return abs(first - second) <= share * max(abs(first), abs(second))


def dips_agree(first_pct, second_pct, supply):
    """Two dips in percent of VDD agree within DIP_AGREEMENT of the larger, or within DIP_FLOOR_MV."""
    apart_mv = abs(first_pct - second_pct) / 100 * supply * 1e3
    return agree(first_pct, second_pct, DIP_AGREEMENT) or apart_mv <= DIP_FLOOR_MV


# Schematic, variants and faults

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


def edit(lines, netlist):
    """LINES with the variant or fault NETLIST applied."""
    if netlist == "healthy":
        return list(lines)
    change = VARIANTS.get(netlist) or FAULTS.get(netlist)
    if change is None:
        raise StudyError(f"no netlist named {netlist}")
    devices = {words[0]: index for index, words in device_words(lines)}
    named = list(change.get("drop", ())) + list(change.get("size", {})) + list(change.get("gate", {}))
    missing = [name for name in named if name not in devices]
    if missing:
        raise StudyError(f"{netlist}: the schematic has no {', '.join(missing)}")
    drop = {devices[name] for name in change.get("drop", ())}
    edited = []
    for index, line in enumerate(lines):
        if index in drop:
            continue
        for name, size in change.get("size", {}).items():
            if index == devices[name]:
                key = size.split("=")[0]
                line, count = re.subn(rf"\b{key}=\S+", size, line)
                if count != 1:
                    raise StudyError(f"{netlist}: {name} has no single {key}")
        for name, gate in change.get("gate", {}).items():
            if index == devices[name]:
                words = line.split()
                line = " ".join(words[:2] + [gate] + words[3:])
        if line.upper().startswith(".ENDS"):
            edited.extend(change.get("add", ()))
        edited.append(line)
    return edited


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
    extra = dict(extra or {})
    load = extra.pop("load", f"{LOAD_FF}f")
    if deck == "retention_fine":
        stop, step = f"{FINE_WINDOW_US}u", f"{FINE_STEP_NS}n"
    else:
        stop, step = f"{HOLD_MS}m", f"{HOLD_STEP_US}u"
    source = "retention" if deck == "retention_fine" else deck
    return "\n".join([
        f"* {deck} at {corner}, {netlist}",
        f".lib $PDK_ROOT/{KIT}/{MODELS} {section}",
        f".param supply={supply} load={load} edge={EDGE_PS}p period={PERIOD_NS}n",
        f".param stop={stop} maxstep={step}",
        *[f".param {name}={value}" for name, value in extra.items()],
        f".temp {temperature}",
        f".include {CELL}.sp",
        f".include {HERE / (source + '.sp')}",
        ".end",
        "",
    ])


WAVEFORMS = {
    "walk": ("walk.txt", ["v(en)", "v(a)", "v(b)", "v(z)"]),
    "pulse": ("pulse.txt", ["v(a)", "v(b)", "v(z)"]),
    "retention": ("retention.txt",
                  [f"{kind}_{state})" for state in STATES
                   for kind in ("v(en", "v(a", "v(b", "v(z", "i(vdd")]),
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


def pulse_run(corner, pin, slew_ps, load_ff, width_ps, work, step_ps=PULSE_STEP_PS, netlist="healthy"):
    extra = {"width": f"{width_ps:.6g}p", "ramp": f"{ramp_ps(slew_ps):.6g}p", "load": f"{load_ff}f",
             "a_pulse": int(pin == "A"), "b_pulse": int(pin == "B"), "step": f"{step_ps}p",
             "tail": f"{PULSE_TAIL_NS}n"}
    tag = f"{pin.lower()}.slew{slew_ps:g}.load{load_ff}.width{width_ps:.4f}.step{step_ps}"
    wave = run_deck("pulse", corner, netlist, work, extra, tag)
    try:
        return judge_pulse(wave, CORNERS[corner][1], pin, width_ps)
    except StudyError as error:
        raise StudyError(f"{corner} {tag}: {error}") from None


def pulse_search(corner, pin, slew_ps, load_ff, work, netlist="healthy"):
    """The shortest pulse that sets Z, what Z did at both ends of the bracket, and the checks around it."""
    done = {}

    def run(width_ps):
        if width_ps not in done:
            done[width_ps] = pulse_run(corner, pin, slew_ps, load_ff, width_ps, work, netlist=netlist)
        return done[width_ps]

    low, high = bisect_pulse(lambda width_ps: run(width_ps)["sets"])
    found = {"failing_ps": low, "setting_ps": high, "above": run(high), "below": run(low) if low > 0 else None}
    if netlist != "healthy":
        return found
    if load_ff == LOAD_FF:
        shorter = PULSE_DISTURBED * high
        found["disturbed"] = not pulse_run(corner, pin, slew_ps, load_ff, shorter, work)["sets"]
    if pin == "A" and load_ff == LOAD_FF:
        margin = PULSE_MARGIN_STEPS * (high - low)
        wider, narrower = high + margin, low - margin
        if narrower <= 0:
            raise StudyError(f"pulse {corner} {pin} {slew_ps:g} ps: the bracket lies within {margin:.1f} ps of zero")
        fine_wide = pulse_run(corner, pin, slew_ps, load_ff, wider, work, PULSE_FINE_STEP_PS)["sets"]
        fine_narrow = pulse_run(corner, pin, slew_ps, load_ff, narrower, work, PULSE_FINE_STEP_PS)["sets"]
        if not fine_wide or fine_narrow:
            raise StudyError(f"pulse {corner} {pin} {slew_ps:g} ps: on a {PULSE_FINE_STEP_PS} ps step a pulse of "
                             f"{wider:.1f} ps does not set Z or one of {narrower:.1f} ps does")
        found["fine"] = (narrower, wider)
    return found


# Report

def _pause(seconds):
    if seconds is None:
        return f"more than {HOLD_MS} ms"
    if seconds < 1e-3:
        return f"{seconds * 1e6:.3g} us"
    return f"{seconds * 1e3:.3g} ms"


def _around(found):
    """What Z did at both ends of the bracket."""
    text = (f"Z reaches {1 - RAIL_SHARE:.0%} of VDD {found['above']['settle_ns']:.2f} ns after the pulse falls")
    below = found["below"]
    if below is None:
        return text + "; no failing pulse was run"
    return (text + f"; at {found['failing_ps']:.1f} ps Z peaks at {below['peak_v']:.3f} V and is back under "
            f"{RAIL_SHARE:.0%} of VDD {below['back_ns']:.2f} ns after the pulse falls")


def report(results, searches):
    lines = [f"ub_dor2_1 schematic, {device_count('healthy')} transistors; Z at {LOAD_FF} fF, "
             f"input edges {EDGE_PS} ps from rail to rail"]
    for corner, (_, supply, _) in CORNERS.items():
        lines.append(corner)
        rows = judge_walk(results[("walk", corner, "healthy")], supply)
        delays = arc_delays(rows)
        lines.append(f"  walk: {len(rows)} moves, every one of the {len(stable_states()) * len(PINS)} moves taken, "
                     f"Z within {RAIL_SHARE:.0%} of its rail after each")
        lines.append("  delay to Z: " + ", ".join(f"{arc} {value:.0f} ps" for arc, value in delays.items()))
        for what, keep in (("any move", lambda row: True),
                           ("A or B rising in precharge with Z = 0", rising_in_precharge),
                           ("EN moving with Z = 1 and an input high", enable_moves_with_z_high)):
            worst = worst_excursion(rows, keep)
            lines.append(f"  largest excursion of Z while it holds, {what}: {worst['excursion_mv']:.1f} mV "
                         f"(move {worst['move']}, {worst['name']})")

        lines.append(f"  shortest pulse that sets Z while EN = 1, Z within {RAIL_SHARE:.0%} of VDD over the last "
                     f"{PULSE_JUDGED_NS} ns of {PULSE_TAIL_NS} ns after the pulse:")
        for pin, slew, load in PULSE_SEARCHES:
            found = searches[(corner, pin, slew, load)]
            text = (f"    {pin}, slew {slew:g} ps, {load} fF: {found['setting_ps']:.1f} ps "
                    f"(fails at {found['failing_ps']:.1f} ps); {_around(found)}")
            if "disturbed" in found:
                text += (f"; at {PULSE_DISTURBED:.0%} of it Z "
                         + ("stays low" if found["disturbed"] else "still sets"))
            lines.append(text)
        for slew in PULSE_SLEWS_PS:
            light, heavy = (searches[(corner, "A", slew, load)]["setting_ps"] for load in (1, 300))
            lines.append(f"    A, slew {slew:g} ps: 300 fF needs {heavy / light:.2f} times the pulse of 1 fF")

        leakage = judge_leakage(results[("leakage", corner, "healthy")], supply)
        stall_width = searches[(corner, "A", STALL_SLEW_PS, LOAD_FF)]["fine"][1]
        retention = judge_retention(results[("retention", corner, "healthy")], supply, HOLD_MS * 1e-3)
        lines.append(f"  retention, stalled token entered after a {stall_width:.1f} ps pulse on A:")
        for state in STATES:
            row = retention[state]
            if not row["settled"]:
                raise StudyError(f"{corner} {state}: the healthy cell never reached its level "
                                 f"({row['settled_v']:.3f} V)")
            operating = leakage[state]
            if not agree(row["current_na"], operating, LEAK_AGREEMENT):
                raise StudyError(f"{corner} {state}: leakage {row['current_na']:.3f} nA at the end of "
                                 f"the hold against {operating:.3f} nA at the operating point")
            held = (f"Z holds for the whole {HOLD_MS} ms" if row["pause_s"] is None
                    else f"Z moves by {RAIL_SHARE:.0%} of VDD after {_pause(row['pause_s'])}")
            lines.append(f"    {state}: {held}, Z at {row['end_z_v']:.3f} V at the end, "
                         f"leakage {row['current_na']:.3f} nA ({row['current_na'] * supply:.3g} nW), "
                         f"operating point {operating:.3f} nA")

        slope = judge_slope(results[("slope", corner, "healthy")], supply)
        lines.append("  dip of Z as EN falls and rises with A high and Z = 1 (review row L1b), % of VDD:")
        lines.append("    " + ", ".join(f"{copy} {slope[copy]['fall']:.1f} / {slope[copy]['rise']:.1f}"
                                        for copy in SLOPE_COPIES))
        walked = [row for row in rows if row["pin"] == "EN" and row["rising"] and row["before"] == (0, 1, 0, 1)]
        if not walked:
            raise StudyError(f"{corner}: the walk has no EN rise from en0_a1_b0_z1")
        first = 100 * walked[0]["excursion_mv"] * 1e-3 / supply
        second = slope["load39_ramp290"]["rise"]
        if not dips_agree(first, second, supply):
            raise StudyError(f"{corner}: Z dips {second:.2f} % of VDD as EN rises in the slope deck, "
                             f"{first:.2f} % in the walk")
        lines.append(f"    second measurement, {LOAD_FF} fF and {EDGE_PS} ps: {second:.2f} % against "
                     f"{first:.2f} % in the walk (move {walked[0]['move']})")

    lines.append(f"Variants at {VARIANT_CORNER} (walk) and {SLOPE_CORNER} (slope): delays "
                 + ", ".join(ARCS.values()) + "; the EN rise dip at 1 fF with ramps 31, 290 and 2500 ps")
    for netlist in ("healthy",) + tuple(VARIANTS):
        supply = CORNERS[VARIANT_CORNER][1]
        delays = arc_delays(judge_walk(results[("walk", VARIANT_CORNER, netlist)], supply))
        slope = judge_slope(results[("slope", SLOPE_CORNER, netlist)], CORNERS[SLOPE_CORNER][1])
        lines.append(f"  {netlist} ({device_count(netlist)} transistors): "
                     + " ".join(f"{delays[arc]:.0f}" for arc in ARCS.values()) + " ps; "
                     + " ".join(f"{slope[f'load1_ramp{ramp}']['rise']:.1f}" for ramp in (31, 290, 2500)) + " %")

    walk = arc_delays(judge_walk(results[("walk", ARC_CORNER, "healthy")], CORNERS[ARC_CORNER][1]))
    arcs = results[("arcs", ARC_CORNER, "healthy")]
    lines.append(f"Shortest pulse on {KEEPER_VARIANT} at {VARIANT_CORNER}:")
    for pin, slew, load in KEEPER_SEARCHES:
        found = searches[(VARIANT_CORNER, pin, slew, load, KEEPER_VARIANT)]
        lines.append(f"  {pin}, slew {slew:g} ps, {load} fF: {found['setting_ps']:.1f} ps "
                     f"(fails at {found['failing_ps']:.1f} ps); {_around(found)}")

    lines.append(f"Second delay measurement at {ARC_CORNER} (.meas on a 5 ps step against the walk on a 20 ps step):")
    for arc in ARCS.values():
        second = need(arcs, f"arcs.{arc}_ps")
        if not agree(walk[arc], second, ARC_AGREEMENT):
            raise StudyError(f"{arc}: {second:.1f} ps from .meas against {walk[arc]:.1f} ps from the walk")
        lines.append(f"  {arc}: {second:.1f} ps against {walk[arc]:.1f} ps")

    lines.append(f"Second pulse measurement on A at {LOAD_FF} fF, on a {PULSE_FINE_STEP_PS} ps step against "
                 f"{PULSE_STEP_PS} ps:")
    for corner in CORNERS:
        for slew in PULSE_SLEWS_PS:
            narrower, wider = searches[(corner, "A", slew, LOAD_FF)]["fine"]
            lines.append(f"  {corner}, slew {slew:g} ps: {wider:.1f} ps sets Z and {narrower:.1f} ps does not")

    supply = CORNERS[FINE_CORNER][1]
    lines.append(f"Faults at {FINE_CORNER}, retention:")
    for fault in FAULTS:
        retention = judge_retention(results[("retention", FINE_CORNER, fault)], supply, HOLD_MS * 1e-3)
        cells = []
        for state in STATES:
            row = retention[state]
            text = (f"{state} never reached ({row['settled_v']:.3f} V)" if not row["settled"]
                    else f"{state} {_pause(row['pause_s'])}")
            cells.append(text + f" {row['current_na']:.3g} nA")
        lines.append(f"  {fault}: " + ", ".join(cells))
    coarse = judge_retention(results[("retention", FINE_CORNER, "output_keeper_deleted")], supply, HOLD_MS * 1e-3)
    fine = judge_retention(results[("retention_fine", FINE_CORNER, "output_keeper_deleted")], supply,
                           FINE_WINDOW_US * 1e-6)
    lines.append(f"Second retention run on output_keeper_deleted at {FINE_CORNER} "
                 f"({FINE_WINDOW_US} us on a {FINE_STEP_NS} ns step):")
    for state in STATES:
        first, second = coarse[state]["pause_s"], fine[state]["pause_s"]
        if second is None:
            if first is not None and first < FINE_WINDOW_US * 1e-6:
                raise StudyError(f"{state}: the long run loses Z after {_pause(first)}, the fine run never")
            continue
        if first is None or not agree(first, second, FINE_AGREEMENT):
            raise StudyError(f"{state}: Z lost after {_pause(second)} in the fine run, {_pause(first)} in the long one")
        lines.append(f"  {state}: {_pause(second)} against {_pause(first)}")
    lost = [state for state in STATES if fine[state]["pause_s"] is not None
            and fine[state]["pause_s"] <= FAULT_LOSS_US * 1e-6]
    lines.append(f"output_keeper_deleted loses {len(lost)} state(s) within {FAULT_LOSS_US} us: {', '.join(lost) or 'none'}")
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
        work = arguments.work or Path(tempfile.mkdtemp(prefix="dor2_sizing."))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {run: pool.submit(run_deck, *run, work) for run in runs()}
            searched = {(corner, *search): pool.submit(pulse_search, corner, *search, work)
                        for corner in CORNERS for search in PULSE_SEARCHES}
            searched.update({(VARIANT_CORNER, *search, KEEPER_VARIANT):
                             pool.submit(pulse_search, VARIANT_CORNER, *search, work, KEEPER_VARIANT)
                             for search in KEEPER_SEARCHES})
            searches = {key: future.result() for key, future in searched.items()}
            for deck, corner, netlist in retention_runs():
                width = searches[(corner, "A", STALL_SLEW_PS, LOAD_FF)]["fine"][1]
                extra = {"width": f"{width:.6g}p"}
                futures[(deck, corner, netlist)] = pool.submit(run_deck, deck, corner, netlist, work, extra)
            results = {run: future.result() for run, future in futures.items()}
        text = report(results, searches)
    except StudyError as error:
        print(f"dor2 sizing: {error}", file=sys.stderr)
        return 1
    text += shared_figures.run_line(work, start, arguments.jobs)
    shared_figures.finish(work, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
