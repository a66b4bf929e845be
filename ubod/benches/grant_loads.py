"""Grant-loads bench: ub_mutex2_1's delays with unequal loads on G1 and G2 against its Liberty."""
import bisect
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ubod.characterise import liberty
from ubod.characterise.decks import RAMP_PER_SLEW, SLEWS
from .waves import BenchError, parse_number, post_script, read_waves, text_lines

ROOT = Path(__file__).resolve().parents[2]
RUNS_FILE = "grant_loads_runs.txt"
HEADER = "slew_s lead_s slot_s file"
CELL = "ub_mutex2_1"

# G1's and G2's load in each copy, as benches/grant_loads.sp names it
PAIRS = {"light_largest": (1e-15, 300e-15), "largest_light": (300e-15, 1e-15), "fifo": (5e-15, 40e-15)}

# the first and last slew of the Liberty index
RUN_SLEWS = (SLEWS[0], SLEWS[-1])

# ngspice prints six digits
LISTED_TOLERANCE = 1e-4

# A ramp's 20 to 80 percent time in the waveforms must match the run's slew within this.
SLEW_TOLERANCE = 0.01

# Each request edge must leave this long after its ramp for the grants to settle.
LEAST_SETTLE_S = 8e-9

# A high grant ends its slot at 90 percent of VDD or more, a low one at 10 percent or less.
SETTLED = 0.9
RELEASED = 0.1

# A Liberty delay may differ from the cell's by 5 percent or 2 ps, whichever is larger, as in
# signoff's arcs check.
SHARE_LIMIT = 0.05
FLOOR_S = 2e-12

# what the bench's delays and slews mean, which the Liberty must share
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}
TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
LOAD_UNITS = {"ff": 1e-15, "pf": 1e-12}
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

# A point may lie this far outside a table's index, as a share of the index's span, and is then
# taken at its edge.
INDEX_TOLERANCE = 1e-6


@dataclass(frozen=True)
class Edge:
    """One request edge, with both requests and both grants as they stand once it has settled."""
    request: str
    rising: bool
    requests: tuple
    grants: tuple


# the walk through every arc, one edge a slot, as benches/grant_loads.sp drives it
EDGES = (
    Edge("R1", True, (1, 0), (1, 0)),
    Edge("R2", True, (1, 1), (1, 0)),
    Edge("R1", False, (0, 1), (0, 1)),
    Edge("R1", True, (1, 1), (0, 1)),
    Edge("R2", False, (1, 0), (1, 0)),
    Edge("R1", False, (0, 0), (0, 0)),
    Edge("R2", True, (0, 1), (0, 1)),
    Edge("R2", False, (0, 0), (0, 0)),
)
REQUESTS = ("R1", "R2")
GRANTS = ("G1", "G2")


@dataclass(frozen=True)
class Arc:
    slot: int
    output: str
    rising: bool
    request: str
    request_rising: bool
    when: str

    @property
    def table(self):
        return "cell_rise" if self.rising else "cell_fall"

    def describe(self):
        return (f"{self.output} {'rise' if self.rising else 'fall'} from {self.request} "
                f"{'rise' if self.request_rising else 'fall'} when {self.when}")


def arcs():
    """Every grant that moves in the walk, with the other request's level as its when."""
    found = []
    before = (0, 0)
    for slot, edge in enumerate(EDGES):
        other = REQUESTS[1 - REQUESTS.index(edge.request)]
        level = edge.requests[REQUESTS.index(other)]
        when = other if level else f"!{other}"
        for output, old, new in zip(GRANTS, before, edge.grants):
            if old != new:
                found.append(Arc(slot, output, bool(new), edge.request, edge.rising, when))
        before = edge.grants
    return found


ARCS = tuple(arcs())


@dataclass(frozen=True)
class Run:
    slew_s: float
    lead_s: float
    slot_s: float
    file: str


@dataclass(frozen=True)
class Delay:
    arc: Arc
    pair: str
    slew_s: float
    load_f: float
    cell_s: float
    liberty_s: float = 0.0

    @property
    def error(self):
        return (self.liberty_s - self.cell_s) / self.cell_s

    @property
    def excess_pct(self):
        return excess_pct(self.cell_s, self.liberty_s)

    def describe(self):
        load1, load2 = PAIRS[self.pair]
        return (f"{self.arc.describe()} with {load1 * 1e15:g} fF on G1 and {load2 * 1e15:g} fF on G2 "
                f"at {self.slew_s * 1e12:g} ps")


