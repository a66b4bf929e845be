"""Second design review: run the study decks and judge each case."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent

# the shared figure reader sits one folder up
sys.path.insert(0, str(HERE.parent))
import figures as shared_figures  # noqa: E402
from figures import StudyError, maybe, need  # noqa: E402
REPOSITORY = HERE.parents[1]
SCHEMATIC = REPOSITORY / "cells/ub_c2_1/ub_c2_1.cdl"
LIMITS = REPOSITORY / "signoff/ubod.limits.toml"

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIBERTY_DIR = "libs.ref/sg13g2_stdcell/lib"

# model section, supply, temperature and nearest kit Liberty of each corner
CORNERS = {
    "tt_1p20V_27C": ("mos_tt", 1.20, 27, "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss_1p08V_125C": ("mos_ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib"),
    "ff_1p32V_125C": ("mos_ff", 1.32, 125, None),
}

RUNS = [
    ("case1_lt_pulse", "ss_1p08V_125C"),
    ("case1_lt_pulse", "tt_1p20V_27C"),
    ("case2_fifo_bundle", "ss_1p08V_125C"),
    ("case3_mutex_handover", "ss_1p08V_125C"),
    ("case3_mutex_handover", "tt_1p20V_27C"),
    ("case4_dor2_stall", "ff_1p32V_125C"),
]

CASE1_LOADS = ("gate8", "gate8_wire", "lump300f")
CASE2_HOPS = ("hop0um", "hop50um", "hop200um")
CASE2_STAGES = 4
CASE3_PAIRS = ("g1_1f_g2_1f", "g1_1f_g2_300f", "g1_300f_g2_1f", "g1_300f_g2_300f")
CASE3_HEAVY_OLD = "g1_300f_g2_1f"
CASE3_EQUAL = ("g1_1f_g2_1f", "g1_300f_g2_300f")

# X0, Y0, X1, Y1, X2, Y2 and X3 lie between RIN0 and LT3.
CASE2_C_STAGES_TO_LAST = 7

NGSPICE_FAILURES = re.compile(
    r"^Error on line|Unable to find definition|no simulations run|incomplete or empty netlist"
    r"|Could not find include file|timestep too small|Transient solution failed",
    re.MULTILINE,
)


# Figures printed by the decks

def read_figures(text):
    return shared_figures.read_figures(text, ("case",), (r"case\d",))


# Kit Liberty

def _groups(text, head):
    """(header, body) of each top-level group in TEXT whose header matches HEAD."""
    pattern = re.compile(head)
    found = []
    depth = 0
    boundary = 0
    for index, character in enumerate(text):
        if character == "{":
            if depth == 0:
                header = text[boundary:index].strip()
                start = index + 1
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise StudyError("Liberty braces do not balance")
            if depth == 0:
                if pattern.fullmatch(header):
                    found.append((header, text[start:index]))
                boundary = index + 1
        elif character == ";" and depth == 0:
            boundary = index + 1
    if depth != 0:
        raise StudyError("Liberty braces do not balance")
    return found


def _one(text, head, what):
    groups = _groups(text, head)
    if len(groups) != 1:
        raise StudyError(f"Liberty has {len(groups)} groups for {what}")
    return groups[0][1]


def _numbers(body, key):
    match = re.search(key + r"\s*\(\s*(.*?)\s*\)\s*;", body, re.DOTALL)
    if not match:
        raise StudyError(f"Liberty table has no {key}")
    text = match.group(1).replace("\\", " ").replace('"', " ")
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise StudyError(f"Liberty {key} is not a list of numbers") from None


def _attribute(body, key):
    match = re.search(r"\b" + key + r"\s*:\s*\"?([^\";]+?)\"?\s*;", body)
    return match.group(1) if match else None


class Table:
    def __init__(self, index_1, index_2, values):
        rows = len(index_1)
        columns = len(index_2) if index_2 else 1
        if rows < 2 or len(values) != rows * columns:
            raise StudyError("Liberty table's values do not fit its indices")
        for index in (index_1, index_2 or [0.0, 1.0]):
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise StudyError("Liberty table's index does not rise")
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values

    def at(self, first, second=None):
        """Bilinear look-up, extended along the edge segments outside the index."""
        i, u = _segment(self.index_1, first)
        if not self.index_2:
            return self.values[i] + u * (self.values[i + 1] - self.values[i])
        if second is None:
            raise StudyError("a two-index table needs two values")
        j, v = _segment(self.index_2, second)
        columns = len(self.index_2)

        def value(row, column):
            return self.values[row * columns + column]

        low = value(i, j) + v * (value(i, j + 1) - value(i, j))
        high = value(i + 1, j) + v * (value(i + 1, j + 1) - value(i + 1, j))
        return low + u * (high - low)


def _segment(index, x):
    for number in range(len(index) - 2):
        if x < index[number + 1]:
            break
    else:
        number = len(index) - 2
    low, high = index[number], index[number + 1]
    return number, (x - low) / (high - low)


def liberty_pin(text, cell, pin):
    matches = list(re.finditer(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text))
    if len(matches) != 1:
        raise StudyError(f"Liberty has {len(matches)} cells named {cell}")
    depth = 1
    for index in range(matches[0].end(), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                break
    else:
        raise StudyError(f"Liberty cell {cell} is not closed")
    cell_body = re.sub(r"/\*.*?\*/", " ", text[matches[0].end():index], flags=re.DOTALL)
    return _one(cell_body, r'pin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)', f"{cell} pin {pin}")


def liberty_table(text, cell, pin, related, timing_type, table):
    """One table of one timing group of a kit cell."""
    pin_body = liberty_pin(text, cell, pin)
    chosen = []
    for _, body in _groups(pin_body, r"timing\s*\(\s*\)"):
        if _attribute(body, "related_pin") == related and _attribute(body, "timing_type") == timing_type:
            chosen.append(body)
    if len(chosen) != 1:
        raise StudyError(f"{cell} {pin} has {len(chosen)} {timing_type} timing groups from {related}")
    body = _one(chosen[0], table + r"\s*\(\s*\w+\s*\)", f"{cell} {pin} {timing_type} {table}")
    index_1 = _numbers(body, "index_1")
    index_2 = _numbers(body, "index_2") if "index_2" in body else None
    return Table(index_1, index_2, _numbers(body, "values"))


def liberty_capacitance(text, cell, pin):
    value = _attribute(liberty_pin(text, cell, pin), "capacitance")
    if value is None:
        raise StudyError(f"{cell} pin {pin} has no capacitance")
    try:
        return float(value)
    except ValueError:
        raise StudyError(f"{cell} pin {pin} capacitance {value!r} is not a number") from None


# Judges

def judge_case1(figures, supply, liberty):
    """LT's pulse at each load against the dlhq's slew-indexed minimum GATE-high width."""
    half = supply / 2
    mpw = liberty_table(liberty, "sg13g2_dlhq_1", "GATE", "GATE", "min_pulse_width", "rise_constraint")
    rows = []
    for load in CASE1_LOADS:
        key = f"case1.{load}."
        peak = need(figures, key + "lt_peak_v")
        slew = need(figures, key + "lt_rise_slew_ps")
        if need(figures, key + "q_end_v") < half:
            raise StudyError(f"{load}: the latch does not follow D once LT is high")
        up = maybe(figures, key + "lt_up_ns")
        down = maybe(figures, key + "lt_down_ns")
        if peak < half:
            if up is not None or down is not None:
                raise StudyError(f"{load}: LT crosses half supply but peaks at {peak} V")
            width = None
        else:
            if up is None or down is None or down <= up:
                raise StudyError(f"{load}: LT peaks at {peak} V but has no pulse edges")
            width = (down - up) * 1e3
        required = mpw.at(slew / 1e3) * 1e3
        captured = need(figures, key + "q_after_v") >= half
        rows.append({
            "load": load,
            "gap_ps": need(figures, key + "internal_gap_ps"),
            "peak_v": peak,
            "width_ps": width,
            "slew_ps": slew,
            "required_ps": required,
            "fastest_required_ps": mpw.values[0] * 1e3,
            "captured": captured,
            "meets": width is not None and width >= required and captured,
        })
    return rows


def judge_case2(figures, supply, liberty):
    """Slack of data against the latch closing at each stage of each hop length."""
    half = supply / 2
    setup = liberty_table(liberty, "sg13g2_dlhq_1", "D", "GATE", "setup_falling", "rise_constraint")
    delay = liberty_table(liberty, "sg13g2_dlhq_1", "Q", "D", "combinational", "cell_rise")
    d_pin = liberty_capacitance(liberty, "sg13g2_dlhq_1", "D")
    results = []
    for hop in CASE2_HOPS:
        hop_cap = need(figures, f"case2.{hop}.hop_cap_ff")
        stages = []
        for stage in range(CASE2_STAGES):
            key = f"case2.{hop}.stage{stage}."
            d = need(figures, key + "d_ns")
            d_slew = need(figures, key + "d_slew_ps")
            gate_slew = need(figures, key + "gate_fall_slew_ps")
            required = setup.at(d_slew / 1e3, gate_slew / 1e3)
            margin = need(figures, key + "lt_fall_ns") - d
            q_load = (hop_cap if stage < CASE2_STAGES - 1 else 0.0) / 1e3 + d_pin
            stages.append({
                "stage": stage,
                "d_ns": d,
                "y_ns": need(figures, key + "y_ns"),
                "dq_ps": (need(figures, key + "q_ns") - d) * 1e3,
                "dq_liberty_ps": delay.at(d_slew / 1e3, q_load) * 1e3,
                "margin_ps": margin * 1e3,
                "setup_ps": required * 1e3,
                "slack_ps": (margin - required) * 1e3,
                "captured": need(figures, key + "q_end_v") >= half,
            })
        request = [(b["y_ns"] - a["y_ns"]) * 1e3 for a, b in zip(stages, stages[1:])]
        data = [(b["d_ns"] - a["d_ns"]) * 1e3 for a, b in zip(stages, stages[1:])]
        least = min(stages, key=lambda row: row["slack_ps"])
        results.append({
            "hop": hop,
            "stages": stages,
            "request_per_stage_ps": sum(request) / len(request),
            "data_per_stage_ps": sum(data) / len(data),
            "least_slack_ps": least["slack_ps"],
            "least_stage": least["stage"],
            "c_element_headroom_ps": stages[-1]["slack_ps"] / CASE2_C_STAGES_TO_LAST,
            "data_loses": least["slack_ps"] < 0 or not all(row["captured"] for row in stages),
        })
    return results


def judge_case3(figures, supply, limit_pct):
    """Handover overlap for each grant load pair and which pair is worst."""
    rows = []
    for pair in CASE3_PAIRS:
        key = f"case3.{pair}."
        if need(figures, key + "g1_before_v") < 0.9 * supply:
            raise StudyError(f"{pair}: G1 had not settled high before R1 fell")
        if need(figures, key + "g2_end_v") < 0.9 * supply:
            raise StudyError(f"{pair}: G2 did not take the grant")
        overlap = need(figures, key + "overlap_pct")
        rows.append({"pair": pair, "overlap_pct": overlap, "meets": overlap <= limit_pct})
    worst = max(rows, key=lambda row: row["overlap_pct"])
    equal_worst = max((row for row in rows if row["pair"] in CASE3_EQUAL), key=lambda row: row["overlap_pct"])
    sweep = {name.split(".")[1]: value for name, value in figures.items() if name.startswith("case3.sweep_")}
    if any(value is None for value in sweep.values()):
        raise StudyError("a sweep point was not measured")
    return {
        "rows": rows,
        "worst": worst["pair"],
        "worst_pct": worst["overlap_pct"],
        "equal_worst_pct": equal_worst["overlap_pct"],
        "limit_pct": limit_pct,
        "sweep": sweep,
    }


def judge_case4(figures, supply, limit_ms):
    """How long the stalled state holds Z within 10 percent of the supply."""
    if need(figures, "case4.z_set_v") < 0.9 * supply:
        raise StudyError("the evaluation did not set Z")
    window = need(figures, "case4.window_ms")
    lost = maybe(figures, "case4.z_lost_ms")
    least = need(figures, "case4.z_least_v")
    if lost is None:
        if least < 0.9 * supply:
            raise StudyError(f"Z fell to {least} V but no crossing was found")
        pause = window
        whole_window = True
    else:
        pause = lost
        whole_window = False
    return {
        "pause_ms": pause,
        "whole_window": whole_window,
        "limit_ms": limit_ms,
        "meets": pause >= limit_ms,
        "z_move_pct": 100 * (need(figures, "case4.z_set_v") - least) / supply,
        "ndyn_end_v": need(figures, "case4.ndyn_end_v"),
        "ndyn_1us_v": need(figures, "case4.ndyn_1us_v"),
        "supply_ua": need(figures, "case4.supply_ua"),
        "tied_supply_ua": need(figures, "case4.tied.supply_ua"),
    }


def case1_holds(rows):
    return any(not row["meets"] for row in rows)


def case2_holds(hops):
    return any(hop["data_loses"] for hop in hops)


def case3_holds(verdict):
    """The heavy-old, light-new pair is the worst, past the limit and past every equal pair."""
    return (verdict["worst"] == CASE3_HEAVY_OLD and verdict["worst_pct"] > verdict["limit_pct"]
            and verdict["worst_pct"] > verdict["equal_worst_pct"])


def case4_holds(verdict):
    return not verdict["meets"]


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
    kit = Path(root) / KIT
    for relative in (MODELS, KIT_CELLS):
        if not (kit / relative).is_file():
            raise StudyError(f"kit file {relative} not found under $PDK_ROOT/{KIT}")
    return kit


def c_element_deck(schematic=SCHEMATIC):
    """ub_c2_1's CDL with its MOS lines as subcircuit calls, which the kit's models need."""
    try:
        lines = Path(schematic).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {schematic}: {error}") from None
    header = [line for line in lines if line.upper().startswith(".SUBCKT")]
    if len(header) != 1 or header[0].split()[1:] != ["ub_c2_1", "A", "B", "Z", "VDD", "VSS"]:
        raise StudyError(f"{schematic} has no ub_c2_1 A B Z VDD VSS")
    converted = ["X" + line[1:] if line[:1] in "Mm" else line for line in lines]
    return "\n".join(converted) + "\n"


def wrapper(deck, corner):
    section, supply, temperature, _ = CORNERS[corner]
    return "\n".join([
        f"* {deck} at {corner}",
        f".lib $PDK_ROOT/{KIT}/{MODELS} {section}",
        f".include $PDK_ROOT/{KIT}/{KIT_CELLS}",
        f".param supply={supply}",
        f".temp {temperature}",
        ".include ub_c2_1.sp",
        f".include {HERE / 'standins.sp'}",
        f".include {HERE / (deck + '.sp')}",
        ".end",
        "",
    ])


def run_deck(deck, corner, work):
    folder = work / f"{deck}.{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / ".spiceinit", folder / ".spiceinit")
    (folder / "ub_c2_1.sp").write_text(c_element_deck())
    (folder / "deck.sp").write_text(wrapper(deck, corner))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{deck} at {corner}: ngspice exited with {result.returncode}")
    failure = NGSPICE_FAILURES.search(log)
    if failure:
        raise StudyError(f"{deck} at {corner}: ngspice reported {failure.group(0)!r}")
    return read_figures(log)


# Report

def _width(value):
    return "no crossing" if value is None else f"{value:.0f} ps"


def _verdict(held):
    return "holds" if held else "does not hold"


def report(results, kit):
    lines = []

    def liberty(corner):
        name = CORNERS[corner][3]
        try:
            return (kit / LIBERTY_DIR / name).read_text()
        except OSError as error:
            raise StudyError(f"cannot read kit Liberty {name}: {error}") from None

    lines.append("Case 1: LT pulse, full stage draining with RIN high")
    rows = []
    for corner in ("ss_1p08V_125C", "tt_1p20V_27C"):
        for row in judge_case1(results[("case1_lt_pulse", corner)], CORNERS[corner][1], liberty(corner)):
            rows.append(row)
            lines.append(
                f"  {corner} {row['load']}: gap Y-X {row['gap_ps']:.0f} ps, LT peak {row['peak_v']:.3f} V, "
                f"width {_width(row['width_ps'])}, rise slew {row['slew_ps']:.0f} ps, "
                f"mpw at that slew {row['required_ps']:.0f} ps (fastest {row['fastest_required_ps']:.0f} ps), "
                f"data {'captured' if row['captured'] else 'lost'}: {'meets' if row['meets'] else 'fails'}")
    lines.append(f"  verdict: {_verdict(case1_holds(rows))}")

    lines.append("Case 2: request against data, four empty stages")
    corner = "ss_1p08V_125C"
    hops = judge_case2(results[("case2_fifo_bundle", corner)], CORNERS[corner][1], liberty(corner))
    for hop in hops:
        lines.append(
            f"  {corner} {hop['hop']}: request {hop['request_per_stage_ps']:.0f} ps per stage, "
            f"data {hop['data_per_stage_ps']:.0f} ps per stage, least slack {hop['least_slack_ps']:.0f} ps "
            f"at stage {hop['least_stage']}, C-element headroom {hop['c_element_headroom_ps']:.0f} ps")
        for row in hop["stages"]:
            lines.append(
                f"    stage {row['stage']}: D->Q {row['dq_ps']:.0f} ps (Liberty {row['dq_liberty_ps']:.0f} ps), "
                f"D before LT falls {row['margin_ps']:.0f} ps, setup {row['setup_ps']:.0f} ps, "
                f"slack {row['slack_ps']:.0f} ps, {'captured' if row['captured'] else 'lost'}")
    lines.append(f"  verdict: {_verdict(case2_holds(hops))}")

    lines.append("Case 3: mutex handover, R1 released while R2 waits")
    limit = spec_limit("mutex_overlap", "max")
    held = []
    for corner in ("ss_1p08V_125C", "tt_1p20V_27C"):
        verdict = judge_case3(results[("case3_mutex_handover", corner)], CORNERS[corner][1], limit)
        held.append(case3_holds(verdict))
        pairs = ", ".join(f"{row['pair']} {row['overlap_pct']:.2f}" for row in verdict["rows"])
        lines.append(f"  {corner}: overlap in percent of VDD {pairs}; worst {verdict['worst']}")
        sweep = ", ".join(f"{name} {value:.2f}" for name, value in verdict["sweep"].items())
        lines.append(f"    {sweep}")
    summary = _verdict(all(held)) if all(held) or not any(held) else "holds at one corner only"
    lines.append(f"  verdict: {summary} (limit {limit:g} percent)")

    lines.append("Case 4: ub_dor2_1 stalled with EN = 1, A = B = 0, Z = 1")
    corner = "ff_1p32V_125C"
    verdict = judge_case4(results[("case4_dor2_stall", corner)], CORNERS[corner][1],
                          spec_limit("retention_ub_dor2_1", "min"))
    pause = f"at least {verdict['pause_ms']:g} ms" if verdict["whole_window"] else f"{verdict['pause_ms']:.3g} ms"
    lines.append(
        f"  {corner}: Z holds {pause} (moves {verdict['z_move_pct']:.1f} percent), "
        f"N_DYN {verdict['ndyn_1us_v']:.3f} V at 1 us and {verdict['ndyn_end_v']:.3f} V at the end, "
        f"supply {verdict['supply_ua']:.2f} uA (N_DYN tied low {verdict['tied_supply_ua']:.3f} uA)")
    lines.append(f"  verdict: {_verdict(case4_holds(verdict))} (limit {verdict['limit_ms']:g} ms)")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="folder for decks and logs (default: a new temporary one)")
    arguments = parser.parse_args(argv)
    try:
        kit = kit_root()
        if shutil.which("ngspice") is None:
            raise StudyError("ngspice is not on the PATH")
        work = arguments.work or Path(tempfile.mkdtemp(prefix="second_review."))
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            futures = {run: pool.submit(run_deck, *run, work) for run in RUNS}
            results = {run: future.result() for run, future in futures.items()}
        text = report(results, kit)
    except StudyError as error:
        print(f"second review: {error}", file=sys.stderr)
        return 1
    shared_figures.finish(work, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
