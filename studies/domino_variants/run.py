"""Domino variants: leakage, glitch height and delay of the paper's OR2 stages next to ub_dor2_1, on schematics."""
import argparse
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parents[1]

# The ub_dor2_1 sizing runner holds the corners, the wrdata reader, the crossings and the CDL
# conversion; it also puts the shared figure reader on the path.
_SPEC = importlib.util.spec_from_file_location("dor2_sizing", HERE.parent / "dor2_sizing/run.py")
dor2 = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(dor2)
import figures as shared_figures  # noqa: E402
from figures import StudyError, need, read_figures  # noqa: E402

sys.path.insert(0, str(REPOSITORY))
from ubod.benches import domino  # noqa: E402

SCHEMATIC = dor2.SCHEMATIC
CORNERS = {corner: dor2.CORNERS[corner] for corner in ("ss_1p08V_125C", "ff_1p32V_125C")}
CELL = "ub_dor2_1"
FOOTLESS = "dom_footless_keeper"
FOOTED = "dom_footed_keeper"
STAGES = (CELL,) + tuple(domino.VARIANTS)
# the stages with a foot, whose N_FOOT the leakage and glitch decks write
FOOTED_STAGES = (CELL, FOOTED)
RAIL_SHARE = dor2.RAIL_SHARE

# ub_dor2_1's copy for the leakage deck: the source of each N_DYN pull-down moves to a net of its
# own, which a 0 V source ties back, as in the variants.
SENSED = "ub_dor2_1_sensed"
SENSED_SOURCES = {"MA": ("N_FOOT", "N_EVAL"), "MB": ("N_FOOT", "N_EVAL"),
                  "M2A": ("N_MIRROR", "N_MIRROR_EVAL"), "M2B": ("N_MIRROR", "N_MIRROR_EVAL"),
                  "MKN": ("N_FOOT", "N_KEEPER_EVAL")}
SENSES = {"VEVAL": ("N_EVAL", "N_FOOT"), "VMIRROR": ("N_MIRROR_EVAL", "N_MIRROR"),
          "VKEEPER": ("N_KEEPER_EVAL", "N_FOOT")}

# Leakage is read LEAK_AFTER_NS after EN's rise, once EN's kick into N_DYN has settled in the kept
# stages, which must read the same at the window's end. The keeperless stage's N_DYN floats down
# from the kick and leaves its band within 100 ns at ff, so it is read LEAK_FLOATING_NS after the
# rise, at the level it has then. Its supply current is no leakage figure, since M1 returns the
# kick's charge to VDD and N_DYN's droop couples into VDD, so only its evaluation network is summed.
LEAK_AFTER_NS = 100
LEAK_FLOATING_NS = 10
LEAK_WINDOW_US = 20
LEAK_STEP_NS = 10
SETTLED_AGREEMENT = 0.05
FLOATING = ("dom_footless_bare",)

# The hand sum: the off devices that each measure passes in the wait state, by the single-device
# currents of devices.sp at VDS = VDD. ub_dor2_1's pull-down is the PDN, the mirror path and MKN.
# The keeperless stage's PDN is run at its N_DYN level (n064_dyn).
HAND = {
    CELL: {"eval": {"n064": 2}, "pull_down": {"n064": 4, "n030_l100": 1},
           "supply": {"n064": 4, "n030_l100": 2, "p106": 1, "p064": 1}},
    "dom_footless_bare": {"eval": {"n064_dyn": 2}},
    FOOTLESS: {"eval": {"n064": 2}, "supply": {"n064": 2, "p106": 1}},
    FOOTED: {"eval": {"n064": 2}, "supply": {"n064": 2, "p106": 1}},
}
DEVICES = ("n064", "n030_l100", "p106", "p064", "n064_dyn")
HAND_AGREEMENT = 0.1

