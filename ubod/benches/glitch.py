"""Glitch benches: a triangular glitch on one input of a holding cell, its height bisected to VDD/256.

The deck and its reader share this module. The deck runs every case in one netlist and moves each
case's bracket after each run. The reader judges every case again from the waveforms, replays the
bisection and fails unless the deck ran the heights that its own judgement leads to.
"""
import dataclasses
from pathlib import Path

from ..characterise.cells import CELLS
from .waves import BenchError, parse_number, read_waves, text_lines

BASE = 300e-12
HALVINGS = 8
BAND = 0.10
EDGE = 290e-12
SLOT = 2e-9
LEAD = 1e-9
SETTLE = 5e-9
STATE_WINDOW = 0.5e-9
LOAD = 1e-15

# the deck prints a height to six digits
HEIGHT_TOLERANCE = 1e-5
# the source's peak is a breakpoint, so the waveform holds it exactly
PEAK_TOLERANCE = 1e-3


@dataclasses.dataclass(frozen=True)
class Case:
    """One input of one held state, glitched away from its level."""

    cell: str  # the name its figure carries
    subckt: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    path: tuple  # input vectors from the start to the state
    levels: tuple  # the outputs in the state
    pin: str

    @property
    def vector(self):
        return self.path[-1]

    @property
    def rising(self):
        return self.vector[self.inputs.index(self.pin)] == 0

    @property
    def direction(self):
        return "up" if self.rising else "down"

    @property
    def state(self):
        pins = list(zip(self.outputs, self.levels)) + list(zip(self.inputs, self.vector))
        return "_".join(f"{name.lower()}{level}" for name, level in pins)

    @property
    def name(self):
        return f"{self.cell}__{self.state}__{self.pin.lower()}"

    def node(self, pin):
        return f"{pin.lower()}_{self.name}"


def subckt_ports(path, subckt):
    """The port order of a subcircuit in a CDL or SPICE file."""
    for line in text_lines(path):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == subckt:
            return tuple(fields[2:])
    raise BenchError(f"{path} has no subcircuit {subckt}")


def cases(function, subckt, ports, figure=None):
    """Every input of every reachable state, glitched away from its level."""
    found = []
    for (vector, levels), path in sorted(function.states().items(), key=lambda item: (len(item[1]), item[0])):
        for pin in function.inputs:
            found.append(Case(figure or function.name, subckt, tuple(ports), function.inputs, function.outputs,
                              path, levels, pin))
    return found


def cell_cases(root, name, subckt=None, ports_file=None, figure=None):
    function = CELLS[name]
    subckt = subckt or name
    ports_file = ports_file or Path(root) / f"cells/{name}/{name}.cdl"
    return cases(function, subckt, subckt_ports(ports_file, subckt), figure)


# the search

@dataclasses.dataclass(frozen=True)
class Result:
    low: float  # the highest height that passed, or 0
    high: float  # the lowest that failed, or the top where none did
    top: float
    tried: tuple  # (height, passed) in the order run

    @property
    def never_failed(self):
        return self.low >= self.top

    @property
    def failed_every(self):
        return self.low == 0


def next_height(run, low, high, top):
    return top if run == 0 else (low + high) / 2


def moved(low, high, height, passed):
    return (height, high) if passed else (low, height)


def bisect(judge, top, halvings=HALVINGS):
    """The top first, then halvings of the bracket between 0 and the top; judge(height) is True on a pass.

    A case that survives the top is done after that one run.
    """
    low, high, tried = 0.0, top, []
    for run in range(halvings + 1):
        height = next_height(run, low, high, top)
        passed = bool(judge(height))
        tried.append((height, passed))
        low, high = moved(low, high, height, passed)
        if run == 0 and passed:
            break
    return Result(low, high, top, tuple(tried))


def replay(heights, outcomes, top, what):
    """The bisection that the outcomes lead to, failing where the deck ran another height or another count."""
    if len(outcomes) != len(heights) or not heights:
        raise BenchError(f"{what}: {len(heights)} heights and {len(outcomes)} outcomes")
    low, high = 0.0, top
    for run, (height, passed) in enumerate(zip(heights, outcomes)):
        expected = next_height(run, low, high, top)
        if abs(height - expected) > HEIGHT_TOLERANCE * top:
            raise BenchError(f"{what}: run {run} took {height:.6g} V where the bisection leads to {expected:.6g} V")
        low, high = moved(low, high, expected, passed)
    runs = 1 if outcomes[0] else HALVINGS + 1
    if len(heights) != runs:
        raise BenchError(f"{what}: {len(heights)} runs where the bisection takes {runs}")
    return Result(low, high, top, tuple(zip(heights, outcomes)))


