"""Mutex sizing: run the decks on ub_mutex2_1's schematic and report overlap, offset, tau and load."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent

# the shared figure reader sits one folder up
sys.path.insert(0, str(HERE.parent))
import figures as shared_figures  # noqa: E402
from figures import StudyError, need  # noqa: E402
REPOSITORY = HERE.parents[1]
SCHEMATIC = REPOSITORY / "cells/ub_mutex2_1/ub_mutex2_1.cdl"
LIMITS = REPOSITORY / "signoff/ubod.limits.toml"

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
CELL = "ub_mutex2_1"
PORTS = ["R1", "R2", "G1", "G2", "VDD", "VSS"]

# model section, supply and temperature of each corner
CORNERS = {
    "tt_1p20V_27C": ("mos_tt", 1.20, 27),
    "ss_1p08V_125C": ("mos_ss", 1.08, 125),
    "ff_1p32V_125C": ("mos_ff", 1.32, 125),
}

# the candidate largest load, which Liberty's max_capacitance would carry
LARGEST_FF = 300
PAIRS = {f"g1_{load1}f_g2_{load2}f": (load1, load2) for load1 in (1, LARGEST_FF) for load2 in (1, LARGEST_FF)}
ARRIVAL_ORDERS = ("r1_first", "r2_first")
HANDOVER_ORDERS = ("r1_releases", "r2_releases")
GAPS = {"100p": 100e-12, "10p": 10e-12, "1p": 1e-12, "100f": 100e-15, "10f": 10e-15, "1f": 1e-15}

# Tau is fitted where the resolution time follows the log of the gap, from 1 ps down.
# The gap that counts is R1's lead less the decision offset.
TAU_GAPS = ("1p", "100f", "10f", "1f")
TAU_LEAST_POINTS = 3

OFFSET_STEPS = 14
OFFSET_WIDEST_FS = 0.05
LOAD_SEARCH_FF = (1, 1000)

# sizes tried on the way, each run through the load search at every corner
VARIANTS = ("first_guess", "two_fingers", "two_fingers_stacked", "three_fingers", "hold_short")
VARIANT_DIR = HERE / "variants"

FAULT_CORNER = "tt_1p20V_27C"
FAULTS = ("healthy", "mutex_filter_cut", "mutex_filter_bypassed")
FAULT_CASES = ("r1_alone", "r2_alone", "r1_releases", "r2_releases", "r1_releases_light",
               "r1_first_1fs", "r2_first_1fs")

SETTLED = 0.9
RELEASED = 0.1

PREFIXES = ("arrival", "handover", "offset", "largest_load", "faults")
NGSPICE_FAILURES = re.compile(
    r"^Error on line|Unable to find definition|no simulations run|incomplete or empty netlist"
    r"|Could not find include file|timestep too small|Transient solution failed",
    re.MULTILINE,
)


def runs(variants=False):
    """Every (deck, corner, pair, netlist) the study needs, or the load searches of the variants."""
    listed = []
    if variants:
        for variant in VARIANTS + ("healthy",):
            listed += [("largest_load", corner, None, variant) for corner in CORNERS]
        return listed
    for corner in CORNERS:
        for deck in ("arrivals", "handover", "offset"):
            listed += [(deck, corner, pair, "healthy") for pair in PAIRS]
        listed.append(("largest_load", corner, None, "healthy"))
    listed += [("faults", FAULT_CORNER, None, fault) for fault in FAULTS]
    return listed


# Figures printed by the decks

def read_figures(text):
    return shared_figures.read_figures(text, PREFIXES, PREFIXES)


def winner(g1, g2, supply, what):
    """1 or 2 for the grant that settled high while the other stayed low."""
    if g1 >= SETTLED * supply and g2 <= RELEASED * supply:
        return 1
    if g2 >= SETTLED * supply and g1 <= RELEASED * supply:
        return 2
    raise StudyError(f"{what}: no grant settled (G1 {g1:.3f} V, G2 {g2:.3f} V)")


# Schematic

def schematic_deck(fault="healthy", schematic=SCHEMATIC):
    """The CDL with MOS lines as calls of the kit's device subcircuits, with a planted fault if named."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {schematic}: {error}") from None
    header = [line for line in lines if line.upper().startswith(".SUBCKT")]
    if len(header) != 1 or header[0].split()[1:] != [CELL] + PORTS:
        raise StudyError(f"{schematic} has no {CELL} {' '.join(PORTS)}")
    devices = [index for index, line in enumerate(lines) if line[:1] in "Mm"]
    for index in devices:
        if len(lines[index].split()) < 6:
            raise StudyError(f"{schematic}: cannot read device line {lines[index]!r}")

    sides = {"mutex_filter_cut": (1,), "mutex_filter_bypassed": (1, 2)}
    if fault != "healthy":
        if fault not in sides:
            raise StudyError(f"no fault named {fault}")
        for side in sides[fault]:
            index = filter_pmos(lines, devices, side, schematic)
            words = lines[index].split()
            words[3] = "VDD" if fault == "mutex_filter_bypassed" else f"F{side}_SOURCE_CUT"
            lines[index] = " ".join(words)

    converted = ["X" + line[1:] if index in devices else line for index, line in enumerate(lines)]
    return "\n".join(converted) + "\n"