# The glitch: a triangle on A from GLITCH_START_NS, GLITCH_BASE_PS wide, after which Z must stay
# within RAIL_SHARE of VSS for GLITCH_TAIL_NS; glitch.sp holds the same times.
GLITCH_START_NS = 3
GLITCH_BASE_PS = 300
GLITCH_TAIL_NS = 5
GLITCH_HALVINGS = 8
GLITCH_STEP_PS = 10
GLITCH_FINE_STEP_PS = 2
GLITCH_MARGIN_STEPS = 2
# heights of the waveform runs, in eighths of VDD
GRID = tuple(range(1, 9))

# the delay, at the characteriser's 174 ps slew (290 ps from rail to rail) and 39 fF
LOAD_FF = dor2.LOAD_FF
EDGE_PS = dor2.EDGE_PS
DELAY_ARRIVAL_NS = 4
DELAY_STEP_PS = 5
DELAY_FINE_ARRIVAL_NS = 7
DELAY_FINE_STEP_PS = 1
READER_AGREEMENT = 0.01
STEP_AGREEMENT = 0.02
# ub_dor2_1's A rise from studies/dor2_sizing/README.md, the walk at the same slew and load
SIZING_A_RISE_PS = {"ss_1p08V_125C": 472, "ff_1p32V_125C": 238}
SIZING_AGREEMENT = 0.03

PREFIXES = ("delay", "device")


# Netlists

def to_ngspice(lines):
    """CDL lines with each MOS line a call of the kit's device subcircuit."""
    devices = {index for index, _ in dor2.device_words(lines)}
    return ["X" + line[1:] if index in devices else line for index, line in enumerate(lines)]


def sensed_schematic(text):
    """ub_dor2_1's CDL TEXT as SENSED, with a 0 V source under each N_DYN pull-down.

    Every NMOS with a diffusion on N_DYN must be one that SENSED_SOURCES moves, and each of those must
    have its source where the table says, so that a change to the cell shows here.
    """
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
    if len(headers) != 1 or lines[headers[0]].split()[1:] != [CELL] + dor2.PORTS:
        raise StudyError(f"the schematic has no {CELL} {' '.join(dor2.PORTS)}")
    words = {found[0]: (index, found) for index, found in dor2.device_words(lines)}
    pulling = {name for name, (_, found) in words.items()
               if found[5] == "sg13_lv_nmos" and "N_DYN" in (found[1], found[3])}
    if pulling != set(SENSED_SOURCES):
        raise StudyError(f"{CELL}'s NMOS on N_DYN are {', '.join(sorted(pulling))}, "
                         f"not {', '.join(sorted(SENSED_SOURCES))}")
    for name, (source, sensed) in SENSED_SOURCES.items():
        index, found = words[name]
        if found[1] != "N_DYN" or found[3] != source:
            raise StudyError(f"{CELL}'s {name} runs from {found[1]} to {found[3]}, not from N_DYN to {source}")
        lines[index] = " ".join(found[:3] + [sensed] + found[4:])
    lines[headers[0]] = " ".join([".SUBCKT", SENSED] + dor2.PORTS)
    ends = [index for index, line in enumerate(lines) if line.upper().startswith(".ENDS")]
    if len(ends) != 1:
        raise StudyError(f"{CELL}'s schematic has {len(ends)} .ENDS lines")
    sources = [f"{name} {plus} {minus} 0" for name, (plus, minus) in SENSES.items()]
    return "\n".join(lines[:ends[0]] + sources + lines[ends[0]:]) + "\n"


def stages_netlist():
    """Every subcircuit the decks call: ub_dor2_1, its sensed copy and the three variants."""
    try:
        text = SCHEMATIC.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {SCHEMATIC}: {error}") from None
    parts = [dor2.schematic_deck("healthy"), "\n".join(to_ngspice(sensed_schematic(text).splitlines())) + "\n"]
    for name, variant in domino.VARIANTS.items():
        domino.read(name)
        parts.append("\n".join(to_ngspice(variant.splitlines())) + "\n")
    return "\n".join(parts)


# Running the decks