def excursion(times, values, rail, start, stop):
    """The largest distance from the rail over the samples between start and stop."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise BenchError(f"no sample between {start:.4g} s and {stop:.4g} s")
    return max(abs(value - rail) for value in inside)


def held(deviation, full):
    return deviation <= BAND * full


# the deck

def moves(case_list):
    return max(len(case.path) - 1 for case in case_list)


def times(case_list):
    glitch = LEAD + (moves(case_list) + 1) * SLOT
    return {"state_from": glitch - STATE_WINDOW, "glitch": glitch, "stop": glitch + BASE + SETTLE}


def source(case, pin):
    """The pin's levels along the path, one edge a slot, and the glitch on the case's own pin."""
    index = case.inputs.index(pin)
    level = case.path[0][index]
    points = [("0", f"{{{level}*vdd}}")]
    for slot, vector in enumerate(case.path[1:]):
        if vector[index] != level:
            at = f"lead+{slot}*slot"
            points += [(f"{{{at}}}", f"{{{level}*vdd}}"), (f"{{{at}+edge}}", f"{{{vector[index]}*vdd}}")]
            level = vector[index]
    if pin == case.pin:
        rest = f"{level}*vdd"
        peak = f"{rest}+height_{case.name}" if case.rising else f"{rest}-height_{case.name}"
        points += [("{glitch}", f"{{{rest}}}"), ("{glitch+base/2}", f"{{{peak}}}"), ("{glitch+base}", f"{{{rest}}}")]
    text = " ".join(f"{time} {value}" for time, value in points)
    return f"v{pin.lower()}_{case.name} {case.node(pin)} 0 pwl({text})"


def instance(case):
    nets = {pin: case.node(pin) for pin in case.inputs + case.outputs}
    nets.update(VDD="vdd", VSS="0")
    missing = [port for port in case.ports if port not in nets]
    if missing:
        raise BenchError(f"{case.subckt} has ports {', '.join(missing)} that the case does not drive")
    return f"x{case.name} {' '.join(nets[port] for port in case.ports)} {case.subckt}"


def waves(case_list):
    return [f"v({case.node(pin)})" for case in case_list for pin in case.outputs + (case.pin,)]


def netlist(case_list, saves=()):
    span = times(case_list)
    lines = [f".param edge = {EDGE:.4g}", f".param slot = {SLOT:.4g}", f".param lead = {LEAD:.4g}",
             f".param base = {BASE:.4g}", f".param load = {LOAD:.4g}", f".param glitch = {span['glitch']:.6g}",
             ".csparam full = {vdd}", "", "* KLU took 15 percent less time than the default solver on the noise deck.",
             ".options klu", "", "vdd vdd 0 {vdd}", ""]

    # Only the judged nodes are kept, which saves memory and time on a hundred copies.
    kept = ["v(vdd)"] + waves(case_list) + list(saves)
    lines += [".save " + " ".join(kept[start:start + 8]) for start in range(0, len(kept), 8)]
    lines.append("")

    # A case that survives the full supply leaves the netlist: the control block clears its keep
    # parameter, and the next reset parses the netlist without it.
    for case in case_list:
        lines += [f".param keep_{case.name} = 1", f".param height_{case.name} = {{vdd}}", f".if (keep_{case.name} == 1)"]
        lines += [source(case, pin) for pin in case.inputs]
        lines.append(instance(case))
        lines += [f"c{pin.lower()}_{case.name} {case.node(pin)} 0 {{load}}" for pin in case.outputs]
        lines += [".endif", ""]
    return lines


def control(case_list, prefix, before=()):
    """Every case at the full supply, then eight halvings of the bracket of each case that failed there.

    The deck judges each output over the whole saved span, which starts 0.5 ns before the glitch,
    on both sides of its rail, since an undershoot below VSS or an overshoot above VDD leaves the band too.
    That matches the reader's judgement over the glitch window whenever the case reached its state,
    and the reader fails the bench where it did not. vecmax and vecmin print nothing, where meas
    would print a line that signoff takes for a figure.
    """
    span = times(case_list)
    names = [case.name for case in case_list]
    runs = f"{prefix}_runs.txt"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt = 10", ""]
    lines += [f"echo \"vdd $&full\" > {runs}",
              f"echo \"window {span['state_from']:.6g} {span['glitch']:.6g} {span['stop']:.6g}\" >> {runs}"]
    for case in case_list:
        rails = " ".join(f"{pin}={level}" for pin, level in zip(case.outputs, case.levels))
        lines.append(f"echo \"case {case.name} {case.cell} {case.state} {case.pin} {case.direction} {rails}\" >> {runs}")
    lines.append("")

    # Brackets made before the first run live in the const plot and outlast every later run.
    lines += [f"let low_{name} = 0" for name in names]
    lines += [f"let high_{name} = full" for name in names]
    lines += [f"let live_{name} = 1" for name in names]
    lines += ["let middle = 0", "let deviation = 0", ""]
    if before:
        lines += list(before) + [""]

    def middle(name):
        return [f"    let middle = (low_{name} + high_{name}) / 2", "    if $run eq 0", "      let middle = full", "    end"]

    lines.append("foreach run 0 1 2 3 4 5 6 7 8")
    for name in names:
        lines += [f"  if live_{name} > 0.5"] + middle(name) + [
            f"    alterparam height_{name} = $&middle", f"    echo \"height {{$run}} {name} $&middle\" >> {runs}", "  end"]
    lines += ["  reset", f"  tran 20p {span['stop']:.6g} {span['state_from']:.6g}", "  set waves = ( v(vdd) )"]
    for case in case_list:
        nodes = " ".join(f"v({case.node(pin)})" for pin in case.outputs + (case.pin,))
        lines += [f"  if live_{case.name} > 0.5", f"    set waves = ( $waves {nodes} )", "  end"]
    lines += [f"  set file = {prefix}_run_{{$run}}.txt", "  wrdata $file $waves", f"  echo \"run {{$run}} $file\" >> {runs}"]
    for case in case_list:
        name = case.name
        lines += [f"  if live_{name} > 0.5", "    let deviation = 0"]
        for pin, level in zip(case.outputs, case.levels):
            node = case.node(pin)
            rail = "full" if level else "0"
            for away in (f"vecmax(v({node})) - {rail}", f"{rail} - vecmin(v({node}))"):
                lines += [f"    if {away} > deviation", f"      let deviation = {away}", "    end"]
        lines += middle(name) + [f"    if deviation > {BAND} * full", f"      let high_{name} = middle", "    else",
                                 f"      let low_{name} = middle", "      if $run eq 0", f"        let live_{name} = 0",
                                 f"        alterparam keep_{name} = 0", "      end", "    end", "  end"]
    lines += ["end", ".endc"]
    return lines


def deck(title, case_list, prefix, head=(), extra=(), saves=(), before=()):
    """The whole deck: head lines, the cases, extra netlist lines, and the control block.

    Lines in before run once the brackets exist and ahead of the bisection, and may run analyses
    of their own. Vectors that extra adds and the control block reads go in saves.
    """
    names = [case.name for case in case_list]
    if len(set(names)) != len(names):
        raise BenchError("two cases share a name")
    return "\n".join([f"* {title}", *head, "", *netlist(case_list, saves), *extra, "",
                      *control(case_list, prefix, before), "", ".end", ""])


# the reader

@dataclasses.dataclass(frozen=True)
class Record:
    name: str
    cell: str
    state: str
    pin: str
    direction: str
    rails: tuple  # (output, level)


def read_runs(folder, prefix):
    """The runs file: supply, windows, cases, and each run's heights and waveform file."""
    path = Path(folder) / f"{prefix}_runs.txt"
    full, window, records, heights, files = None, None, {}, {}, {}
    for number, line in enumerate(text_lines(path), start=1):
        fields = line.split()
        where = f"{path.name} line {number}"
        if not fields:
            continue
        if fields[0] == "vdd" and len(fields) == 2:
            full = parse_number(fields[1], where)
        elif fields[0] == "window" and len(fields) == 4:
            window = tuple(parse_number(text, where) for text in fields[1:])
        elif fields[0] == "case" and len(fields) >= 7:
            rails = []
            for text in fields[6:]:
                pin, _, level = text.partition("=")
                if level not in ("0", "1"):
                    raise BenchError(f"{where}: rail {text!r} is not PIN=0 or PIN=1")
                rails.append((pin, int(level)))
            records[fields[1]] = Record(fields[1], fields[2], fields[3], fields[4], fields[5], tuple(rails))
        elif fields[0] == "height" and len(fields) == 4:
            heights.setdefault(fields[2], {})[int(parse_number(fields[1], where))] = parse_number(fields[3], where)
        elif fields[0] == "run" and len(fields) == 3:
            files[int(parse_number(fields[1], where))] = fields[2]
        elif fields[0] != "leak":
            raise BenchError(f"{where} is not understood: {line.strip()!r}")
    if full is None or window is None:
        raise BenchError(f"{path.name} gives no {'vdd' if full is None else 'window'} line")
    if not records:
        raise BenchError(f"{path.name} lists no case")
    if sorted(files) != list(range(HALVINGS + 1)):
        raise BenchError(f"{path.name} names runs {sorted(files)}, not 0 to {HALVINGS}")
    return full, window, records, heights, files