def filter_pmos(lines, devices, side, schematic):
    """Line of G{side}'s filter PMOS: gate O{side}, source F{side}_SOURCE."""
    found = []
    for index in devices:
        _, _, gate, source, _, model = lines[index].split()[:6]
        if model.endswith("pmos") and gate == f"O{side}" and source == f"F{side}_SOURCE":
            found.append(index)
    if len(found) != 1:
        raise StudyError(f"{schematic} has {len(found)} filter PMOS for G{side}, expected one")
    return found[0]


# Judges

def judge_offset(figures):
    """Arrival lead of R1 over R2, in fs, at which the winner changes."""
    if need(figures, "offset.low_end_winner") != 2 or need(figures, "offset.high_end_winner") != 1:
        raise StudyError("the winner does not change between R2 100 fs first and R1 100 fs first")
    if need(figures, "offset.unsettled") != 0:
        raise StudyError("a bisection run left no grant settled")
    if need(figures, "offset.steps") != OFFSET_STEPS:
        raise StudyError(f"the bisection ran {need(figures, 'offset.steps'):g} steps, not {OFFSET_STEPS}")
    low = need(figures, "offset.low_fs")
    high = need(figures, "offset.high_fs")
    if not low < high or high - low > 2 * OFFSET_WIDEST_FS:
        raise StudyError(f"offset bracket {low:g} to {high:g} fs is not narrow")
    return {"offset_fs": (low + high) / 2, "half_width_fs": (high - low) / 2}


def expected_winner(lead_fs, offset):
    """1 or 2 as the offset predicts, or None inside its bracket."""
    if abs(lead_fs - offset["offset_fs"]) <= offset["half_width_fs"]:
        return None
    return 1 if lead_fs > offset["offset_fs"] else 2


def fit_tau(points):
    """Tau in ps from (gap in s, resolution in ps) pairs: the slope against -ln(gap)."""
    xs = [-math.log(gap) for gap, _ in points]
    ys = [resolution for _, resolution in points]
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise StudyError("tau needs gaps of more than one size")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def judge_arrivals(figures, supply, offset):
    """Overlap, winner and resolution time of each arrival, and tau for each winning grant."""
    rows = []
    for order in ARRIVAL_ORDERS:
        first = 1 if order == "r1_first" else 2
        for gap, seconds in GAPS.items():
            key = f"arrival.{order}.gap_{gap}."
            won = winner(need(figures, key + "g1_end_v"), need(figures, key + "g2_end_v"), supply,
                         f"{order} {gap}")
            lead_fs = seconds * 1e15 if first == 1 else -seconds * 1e15
            expected = expected_winner(lead_fs, offset)
            if expected is not None and won != expected:
                raise StudyError(f"{order} {gap}: G{won} won against the measured offset "
                                 f"{offset['offset_fs']:+.3f} fs")
            start = need(figures, key + f"r{first}_ps")
            rows.append({
                "order": order,
                "gap": gap,
                "effective_s": None if expected is None else abs(lead_fs - offset["offset_fs"]) * 1e-15,
                "overlap_pct": need(figures, key + "overlap_pct"),
                "winner": won,
                "first_wins": won == first,
                "resolution_ps": need(figures, key + f"g{won}_ps") - start,
            })
    # Each grant rises into its own load, so tau is fitted for each winner apart.
    taus = {}
    for grant in (1, 2):
        points = [(row["effective_s"], row["resolution_ps"]) for row in rows
                  if row["winner"] == grant and row["gap"] in TAU_GAPS and row["effective_s"] is not None]
        taus[f"g{grant}_wins"] = fit_tau(points) if len(points) >= TAU_LEAST_POINTS else None
    worst = max(rows, key=lambda row: row["overlap_pct"])
    return {"rows": rows, "taus": taus, "worst": worst,
            "losses": [row for row in rows if not row["first_wins"]]}