def excess_pct(cell_s, liberty_s):
    """How far the Liberty delay lies past 5 percent or 2 ps of the cell's, in percent of the cell's."""
    allowed = max(SHARE_LIMIT * cell_s, FLOOR_S)
    return max(0.0, abs(liberty_s - cell_s) - allowed) / cell_s * 100


def worst(delays):
    if not delays:
        raise BenchError("no delays to compare")
    return max(delays, key=lambda delay: delay.excess_pct)


# What the deck wrote

def near(value, expected):
    return abs(value - expected) <= LISTED_TOLERANCE * abs(expected)


def read_runs(path):
    """VDD, the grant loads of each copy and the runs listed in grant_loads_runs.txt."""
    lines = text_lines(path)
    fields = lines[0].split()
    if len(fields) != 2 or fields[0] != "vdd":
        raise BenchError(f"{path} starts with {lines[0]!r}, not 'vdd VALUE'")
    vdd = parse_number(fields[1], "vdd")
    if vdd <= 0:
        raise BenchError(f"vdd {vdd} is not positive")

    loads = {}
    at = 1
    while at < len(lines) and lines[at].split()[:1] == ["pair"]:
        fields = lines[at].split()
        where = f"{path} line {at + 1}"
        if len(fields) != 4:
            raise BenchError(f"{where} is not 'pair NAME G1_LOAD G2_LOAD': {lines[at]!r}")
        pair = fields[1]
        if pair not in PAIRS:
            raise BenchError(f"{where} names pair {pair!r}")
        if pair in loads:
            raise BenchError(f"{where} repeats pair {pair}")
        loads[pair] = tuple(parse_number(text, f"{where}: load") for text in fields[2:])
        if not all(near(value, expected) for value, expected in zip(loads[pair], PAIRS[pair])):
            raise BenchError(f"{where} loads {pair} with {loads[pair][0]:g} and {loads[pair][1]:g} F, "
                             f"not {PAIRS[pair][0]:g} and {PAIRS[pair][1]:g} F")
        at += 1
    for pair in PAIRS:
        if pair not in loads:
            raise BenchError(f"{path} has no pair {pair}")

    if at >= len(lines) or lines[at].split() != HEADER.split():
        raise BenchError(f"{path} has no column line {HEADER!r} after the pairs")
    runs = []
    for number, line in enumerate(lines[at + 1:], start=at + 2):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != len(HEADER.split()):
            raise BenchError(f"{where} has {len(fields)} fields, not {len(HEADER.split())}: {line!r}")
        slew, lead, slot = (parse_number(text, f"{where}:") for text in fields[:3])
        file = fields[3]
        if Path(file).name != file:
            raise BenchError(f"{where} names file {file!r} outside the run folder")
        if lead <= 0:
            raise BenchError(f"{where}: lead {lead:g} s is not positive")
        if slot - slew * RAMP_PER_SLEW < LEAST_SETTLE_S * (1 - LISTED_TOLERANCE):
            raise BenchError(f"{where}: a slot of {slot * 1e9:g} ns leaves less than "
                             f"{LEAST_SETTLE_S * 1e9:g} ns after a ramp of {slew * RAMP_PER_SLEW * 1e12:g} ps")
        runs.append(Run(slew, lead, slot, file))
    return vdd, loads, runs


def check_slews(runs):
    """One run at each slew of RUN_SLEWS, and no other."""
    for run in runs:
        if not any(near(run.slew_s, slew) for slew in RUN_SLEWS):
            raise BenchError(f"a run at {run.slew_s * 1e12:g} ps, which is not "
                             + " or ".join(f"{slew * 1e12:g} ps" for slew in RUN_SLEWS))
    for slew in RUN_SLEWS:
        count = sum(near(run.slew_s, slew) for run in runs)
        if count != 1:
            raise BenchError(f"{count} runs at {slew * 1e12:g} ps, not one")


# Waveform readings

def crossing(times, values, level, rising, start, stop):
    """First time in (start, stop] that the values cross the level the given way, or None."""
    first = max(bisect.bisect_right(times, start), 1)
    for index in range(first, len(times)):
        if times[index] > stop:
            break
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            return times[index - 1] + (times[index] - times[index - 1]) * (level - before) / (now - before)
    return None


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"time {time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    index = max(bisect.bisect_left(times, time), 1)
    share = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def column(signal, pair):
    return f"v({signal.lower()})" if signal in REQUESTS else f"v({signal.lower()}_{pair})"