def judge_run(path, records, heights, run, full, window):
    """The outcome of each case that the run held: True where every output stayed within the band."""
    state_from, glitch, stop = window
    live = [record for record in records.values() if run in heights[record.name]]
    columns = []
    for record in live:
        columns += [f"v({pin.lower()}_{record.name})" for pin, _ in record.rails]
        columns.append(f"v({record.pin.lower()}_{record.name})")
    time, values = read_waves(path, columns)
    outcomes = {}
    for record in live:
        for pin, level in record.rails:
            wave = values[f"v({pin.lower()}_{record.name})"]
            before = excursion(time, wave, level * full, state_from, glitch)
            if not held(before, full):
                raise BenchError(f"{record.name}: {pin} is {before:.3f} V from its rail before the glitch, "
                                 "so the case never reached its state")
        rest = 0.0 if record.direction == "up" else full
        height = heights[record.name][run]
        peak = excursion(time, values[f"v({record.pin.lower()}_{record.name})"], rest, glitch, stop)
        if abs(peak - height) > PEAK_TOLERANCE * full:
            raise BenchError(f"{record.name}: run {run}'s glitch reached {peak:.4f} V, not {height:.4f} V")
        deviation = max(excursion(time, values[f"v({pin.lower()}_{record.name})"], level * full, glitch, stop)
                        for pin, level in record.rails)
        outcomes[record.name] = held(deviation, full)
    return outcomes