def judge_handover(figures, supply):
    """Overlap and delays of each handover, with both grants settled before and after."""
    rows = []
    for order in HANDOVER_ORDERS:
        old, new = (1, 2) if order == "r1_releases" else (2, 1)
        key = f"handover.{order}."
        if need(figures, key + f"g{old}_before_v") < SETTLED * supply:
            raise StudyError(f"{order}: G{old} had not settled high before the release")
        if winner(need(figures, key + "g1_end_v"), need(figures, key + "g2_end_v"), supply, order) != new:
            raise StudyError(f"{order}: G{new} did not take the grant")
        rows.append({
            "order": order,
            "overlap_pct": need(figures, key + "overlap_pct"),
            "old_fall_ps": need(figures, key + f"g{old}_fall_ps"),
            "new_rise_ps": need(figures, key + f"g{new}_rise_ps"),
        })
    return {"rows": rows, "worst": max(rows, key=lambda row: row["overlap_pct"])}


def judge_largest_load(figures, limit_pct):
    """Largest old-grant load, with the new grant at 1 fF, that keeps the overlap within the limit."""
    result = {}
    for order in HANDOVER_ORDERS:
        key = f"largest_load.{order}."
        if need(figures, key + "unsettled") != 0:
            raise StudyError(f"{order}: a load search run left the grants unsettled")
        if need(figures, key + "low_end_overlap_pct") > limit_pct:
            raise StudyError(f"{order}: the overlap exceeds {limit_pct:g} percent even at {LOAD_SEARCH_FF[0]} fF")
        beyond = need(figures, key + "high_end_overlap_pct") <= limit_pct
        low = need(figures, key + "low_ff")
        high = need(figures, key + "high_ff")
        if not LOAD_SEARCH_FF[0] <= low <= high <= LOAD_SEARCH_FF[1]:
            raise StudyError(f"{order}: load bracket {low:g} to {high:g} fF is out of range")
        result[order] = {"largest_ff": LOAD_SEARCH_FF[1] if beyond else low,
                         "failing_ff": None if beyond else high, "beyond": beyond,
                         "grant_ps": need(figures, key + "grant_ps")}
    return result


def judge_fault(figures, supply, limit_pct):
    """What one netlist does with each request alone, the worst handovers and 1 fs arrivals."""
    cases = {case: {name: need(figures, f"faults.{case}.{name}")
                    for name in ("overlap_pct", "g1_peak_v", "g2_peak_v", "g1_end_v", "g2_end_v")}
             for case in FAULT_CASES}
    worst = max(FAULT_CASES, key=lambda case: cases[case]["overlap_pct"])
    firsts = {"r1_first_1fs": 1, "r2_first_1fs": 2}
    return {
        "g1_grants": cases["r1_alone"]["g1_end_v"] >= SETTLED * supply,
        "g2_grants": cases["r2_alone"]["g2_end_v"] >= SETTLED * supply,
        "first_wins_1fs": all(winner(cases[case]["g1_end_v"], cases[case]["g2_end_v"], supply, case) == first
                              for case, first in firsts.items()),
        "light_handover_pct": cases["r1_releases_light"]["overlap_pct"],
        "g1_never_rises": all(case["g1_peak_v"] <= RELEASED * supply for case in cases.values()),
        "worst_case": worst,
        "worst_pct": cases[worst]["overlap_pct"],
        "breaks_overlap": cases[worst]["overlap_pct"] > limit_pct,
        "cases": cases,
    }