def wrapper(deck, corner, extra):
    section, supply, temperature = CORNERS[corner]
    return "\n".join([
        f"* {deck} at {corner}",
        f".lib $PDK_ROOT/{dor2.KIT}/{dor2.MODELS} {section}",
        f".param supply={supply} edge={EDGE_PS}p",
        *[f".param {name}={value}" for name, value in extra.items()],
        f".temp {temperature}",
        ".include stages.sp",
        f".include {HERE / (deck + '.sp')}",
        ".end",
        "",
    ])


def _leakage_vectors():
    vectors = ["v(en)"] + [f"i(v.x_{CELL}.{source.lower()})" for source in SENSES]
    for stage in STAGES:
        vectors += [f"i(vdd_{stage})", f"v(z_{stage})", f"v(x_{stage}.n_dyn)"]
    vectors += [f"i(v.x_{stage}.veval)" for stage in domino.VARIANTS]
    return vectors + [f"v(x_{stage}.n_foot)" for stage in FOOTED_STAGES]


WAVEFORMS = {
    "leakage": ("leakage.txt", _leakage_vectors()),
    "glitch": ("glitch.txt", [f"v({kind}_{stage})" for stage in STAGES for kind in ("a", "z")]
               + [f"v(x_{stage}.n_foot)" for stage in FOOTED_STAGES]),
    "delay": ("delay.txt", ["v(a)"] + [f"v(z_{stage})" for stage in STAGES]),
}


def run_deck(deck, corner, work, extra, tag):
    where = f"{deck}.{corner}.{tag}"
    folder = work / where
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(dor2.HERE / ".spiceinit", folder / ".spiceinit")
    shutil.copy(work / "stages.sp", folder / "stages.sp")
    (folder / "deck.sp").write_text(wrapper(deck, corner, extra))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {result.returncode}")
    failure = dor2.NGSPICE_FAILURES.search(log)
    if failure:
        raise StudyError(f"{where}: ngspice reported {failure.group(0)!r}")
    try:
        found = {"folder": folder}
        if deck in WAVEFORMS:
            name, vectors = WAVEFORMS[deck]
            path = folder / name
            if not path.is_file():
                raise StudyError(f"ngspice wrote no {name}")
            found["wave"] = dor2.read_waveforms(path.read_text(), vectors)
        if deck in ("delay", "devices"):
            found["figures"] = read_figures(log, PREFIXES, PREFIXES)
        return found
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None


# Judges

def en_rise(wave, supply):
    rises = [moment for moment, rising in dor2.crossings(wave["time"], wave["v(en)"], supply / 2) if rising]
    if len(rises) != 1:
        raise StudyError(f"EN crosses half supply rising {len(rises)} times, not once")
    return rises[0]


def first_exit(times, values, start, level, band):
    """The first moment after START at which VALUES leaves LEVEL plus or minus BAND, or None."""
    moments = [moment for edge in (level + band, level - band)
               for moment, _ in dor2.crossings(times, values, edge, start)]
    return min(moments) if moments else None


