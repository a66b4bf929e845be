"""Kit bench: our cells against their kit-cell loops in delay, energy and area over the Liberty index."""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ubod.characterise.decks import LOADS, SLEWS
from ubod.rules import RuleError, kit_file
from .waves import BenchError, parse_number, post_script, text_lines

ROOT = Path(__file__).resolve().parents[2]
ARCS_FILE = "kit_arcs.txt"
HEADER = "cell dut arc slew_s load_f delay_s supply_j leakage_w window_s z_start_v z_end_v"
OURS = "ours"
BASELINE = "kit"
KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

# Z must end its arc within this fraction of VDD of its new rail
SETTLED = 0.02

# A slew or load in the file names an index point when it lies this close to it. ngspice
# prints six digits.
ON_INDEX = 1e-4


@dataclass(frozen=True)
class Cell:
    name: str
    baseline: str
    arcs: tuple

    @property
    def lef(self):
        return ROOT / "cells" / self.name / f"{self.name}.lef"

    @property
    def baseline_netlist(self):
        return ROOT / "tests/cases/kit" / f"{self.baseline}.spice"


# Each cell, the kit-cell loop it is compared with, and its arcs as benches/kit.sp names
# them. An arc is named for its input edge, with P's level where P does not move, and Z
# moves the way that input does.
CELLS = {cell.name: cell for cell in (
    Cell("ub_c2_1", "ub_c2_kit", ("a_rise", "a_fall", "b_rise", "b_fall")),
    Cell("ub_ac2p_1", "ub_ac2p_kit", ("a_rise", "a_fall_p0", "p_rise", "a_fall_p1")),
)}


@dataclass(frozen=True)
class Arc:
    cell: str
    dut: str
    arc: str
    slew_s: float
    load_f: float
    delay_s: float
    supply_j: float
    leakage_w: float
    window_s: float
    z_start_v: float
    z_end_v: float

    @property
    def rising(self):
        return self.arc.endswith("_rise")


@dataclass(frozen=True)
class Worst:
    ratio: float
    arc: str
    slew_s: float
    load_f: float
    ours: float
    baseline: float


# What the deck wrote

def index_point(value, points, what, where):
    """The point of the Liberty index that the value names."""
    for point in points:
        if abs(value - point) <= ON_INDEX * point:
            return point
    raise BenchError(f"{where} has {what} {value:g}, which is not on the Liberty index")


def read_arcs(path):
    """VDD and the arcs of kit_arcs.txt, keyed by (cell, dut, arc, slew, load) on the Liberty index."""
    lines = text_lines(path)

    fields = lines[0].split()
    if len(fields) != 2 or fields[0] != "vdd":
        raise BenchError(f"{path} starts with {lines[0]!r}, not 'vdd VALUE'")
    vdd = parse_number(fields[1], "vdd")
    if vdd <= 0:
        raise BenchError(f"vdd {vdd} is not positive")
    if len(lines) < 2 or lines[1].split() != HEADER.split():
        raise BenchError(f"{path} has no column line {HEADER!r}")

    arcs = {}
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != len(HEADER.split()):
            raise BenchError(f"{where} has {len(fields)} fields, not {len(HEADER.split())}: {line!r}")
        cell, dut, arc = fields[:3]
        if cell not in CELLS:
            raise BenchError(f"{where} names cell {cell!r}")
        if dut not in (OURS, BASELINE):
            raise BenchError(f"{where} names {dut!r}, not {OURS} or {BASELINE}")
        if arc not in CELLS[cell].arcs:
            raise BenchError(f"{where} names arc {arc!r}, which {cell} does not have")
        values = [parse_number(text, f"{where}:") for text in fields[3:]]
        values[0] = index_point(values[0], SLEWS, "slew", where)
        values[1] = index_point(values[1], LOADS, "load", where)
        record = Arc(cell, dut, arc, *values)
        if record.delay_s <= 0 or record.window_s <= 0:
            raise BenchError(f"{where} has a delay or window that is not positive")
        key = (cell, dut, arc, record.slew_s, record.load_f)
        if key in arcs:
            raise BenchError(f"{where} repeats {cell} {dut} {arc} at {point(record.slew_s, record.load_f)}")
        arcs[key] = record
    if not arcs:
        raise BenchError(f"{path} holds no arcs")
    return vdd, arcs


# Energy and ratios

def internal_energy(record, vdd):
    """Supply energy of the arc less leakage and, on a rising Z, the load's share."""
    # The load's share is C VDD times Z's swing in the window. That is C VDD^2 only once Z
    # has settled, and with 300 fF at ss Z is still about 5 mV short when the window ends.
    load_share = record.load_f * vdd * (record.z_end_v - record.z_start_v) if record.rising else 0.0
    return record.supply_j - record.leakage_w * record.window_s - load_share


def settled(record, vdd):
    final = vdd if record.rising else 0.0
    return abs(record.z_end_v - final) <= SETTLED * vdd


def point(slew, load):
    return f"{slew * 1e12:g} ps, {load * 1e15:g} fF"