def spec_limit(name, bound, path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read limits {path}: {error}") from None
    rows = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or bound not in rows[0]:
        raise StudyError(f"limits {path} have no single {name} row with {bound}")
    return float(rows[0][bound])


# Running the decks

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    if not (Path(root) / KIT / MODELS).is_file():
        raise StudyError(f"kit file {MODELS} not found under $PDK_ROOT/{KIT}")
    return Path(root) / KIT


def wrapper(deck, corner, pair, limit_pct):
    section, supply, temperature = CORNERS[corner]
    load1, load2 = PAIRS[pair] if pair else (1, 1)
    return "\n".join([
        f"* {deck} at {corner}" + (f", {pair}" if pair else ""),
        f".lib $PDK_ROOT/{KIT}/{MODELS} {section}",
        f".param supply={supply}",
        f".param load1={load1}f load2={load2}f heavy={LARGEST_FF}f",
        f".param limit_pct={limit_pct}",
        f".temp {temperature}",
        f".include {CELL}.sp",
        f".include {HERE / (deck + '.sp')}",
        ".end",
        "",
    ])


def folder_name(deck, corner, pair, fault):
    return ".".join(part for part in (deck, corner, pair, fault) if part)


def netlist_source(netlist):
    """(fault, schematic) for a netlist name: healthy, a planted fault or a sizing variant."""
    if netlist in VARIANTS:
        return "healthy", VARIANT_DIR / f"{netlist}.cdl"
    return netlist, SCHEMATIC


def device_count(schematic):
    try:
        return sum(1 for line in Path(schematic).read_text().splitlines() if line[:1] in "Mm")
    except OSError as error:
        raise StudyError(f"cannot read {schematic}: {error}") from None


def run_deck(deck, corner, pair, fault, work, limit_pct):
    folder = work / folder_name(deck, corner, pair, fault)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
    (folder / f"{CELL}.sp").write_text(schematic_deck(*netlist_source(fault)))
    (folder / "deck.sp").write_text(wrapper(deck, corner, pair, limit_pct))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    where = folder_name(deck, corner, pair, fault)
    if result.returncode != 0:
        raise StudyError(f"{where}: ngspice exited with {result.returncode}")
    failure = NGSPICE_FAILURES.search(log)
    if failure:
        raise StudyError(f"{where}: ngspice reported {failure.group(0)!r}")
    try:
        return read_figures(log)
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None


# Report

def _tau(value):
    return "not fitted" if value is None else f"{value:.1f} ps"


def report(results, limit_pct):
    lines = [f"Overlap limit {limit_pct:g} percent of VDD (mutex_overlap); candidate largest load {LARGEST_FF} fF"]
    worst_by_corner = {}
    for corner, (_, supply, _) in CORNERS.items():
        lines.append(f"{corner}")
        worst = (None, -1.0)
        for pair in PAIRS:
            offset = judge_offset(results[("offset", corner, pair, "healthy")])
            arrivals = judge_arrivals(results[("arrivals", corner, pair, "healthy")], supply, offset)
            handover = judge_handover(results[("handover", corner, pair, "healthy")], supply)
            handovers = ", ".join(f"{row['order']} {row['overlap_pct']:.2f}" for row in handover["rows"])
            lines.append(f"  {pair}: overlap in percent, arrivals worst {arrivals['worst']['overlap_pct']:.3f} "
                         f"({arrivals['worst']['order']} {arrivals['worst']['gap']}), handovers {handovers}")
            for row in arrivals["rows"] + handover["rows"]:
                if row["overlap_pct"] > worst[1]:
                    worst = (f"{pair} {row['order']}" + (f" {row['gap']}" if "gap" in row else ""),
                             row["overlap_pct"])
            losses = ", ".join(f"{row['order']} {row['gap']}" for row in arrivals["losses"]) or "none"
            lines.append(f"    decision offset {offset['offset_fs']:+.3f} fs (R1's lead at which the winner "
                         f"changes, within {offset['half_width_fs']:.3f} fs); first request lost at: {losses}")
            taus = ", ".join(f"{grant} {_tau(value)}" for grant, value in arrivals["taus"].items())
            resolution = {row["order"]: row["resolution_ps"] for row in arrivals["rows"] if row["gap"] == "1f"}
            fastest = {row["order"]: row["resolution_ps"] for row in arrivals["rows"] if row["gap"] == "100p"}
            lines.append(f"    tau {taus}; first request to grant at 100 ps apart "
                         + ", ".join(f"{order} {value:.0f} ps" for order, value in fastest.items())
                         + ", at 1 fs apart "
                         + ", ".join(f"{order} {value:.0f} ps" for order, value in resolution.items()))
            lines.append("    release to old grant falling and new grant rising "
                         + ", ".join(f"{row['order']} {row['old_fall_ps']:.0f} and {row['new_rise_ps']:.0f} ps"
                                     for row in handover["rows"]))
        worst_by_corner[corner] = worst
        largest = judge_largest_load(results[("largest_load", corner, None, "healthy")], limit_pct)
        loads = ", ".join(
            f"{order} " + (f"more than {value['largest_ff']:g} fF" if value["beyond"]
                           else f"{value['largest_ff']:.1f} fF (fails at {value['failing_ff']:.1f} fF)")
            for order, value in largest.items())
        lines.append(f"  largest old-grant load with the new grant at 1 fF: {loads}")
        lines.append(f"  worst overlap at this corner {worst[1]:.3f} percent ({worst[0]})")

    held = all(value[1] <= limit_pct for value in worst_by_corner.values())
    lines.append(f"Overlap row at {LARGEST_FF} fF, all pairs and corners: {'holds' if held else 'fails'}")

    supply = CORNERS[FAULT_CORNER][1]
    lines.append(f"Planted faults at {FAULT_CORNER}")
    for fault in FAULTS:
        verdict = judge_fault(results[("faults", FAULT_CORNER, None, fault)], supply, limit_pct)
        lines.append(
            f"  {fault}: G1 alone {'grants' if verdict['g1_grants'] else 'no grant'}, "
            f"G2 alone {'grants' if verdict['g2_grants'] else 'no grant'}, "
            f"G1 {'never rises' if verdict['g1_never_rises'] else 'rises'}, "
            f"first request {'wins' if verdict['first_wins_1fs'] else 'does not win'} 1 fs ahead at 1 fF, "
            f"handover at 1 fF {verdict['light_handover_pct']:.2f} percent, "
            f"worst overlap {verdict['worst_pct']:.2f} percent ({verdict['worst_case']}), "
            f"{'breaks' if verdict['breaks_overlap'] else 'keeps'} the overlap row")
    return "\n".join(lines) + "\n"


def variants_report(results, limit_pct):
    lines = [f"Sizing variants: largest old-grant load with the new grant at 1 fF, overlap limit {limit_pct:g} percent, "
             "and first request to grant at 1 fF"]
    for variant in VARIANTS + ("healthy",):
        schematic = netlist_source(variant)[1]
        name = "ub_mutex2_1 schematic" if variant == "healthy" else variant
        cells = []
        for corner in CORNERS:
            largest = judge_largest_load(results[("largest_load", corner, None, variant)], limit_pct)
            least = min(largest.values(), key=lambda value: value["largest_ff"])
            load = f"more than {least['largest_ff']:g} fF" if least["beyond"] else f"{least['largest_ff']:.0f} fF"
            grant = max(value["grant_ps"] for value in largest.values())
            cells.append(f"{corner} {load}, {grant:.0f} ps")
        lines.append(f"  {name} ({device_count(schematic)} transistors): " + "; ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for decks and logs (default: a new temporary one)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--variants", action="store_true", help="run the load search on the sizing variants instead")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kit_root()
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the PATH")
        limit_pct = spec_limit("mutex_overlap", "max")
        work = arguments.work or Path(tempfile.mkdtemp(prefix="mutex_sizing."))
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {run: pool.submit(run_deck, *run, work, limit_pct) for run in runs(arguments.variants)}
            results = {run: future.result() for run, future in futures.items()}
        text = (variants_report if arguments.variants else report)(results, limit_pct)
    except StudyError as error:
        print(f"mutex sizing: {error}", file=sys.stderr)
        return 1
    text += f"{len(results)} decks in {time.monotonic() - start:.0f} s with {arguments.jobs} at once\n"
    shared_figures.finish(work, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