def judge_leakage(wave, supply):
    """Each stage's currents in nA and N_DYN's level at its reading after EN's rise, and its hold.

    A stage that is not in the wait state at its reading, or reads an evaluation-network current
    that is not positive, fails. A kept stage must hold Z for the whole window and read the same
    currents at its end.
    """
    times = wave["time"]
    rise = en_rise(wave, supply)
    band = RAIL_SHARE * supply
    result = {}
    for stage in STAGES:
        after = LEAK_FLOATING_NS if stage in FLOATING else LEAK_AFTER_NS
        at = rise + after * 1e-9
        z, n_dyn = wave[f"v(z_{stage})"], wave[f"v(x_{stage}.n_dyn)"]
        z_level, dyn_level = dor2.value_at(times, z, at), dor2.value_at(times, n_dyn, at)
        if abs(z_level) > band or abs(dyn_level - supply) > band:
            raise StudyError(f"leakage {stage}: Z at {z_level:.3f} V and N_DYN at {dyn_level:.3f} V "
                             f"{after} ns after EN rises, not the wait state")
        vectors = {"supply": (f"i(vdd_{stage})", -1), "eval": (f"i(v.x_{stage}.veval)", 1)}
        if stage == CELL:
            vectors.update({"mirror": (f"i(v.x_{CELL}.vmirror)", 1), "keeper": (f"i(v.x_{CELL}.vkeeper)", 1)})
        reading = {what: sign * dor2.value_at(times, wave[name], at) * 1e9 for what, (name, sign) in vectors.items()}
        end = {what: sign * wave[name][-1] * 1e9 for what, (name, sign) in vectors.items()}
        for what in vectors:
            if what != "supply" and not reading[what] > 0:
                raise StudyError(f"leakage {stage}: {what} current {reading[what]:.4g} nA is not positive")
        if stage == CELL:
            reading["pull_down"] = reading["eval"] + reading["mirror"] + reading["keeper"]
        hold = first_exit(times, z, rise, 0.0, band)
        droop = first_exit(times, n_dyn, at, supply, band)
        foot = wave.get(f"v(x_{stage}.n_foot)")
        if stage not in FLOATING:
            if hold is not None or droop is not None:
                raise StudyError(f"leakage {stage}: Z or N_DYN leaves its band in the window")
            if not reading["supply"] > 0:
                raise StudyError(f"leakage {stage}: supply current {reading['supply']:.4g} nA is not positive")
            for what in vectors:
                if not dor2.agree(reading[what], end[what], SETTLED_AGREEMENT):
                    raise StudyError(f"leakage {stage}: {what} current {reading[what]:.4g} nA after "
                                     f"{after} ns, {end[what]:.4g} nA at the end of the window")
        result[stage] = {"reading": reading, "after_ns": after, "dyn_v": dyn_level, "end_dyn_v": n_dyn[-1],
                         "hold_s": None if hold is None else hold - rise,
                         "droop_s": None if droop is None else droop - rise,
                         "foot_v": None if foot is None else dor2.value_at(times, foot, at)}
    return result


def hand_sum(devices, stage, what):
    return sum(count * devices[device] for device, count in HAND[stage][what].items())


def check_hand(leakage, devices):
    """Each stage's measured currents against the hand sum of its off devices, within HAND_AGREEMENT."""
    rows = {}
    for stage in STAGES:
        for what in HAND[stage]:
            measured, expected = leakage[stage]["reading"][what], hand_sum(devices, stage, what)
            if not dor2.agree(measured, expected, HAND_AGREEMENT):
                raise StudyError(f"leakage {stage}: {what} current {measured:.4g} nA against "
                                 f"{expected:.4g} nA from the single devices")
            rows[(stage, what)] = (measured, expected)
    return rows


def leakage_study(corner, work):
    """The leakage run, then the single devices at the keeperless stage's N_DYN level, and the hand sum."""
    supply = CORNERS[corner][1]
    run = run_deck("leakage", corner, work, {"window": f"{LEAK_WINDOW_US}u", "maxstep": f"{LEAK_STEP_NS}n"}, "main")
    leakage = judge_leakage(run["wave"], supply)
    dyn = leakage[FLOATING[0]]["dyn_v"]
    figures = run_deck("devices", corner, work, {"dyn": f"{dyn:.6g}"}, "main")["figures"]
    devices = {device: need(figures, f"device.{device}_na") for device in DEVICES}
    return {"leakage": leakage, "devices": devices, "hand": check_hand(leakage, devices)}