def pairs(arcs, cell):
    """(ours, baseline) for each of the cell's arcs at every point of the Liberty index, which must all be there."""
    found = []
    for slew in SLEWS:
        for load in LOADS:
            for arc in CELLS[cell].arcs:
                ours = arcs.get((cell, OURS, arc, slew, load))
                baseline = arcs.get((cell, BASELINE, arc, slew, load))
                if ours is None or baseline is None:
                    missing = OURS if ours is None else BASELINE
                    raise BenchError(f"{cell}: no {missing} {arc} at {point(slew, load)}")
                found.append((ours, baseline))
    return found


def worst(rows):
    """The largest of (ratio, arc, slew, load, ours, baseline) rows."""
    if not rows:
        raise BenchError("no ratios to compare")
    return max((Worst(*row) for row in rows), key=lambda row: row.ratio)


def compare(vdd, arcs, cell):
    """Worst delay ratio and worst energy ratio of the cell over its baseline."""
    delays = []
    energies = []
    for ours, baseline in pairs(arcs, cell):
        for record in (ours, baseline):
            if not settled(record, vdd):
                raise BenchError(
                    f"{cell}: {record.dut} Z ends {record.arc} at {point(record.slew_s, record.load_f)} "
                    f"at {record.z_end_v:.4g} V, not within {SETTLED:.0%} of its rail")
        delays.append((ours.delay_s / baseline.delay_s, ours.arc, ours.slew_s, ours.load_f,
                       ours.delay_s, baseline.delay_s))

        ours_energy = internal_energy(ours, vdd)
        baseline_energy = internal_energy(baseline, vdd)
        if ours_energy <= 0 or baseline_energy <= 0:
            raise BenchError(f"{cell}: internal energy of {ours.arc} at {point(ours.slew_s, ours.load_f)} is not "
                             f"positive ({ours_energy:.4g} J ours, {baseline_energy:.4g} J kit loop)")
        energies.append((ours_energy / baseline_energy, ours.arc, ours.slew_s, ours.load_f,
                         ours_energy, baseline_energy))
    return worst(delays), worst(energies)


# Area from the LEF views

def macro_area(text, name, where):
    match = re.search(r"^\s*MACRO\s+" + re.escape(name) + r"\s*$(.*?)^\s*END\s+" + re.escape(name) + r"\s*$",
                      text, re.M | re.S)
    if not match:
        raise BenchError(f"{where} has no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise BenchError(f"{where} gives MACRO {name} no SIZE")
    width = parse_number(size.group(1), f"{where} {name} width")
    height = parse_number(size.group(2), f"{where} {name} height")
    if width <= 0 or height <= 0:
        raise BenchError(f"{where} gives MACRO {name} SIZE {width} BY {height}")
    return width * height


def _read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {what} {path}: {error}") from None


def baseline_cells(name, path):
    """Kit cells that the baseline subcircuit instantiates, one entry per instance."""
    text = _read(path, "baseline netlist")
    body = re.search(r"^\.subckt\s+" + re.escape(name) + r"\s.*?$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"baseline netlist {path} has no subcircuit {name}")
    cells = [line.split()[-1] for line in body.group(1).splitlines() if line[:1] in ("X", "x")]
    if not cells:
        raise BenchError(f"baseline netlist {path} instantiates no cell")
    return cells


def area_ratio(name, kit_lef=None):
    cell = CELLS[name]
    if kit_lef is None:
        try:
            kit_lef = kit_file(KIT_LEF)
        except RuleError as error:
            raise BenchError(str(error)) from None
    ours = macro_area(_read(cell.lef, "LEF"), cell.name, cell.lef)
    kit_text = _read(kit_lef, "kit LEF")
    kit_cells = baseline_cells(cell.baseline, cell.baseline_netlist)
    baseline = sum(macro_area(kit_text, name, kit_lef) for name in kit_cells)
    return ours / baseline, ours, baseline


# Report

def report(folder):
    vdd, arcs = read_arcs(Path(folder) / ARCS_FILE)
    lines = []
    for cell in CELLS:
        delay, energy = compare(vdd, arcs, cell)
        area, ours_area, baseline_area = area_ratio(cell)
        lines += [
            f"{cell}_delay_ratio = {delay.ratio:.4f}",
            f"{cell}_energy_ratio = {energy.ratio:.4f}",
            f"{cell}_area_ratio = {area:.4f}",
            f"kit: worst delay on {delay.arc} at {point(delay.slew_s, delay.load_f)}, "
            f"{cell} {delay.ours * 1e12:.1f} ps against the kit loop's {delay.baseline * 1e12:.1f} ps",
            f"kit: worst energy on {energy.arc} at {point(energy.slew_s, energy.load_f)}, "
            f"{cell} {energy.ours * 1e15:.3f} fJ against the kit loop's {energy.baseline * 1e15:.3f} fJ",
            f"kit: area {ours_area:.3f} um2 against the kit loop's {baseline_area:.3f} um2",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    return post_script(argv, "kit", report)


if __name__ == "__main__":
    sys.exit(main())