def results(folder, prefix):
    """Each case's record and bisection result."""
    full, window, records, heights, files = read_runs(folder, prefix)
    for name in records:
        runs = sorted(heights.get(name, {}))
        if not runs or runs != list(range(len(runs))):
            raise BenchError(f"{name} has heights for runs {runs}, not for each run from 0 on")
    extra = sorted(set(heights) - set(records))
    if extra:
        raise BenchError(f"heights for cases not listed: {', '.join(extra)}")
    outcomes = {name: [] for name in records}
    for run in range(HALVINGS + 1):
        for name, passed in judge_run(Path(folder) / files[run], records, heights, run, full, window).items():
            outcomes[name].append(passed)
    found = {}
    for name, record in records.items():
        found[name] = (record, replay([heights[name][run] for run in sorted(heights[name])], outcomes[name], full, name))
    return full, found


def worst(found):
    """The lowest surviving height of each cell, with the case that set it; ties keep the first listed."""
    picked = {}
    for name, (record, result) in found.items():
        if record.cell not in picked or result.low < picked[record.cell][1].low:
            picked[record.cell] = (record, result)
    return picked


def describe(record, result):
    text = f"{record.cell}: {result.low:.4f} V, state {record.state}, {record.pin} {record.direction}"
    if result.never_failed:
        text += ", never failed up to the full supply"
    elif result.failed_every:
        text += f", failed at every height down to {result.high:.4f} V"
    return text