def judge_glitch(wave, supply, stage, height):
    """Whether STAGE's Z stayed within RAIL_SHARE of VDD of VSS from the glitch's start to GLITCH_TAIL_NS after it.

    The stage must be waiting with Z low when the glitch starts, A must peak at HEIGHT, and the run
    must reach the window's end; otherwise the run is undecided and fails.
    """
    times, a, z = wave["time"], wave[f"v(a_{stage})"], wave[f"v(z_{stage})"]
    start = GLITCH_START_NS * 1e-9
    stop = start + GLITCH_BASE_PS * 1e-12 + GLITCH_TAIL_NS * 1e-9
    band = RAIL_SHARE * supply
    if times[-1] < stop * (1 - 1e-9):
        raise StudyError(f"glitch {stage}: the run ends at {times[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    peak = max(a)
    if abs(peak - height) > 1e-3:
        raise StudyError(f"glitch {stage}: A peaks at {peak:.4f} V, not {height:.4f} V")
    before = dor2.value_at(times, z, start)
    if abs(before) > band:
        raise StudyError(f"glitch {stage}: Z sits at {before:.3f} V as the glitch starts, not low")
    window = [value for moment, value in zip(times, z) if start <= moment <= stop]
    highest, lowest = max(window), min(window)
    foot = wave.get(f"v(x_{stage}.n_foot)")
    return {"survives": highest <= band and lowest >= -band, "peak_v": highest, "low_v": lowest,
            "undershoot_only": highest <= band < -lowest,
            "foot_peak_v": None if foot is None else max(value for moment, value in zip(times, foot)
                                                          if start <= moment <= stop)}


def bisect_heights(holds, stages, supply, halvings=GLITCH_HALVINGS):
    """{stage: (survived, failed)} around the highest glitch each stage survives, in lockstep.

    HOLDS(heights) runs one glitch height a stage and gives {stage: survives}. Every stage must
    survive no glitch; one that survives a glitch of VDD has no failing height (None). The others'
    brackets start at (0, VDD) and are halved HALVINGS times together.
    """
    none = holds({stage: 0.0 for stage in stages})
    lost = [stage for stage in stages if not none[stage]]
    if lost:
        raise StudyError(f"Z leaves its rail with no glitch in {', '.join(lost)}")
    full = holds({stage: supply for stage in stages})
    low = {stage: 0.0 for stage in stages}
    high = {stage: None if full[stage] else supply for stage in stages}
    searched = [stage for stage in stages if high[stage] is not None]
    for _ in range(halvings if searched else 0):
        middle = {stage: (low[stage] + high[stage]) / 2 if stage in searched else 0.0 for stage in stages}
        result = holds(middle)
        for stage in searched:
            if result[stage]:
                low[stage] = middle[stage]
            else:
                high[stage] = middle[stage]
    return {stage: (supply if high[stage] is None else low[stage], high[stage]) for stage in stages}


def check_grid(found, grid):
    """Each grid height at or below a stage's survived height survives, each at or above its failing one fails."""
    for height, result in grid.items():
        for stage, (survived, failed) in found.items():
            if height <= survived + 1e-9 and not result[stage]["survives"]:
                raise StudyError(f"glitch {stage}: {height:.4f} V fails on the grid, {survived:.4f} V survived")
            if failed is not None and height >= failed - 1e-9 and result[stage]["survives"]:
                raise StudyError(f"glitch {stage}: {height:.4f} V survives on the grid, {failed:.4f} V failed")


def judge_delay(wave, supply):
    """A's half-supply rise to each stage's Z rise, in ps, with Z low before A and high at the end."""
    times = wave["time"]
    band = RAIL_SHARE * supply
    rises = [moment for moment, rising in dor2.crossings(times, wave["v(a)"], supply / 2) if rising]
    if len(rises) != 1:
        raise StudyError(f"delay: A crosses half supply rising {len(rises)} times, not once")
    delays = {}
    for stage in STAGES:
        z = wave[f"v(z_{stage})"]
        if abs(dor2.value_at(times, z, rises[0])) > band or abs(z[-1] - supply) > band:
            raise StudyError(f"delay {stage}: Z is not low before A rises and high at the end")
        outputs = [moment for moment, rising in dor2.crossings(times, z, supply / 2, rises[0]) if rising]
        if not outputs:
            raise StudyError(f"delay {stage}: Z never crosses half supply")
        delays[stage] = (outputs[0] - rises[0]) * 1e12
    return delays


# Searches

def glitch_runner(corner, work, step_ps, prefix):
    """A function that runs glitch.sp once at CORNER with a height a stage and judges every stage."""
    supply = CORNERS[corner][1]
    count = [0]

    def judge_all(heights):
        count[0] += 1
        extra = {f"height_{stage}": f"{heights[stage]:.6g}" for stage in STAGES}
        extra["step"] = f"{step_ps}p"
        wave = run_deck("glitch", corner, work, extra, f"{prefix}{count[0]}")["wave"]
        return {stage: judge_glitch(wave, supply, stage, heights[stage]) for stage in STAGES}

    return judge_all


def glitch_search(corner, work):
    """Each stage's bracket, then its ends run again on a finer step two bisection steps further out."""
    supply = CORNERS[corner][1]
    search = glitch_runner(corner, work, GLITCH_STEP_PS, "search")
    found = bisect_heights(lambda heights: {stage: row["survives"] for stage, row in search(heights).items()},
                           STAGES, supply)
    margin = GLITCH_MARGIN_STEPS * supply / 2 ** GLITCH_HALVINGS
    fine = glitch_runner(corner, work, GLITCH_FINE_STEP_PS, "fine")
    below_heights = {stage: max(0.0, survived - margin) for stage, (survived, _) in found.items()}
    above_heights = {stage: supply if failed is None else min(supply, failed + margin)
                     for stage, (_, failed) in found.items()}
    below, above = fine(below_heights), fine(above_heights)
    for stage, (survived, failed) in found.items():
        if not below[stage]["survives"] or above[stage]["survives"] != (failed is None):
            raise StudyError(f"glitch {corner} {stage}: on a {GLITCH_FINE_STEP_PS} ps step Z does not survive "
                             f"{below_heights[stage]:.4f} V or does not fail at {above_heights[stage]:.4f} V")
    return {"found": found, "fine": {stage: (below_heights[stage], above_heights[stage]) for stage in STAGES},
            "fine_below": below, "fine_above": above}


def glitch_grid(corner, work):
    """The waveform runs: one run per eighth of VDD, every stage at that height."""
    supply = CORNERS[corner][1]
    grid, folders = {}, {}
    for eighth in GRID:
        height = eighth * supply / len(GRID)
        extra = {f"height_{stage}": f"{height:.6g}" for stage in STAGES}
        extra["step"] = f"{GLITCH_STEP_PS}p"
        run = run_deck("glitch", corner, work, extra, f"grid{eighth}")
        grid[height] = {stage: judge_glitch(run["wave"], supply, stage, height) for stage in STAGES}
        folders[height] = run["folder"]
    return grid, folders


def compare_delays(corner, read, measured, fine_read, fine_measured):
    """Each stage's delay from the main run's waveform, checked against .meas, the fine run and the sizing study.

    READ and FINE_READ come from the waveforms, MEASURED and FINE_MEASURED from .meas, all in ps.
    """
    result = {}
    for stage in STAGES:
        if not dor2.agree(read[stage], measured[stage], READER_AGREEMENT) or not dor2.agree(
                fine_read[stage], fine_measured[stage], READER_AGREEMENT):
            raise StudyError(f"delay {corner} {stage}: the waveform gives {read[stage]:.1f} and "
                             f"{fine_read[stage]:.1f} ps, .meas {measured[stage]:.1f} and {fine_measured[stage]:.1f} ps")
        if not dor2.agree(measured[stage], fine_measured[stage], STEP_AGREEMENT):
            raise StudyError(f"delay {corner} {stage}: {measured[stage]:.1f} ps on a {DELAY_STEP_PS} ps step, "
                             f"{fine_measured[stage]:.1f} ps on {DELAY_FINE_STEP_PS} ps")
        result[stage] = {"ps": read[stage], "meas_ps": measured[stage], "fine_ps": fine_measured[stage]}
    sizing = SIZING_A_RISE_PS[corner]
    if not dor2.agree(result[CELL]["ps"], sizing, SIZING_AGREEMENT):
        raise StudyError(f"delay {corner}: {CELL}'s A rise is {result[CELL]['ps']:.1f} ps here and {sizing} ps in "
                         f"the sizing study")
    return result


def delay_runs(corner, work):
    supply = CORNERS[corner][1]
    runs = {}
    for tag, arrival, step in (("main", DELAY_ARRIVAL_NS, DELAY_STEP_PS), ("fine", DELAY_FINE_ARRIVAL_NS,
                                                                          DELAY_FINE_STEP_PS)):
        run = run_deck("delay", corner, work, {"load": f"{LOAD_FF}f", "arrival": f"{arrival}n", "step": f"{step}p"},
                       tag)
        runs[tag] = (judge_delay(run["wave"], supply),
                     {stage: need(run["figures"], f"delay.{stage}_ps") for stage in STAGES})
    return compare_delays(corner, *runs["main"], *runs["fine"])


def corner_study(corner, work, pool):
    return {"leakage": pool.submit(leakage_study, corner, work),
            "delay": pool.submit(delay_runs, corner, work),
            "search": pool.submit(glitch_search, corner, work),
            "grid": pool.submit(glitch_grid, corner, work)}


def results_of(futures):
    result = dict(futures["leakage"].result())
    search = futures["search"].result()
    grid, folders = futures["grid"].result()
    check_grid(search["found"], grid)
    result.update({"delay": futures["delay"].result(), "glitch": search["found"], "fine": search["fine"],
                   "fine_below": search["fine_below"], "fine_above": search["fine_above"], "grid": grid,
                   "grid_folders": folders})
    return result


# Report

def ratios(result):
    """domino.dor2_leak_ratio by each measure and domino.dor2_glitch_ratio at one corner.

    The glitch ratio is a lower bound ("at least") when ub_dor2_1 survives a glitch of VDD, and has
    no value (None) when the footed stage does.
    """
    cell, footed = result["leakage"][CELL]["reading"], result["leakage"][FOOTED]["reading"]
    (glitch_cell, cell_failed), (glitch_footed, footed_failed) = result["glitch"][CELL], result["glitch"][FOOTED]
    if glitch_footed <= 0:
        raise StudyError(f"{FOOTED} survives no glitch, so the glitch ratio has no value")
    found = {"leak_supply": cell["supply"] / footed["supply"], "leak_eval": cell["eval"] / footed["eval"],
             "leak_pull_down": cell["pull_down"] / footed["eval"], "glitch": None, "glitch_at_least": False}
    if footed_failed is not None:
        found["glitch"] = glitch_cell / glitch_footed
        found["glitch_at_least"] = cell_failed is None
    return found


def _hold(leak):
    text = (f"Z held the whole {LEAK_WINDOW_US} us" if leak["hold_s"] is None
            else f"Z left its band {leak['hold_s'] * 1e9:.1f} ns after EN rose")
    if leak["droop_s"] is not None:
        text += f", N_DYN left its band {leak['droop_s'] * 1e9:.1f} ns after EN rose"
    return text + f", N_DYN {leak['dyn_v']:.3f} V at the reading"


def report(results):
    lines = [f"Domino OR2 stages on their schematics; leakage {LEAK_AFTER_NS} ns after EN rises with A = B = 0, "
             f"glitch of {GLITCH_BASE_PS} ps base on A with 1 fF on Z, delay from A at {EDGE_PS} ps rail to rail "
             f"with {LOAD_FF} fF"]
    for corner, result in results.items():
        supply = CORNERS[corner][1]
        lines.append(corner)
        lines.append("  single devices off at VDS = VDD: " + ", ".join(
            f"{device} {value:.4g} nA" for device, value in result["devices"].items()))
        for stage in STAGES:
            leak = result["leakage"][stage]
            early = leak["reading"]
            survived, failed = result["glitch"][stage]
            glitch = (f"{survived:.4f} V (fails at {failed:.4f} V)" if failed is not None
                      else f"at least {survived:.4f} V (survives a glitch of VDD)")
            text = (f"  {stage}: supply {early['supply']:.4g} nA, evaluation network {early['eval']:.4g} nA")
            if stage == CELL:
                text += (f", mirror path {early['mirror']:.4g} nA, MKN {early['keeper']:.4g} nA, all of N_DYN's "
                         f"pull-down {early['pull_down']:.4g} nA")
            text += (f"; {_hold(leak)}; glitch {glitch}; delay {result['delay'][stage]['ps']:.1f} ps")
            lines.append(text)
            hand = ", ".join(f"{what} {measured:.4g} against {expected:.4g} nA"
                             for (row_stage, what), (measured, expected) in result["hand"].items()
                             if row_stage == stage)
            lines.append(f"    hand sum of off devices: {hand}")
            delay = result["delay"][stage]
            lines.append(f"    delay second readings: .meas {delay['meas_ps']:.1f} ps, on a {DELAY_FINE_STEP_PS} ps "
                         f"step {delay['fine_ps']:.1f} ps; glitch on a {GLITCH_FINE_STEP_PS} ps step: "
                         f"{result['fine'][stage][0]:.4f} V survives, {result['fine'][stage][1]:.4f} V "
                         + ("survives" if failed is None else "fails"))
        worst = {stage: ", ".join(f"{height / supply * len(GRID):.0f}/8 {row[stage]['peak_v']:.3f} "
                                  f"{row[stage]['low_v']:.3f} V" for height, row in result["grid"].items())
                 for stage in STAGES}
        lines.append("  Z's highest and lowest under glitches of k/8 VDD:")
        lines.extend(f"    {stage}: {text}" for stage, text in worst.items())
        for stage in FOOTED_STAGES:
            lines.append(f"  {stage}: N_FOOT at {result['leakage'][stage]['foot_v'] * 1e6:.3g} uV at the leakage "
                         f"reading, and up to {result['fine_below'][stage]['foot_peak_v'] * 1e3:.1f} mV under a "
                         f"glitch of {result['fine'][stage][0]:.4f} V")
        for stage, row in result["fine_above"].items():
            if row["undershoot_only"]:
                lines.append(f"  {stage} fails above its bracket only by Z's undershoot ({row['low_v']:.3f} V)")
        ratio = ratios(result)
        footless, footed = result["delay"][FOOTLESS]["ps"], result["delay"][FOOTED]["ps"]
        lines.append(f"  domino.dor2_leak_ratio: {ratio['leak_supply']:.3f} by supply current, "
                     f"{ratio['leak_eval']:.3f} by evaluation network, {ratio['leak_pull_down']:.3f} by all of "
                     f"ub_dor2_1's N_DYN pull-down (limit at most 1.0)")
        if ratio["glitch"] is None:
            lines.append(f"  domino.dor2_glitch_ratio: no value, since {FOOTED} survives a glitch of VDD")
        else:
            bound = "at least " if ratio["glitch_at_least"] else ""
            lines.append(f"  domino.dor2_glitch_ratio: {bound}{ratio['glitch']:.3f} (limit at least 1.0)")
        lines.append(f"  the foot costs {footed - footless:.1f} ps ({(footed / footless - 1) * 100:.1f} %) "
                     f"between {FOOTLESS} and {FOOTED}")
    return "\n".join(lines) + "\n"


def plot_data(results):
    """What plot.py draws: each corner's grid waveforms and each stage's survived height."""
    return {corner: {"supply": CORNERS[corner][1], "stages": list(STAGES),
                     "survived": {stage: result["glitch"][stage][0] for stage in STAGES},
                     "runs": [{"height": height, "file": str(folder / "glitch.txt")}
                              for height, folder in result["grid_folders"].items()]}
            for corner, result in results.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for decks and logs (default: a new temporary one)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        dor2.kit_root()
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the PATH")
        work = arguments.work or Path(tempfile.mkdtemp(prefix="domino_variants."))
        work.mkdir(parents=True, exist_ok=True)
        (work / "stages.sp").write_text(stages_netlist())
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {corner: corner_study(corner, work, pool) for corner in CORNERS}
            results = {corner: results_of(futures[corner]) for corner in CORNERS}
        text = report(results)
    except StudyError as error:
        print(f"domino variants: {error}", file=sys.stderr)
        return 1
    (work / "plot.json").write_text(json.dumps(plot_data(results), indent=1) + "\n")
    text += shared_figures.run_line(work, start, arguments.jobs)
    shared_figures.finish(work, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