def check_level(times, wave, time, level, vdd, what):
    volts = value_at(times, wave, time)
    if level and volts < SETTLED * vdd:
        raise BenchError(f"{what} at {volts:.4f} V, below {SETTLED:.0%} of VDD")
    if not level and volts > RELEASED * vdd:
        raise BenchError(f"{what} at {volts:.4f} V, above {RELEASED:.0%} of VDD")


def measure(folder, vdd, run):
    """Every arc's delay for each pair in one run, after checking each edge and every settled level."""
    names = [column(signal, pair) for pair in PAIRS for signal in (*REQUESTS, *GRANTS)]
    times, waves = read_waves(Path(folder) / run.file, list(dict.fromkeys(names)))
    where = f"{run.file}"
    delays = []
    for pair in PAIRS:
        wave = {signal: waves[column(signal, pair)] for signal in (*REQUESTS, *GRANTS)}
        for signal in (*REQUESTS, *GRANTS):
            check_level(times, wave[signal], run.lead_s, 0, vdd, f"{where}: {signal} of {pair} stands before the first edge")

        for slot, edge in enumerate(EDGES):
            start = run.lead_s + slot * run.slot_s
            stop = start + run.slot_s
            request = wave[edge.request]
            word = "rise" if edge.rising else "fall"
            middle = crossing(times, request, vdd / 2, edge.rising, start, stop)
            if middle is None:
                raise BenchError(f"{where}: {edge.request} does not {word} in slot {slot}")
            first, second = (0.2, 0.8) if edge.rising else (0.8, 0.2)
            lower = crossing(times, request, first * vdd, edge.rising, start, stop)
            upper = crossing(times, request, second * vdd, edge.rising, start, stop)
            slew = upper - lower if lower is not None and upper is not None else None
            if slew is None or abs(slew - run.slew_s) > SLEW_TOLERANCE * run.slew_s:
                shown = "no" if slew is None else f"a {slew * 1e12:.2f} ps"
                raise BenchError(f"{where}: {edge.request} has {shown} slew in slot {slot}, "
                                 f"not {run.slew_s * 1e12:g} ps")

            for arc in (arc for arc in ARCS if arc.slot == slot):
                output = crossing(times, wave[arc.output], vdd / 2, arc.rising, start, stop)
                if output is None:
                    raise BenchError(f"{where}: {arc.output} of {pair} does not "
                                     f"{'rise' if arc.rising else 'fall'} in slot {slot}, so "
                                     f"{arc.describe()} has no delay")
                delay = output - middle
                if delay <= 0:
                    raise BenchError(f"{where}: {arc.describe()} on {pair} has a delay of {delay * 1e12:.2f} ps")
                load = PAIRS[pair][GRANTS.index(arc.output)]
                delays.append(Delay(arc, pair, run.slew_s, load, delay))

            for signal, level in (*zip(REQUESTS, edge.requests), *zip(GRANTS, edge.grants)):
                check_level(times, wave[signal], stop, level, vdd,
                            f"{where}: {signal} of {pair} ends slot {slot} after {edge.request} {word}s")
    return delays


# The Liberty

@dataclass(frozen=True)
class Table:
    """A delay table in seconds over slews in seconds and loads in farads."""
    slews: tuple
    loads: tuple
    rows: tuple

    def at(self, slew, load):
        """Bilinear interpolation within the index."""
        row, across = _bracket(self.slews, slew, "slew")
        col, down = _bracket(self.loads, load, "load")
        low = self.rows[row][col] + down * (self.rows[row][col + 1] - self.rows[row][col])
        high = self.rows[row + 1][col] + down * (self.rows[row + 1][col + 1] - self.rows[row + 1][col])
        return low + across * (high - low)


def _bracket(points, value, what):
    """The index below the value and the value's share of the way to the next."""
    span = points[-1] - points[0]
    if not points[0] - INDEX_TOLERANCE * span <= value <= points[-1] + INDEX_TOLERANCE * span:
        raise BenchError(f"{what} {value:g} lies outside the table's index, {points[0]:g} to {points[-1]:g}")
    index = min(max(bisect.bisect_right(points, value) - 1, 0), len(points) - 2)
    share = (value - points[index]) / (points[index + 1] - points[index])
    return index, min(max(share, 0.0), 1.0)


def _unit(text, units, what):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text)
    if not match or match[2].lower() not in units:
        raise BenchError(f"the Liberty's {what} {text!r} is not a number and one of {', '.join(units)}")
    return parse_number(match[1], f"the Liberty's {what}") * units[match[2].lower()]


def units(library):
    """Seconds in the Liberty's time unit and farads in its load unit."""
    time = library.attributes.get("time_unit")
    if not isinstance(time, str):
        raise BenchError("the Liberty has no time_unit")
    load = library.attributes.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load[0]) != 2:
        raise BenchError("the Liberty has no capacitive_load_unit (NUMBER, UNIT)")
    for name, expected in THRESHOLDS.items():
        text = library.attributes.get(name)
        if not isinstance(text, str):
            raise BenchError(f"the Liberty has no {name}")
        if parse_number(text, f"the Liberty's {name}") != expected:
            raise BenchError(f"the Liberty's {name} is {text}, where the bench measures at {expected}")
    return _unit(time, TIME_UNITS, "time_unit"), _unit(" ".join(load[0]), LOAD_UNITS, "capacitive_load_unit")


def _index(group, name, fallback, scale, what):
    found = group.attributes.get(name) or (fallback.attributes.get(name) if fallback else None)
    if not found:
        raise BenchError(f"{what} has no {name}")
    points = tuple(parse_number(text, f"{what} {name}") * scale for text in found[0][0].split(","))
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise BenchError(f"{what} {name} does not rise over two points or more")
    return points


def single(groups, what):
    if len(groups) != 1:
        raise BenchError(f"the Liberty has {len(groups)} {what}, not one")
    return groups[0]


def tables(path):
    """Each arc's delay table of ub_mutex2_1 in the Liberty, keyed by the arc."""
    try:
        library = liberty.read(path)
    except (OSError, UnicodeDecodeError, liberty.LibertyError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    seconds, farads = units(library)
    templates = {group.name: group for group in library.all("lu_table_template")}
    cell = single([group for group in library.all("cell") if group.name == CELL], f"cells named {CELL}")

    found = {}
    for arc in ARCS:
        what = f"{CELL} {arc.describe()}"
        pin = single([group for group in cell.all("pin") if group.name == arc.output], f"pins {arc.output} in {CELL}")
        table = single([table for group in pin.all("timing")
                        if group.attributes.get("related_pin") == arc.request
                        and "".join(str(group.attributes.get("when", "")).split()) == arc.when
                        for table in group.all(arc.table)], f"{arc.table} tables for {what}")
        template = templates.get(table.name)
        if template is None:
            raise BenchError(f"{what}: the Liberty has no lu_table_template {table.name!r}")
        variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
        if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
            raise BenchError(f"{what}: template {table.name} runs over {variables[0]} and {variables[1]}, "
                             f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
        slews = _index(table, "index_1", template, seconds, what)
        loads = _index(table, "index_2", template, farads, what)
        try:
            rows = liberty.values(table)
        except (liberty.LibertyError, ValueError) as error:
            raise BenchError(f"{what}: {error}") from None
        if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
            raise BenchError(f"{what}: the table is not {len(slews)} by {len(loads)}")
        found[arc] = Table(slews, loads, tuple(tuple(value * seconds for value in row) for row in rows))
    return found


def liberty_path():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set, so there is no Liberty to compare with")
    path = ROOT / "lib" / f"ubod_{corner}.lib"
    if not path.is_file():
        raise BenchError(f"corner {corner} has no Liberty {path.relative_to(ROOT)}")
    return path


# Report

def compare(folder, library):
    """Every delay of every run, each with the Liberty's at its slew and its output's own load."""
    vdd, _, runs = read_runs(Path(folder) / RUNS_FILE)
    check_slews(runs)
    found = tables(library)
    delays = []
    for run in sorted(runs, key=lambda run: run.slew_s):
        for delay in measure(folder, vdd, run):
            delays.append(replace(delay, liberty_s=found[delay.arc].at(delay.slew_s, delay.load_f)))
    return delays


def report(folder, library=None):
    delays = compare(folder, library or liberty_path())
    found = worst(delays)
    lines = [f"liberty_excess_pct = {found.excess_pct:.4f}",
             f"grant_loads: worst {found.describe()}, cell {found.cell_s * 1e12:.1f} ps against the "
             f"Liberty's {found.liberty_s * 1e12:.1f} ps, an error of {100 * found.error:+.2f} %"]
    for delay in delays:
        lines.append(f"grant_loads: {delay.describe()}, cell {delay.cell_s * 1e12:.1f} ps, Liberty "
                     f"{delay.liberty_s * 1e12:.1f} ps at {delay.load_f * 1e15:g} fF, error {100 * delay.error:+.2f} %")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return post_script(argv, "grant_loads", report)


if __name__ == "__main__":
    sys.exit(main())
