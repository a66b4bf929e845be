"""Mutex bench: grant overlap, resolution time constant and decision offset of ub_mutex2_1."""
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from .waves import BenchError, parse_number, post_script, text_lines

RUNS_FILE = "mutex_runs.txt"
HEADER = "kind case pair lead_s file"

# Each pair of grant loads as benches/mutex.sp names it, with the loads of G1 and G2.
PAIRS = {
    "light_light": ("light", "light"),
    "light_largest": ("light", "largest"),
    "largest_light": ("largest", "light"),
    "largest_largest": ("largest", "largest"),
}
GAPS = {"100p": 100e-12, "10p": 10e-12, "1p": 1e-12, "100f": 100e-15, "10f": 10e-15, "1f": 1e-15}
ORDERS = {"r1_first": 1, "r2_first": 2}
ARRIVALS = {f"{order}_{gap}": (first, seconds if first == 1 else -seconds)
            for order, first in ORDERS.items() for gap, seconds in GAPS.items()}
HANDOVERS = {"r1_releases": 1, "r2_releases": 2}

# The bisection halves a bracket on R1's lead from -100 ps to +100 ps 22 times, every pair in the
# same runs, down to a bracket 0.048 fs wide. The unequal pairs are measured against the balance
# of the pair with 1 fF on both grants.
BISECTION_START_S = 100e-12
HALVINGS = tuple(f"{step:02d}" for step in range(1, 23))
BALANCE_PAIR = "light_light"

# The winner ends at 90 percent of VDD or more and the loser at 10 percent or less.
SETTLED = 0.9
RELEASED = 0.1

# A lead read from the waveforms must match the deck's within this, relative and absolute.
LEAD_TOLERANCE = 1e-3
LEAD_FLOOR_S = 1e-17
# A bisection run's lead in the waveforms must be the middle of the bracket within this. In the
# bench's runs at three corners every lead came within 1e-23 s, while a lead that lost its trim
# and kept only the six digits of ngspice's shell variables would be up to 5e-18 s off.
MIDDLE_TOLERANCE_S = 1e-21
# the runs file lists each bisection lead to those six digits
LISTED_TOLERANCE = 1e-5

# Tau is fitted over the bisection runs 20 fs to 3 ps from the decision offset. On the extracted
# cell that range held 7 or 8 runs of every pair at the three CI corners and the three cold ones,
# and the rms residual stayed within 1.3 percent of tau. Closer runs carry the simulator's noise,
# as if the lead were some 0.3 fs off at ss_1p08V_125C and 1 fs off at ss_1p08V_m40C. Taking
# the runs down to 10 fs raised the residual to 2.0 percent, and down to 1 fs to 12 percent.
# Taking them up to 5 ps raised it to 2.9 percent, as the later request then comes when the
# latch has already moved.
FIT_LEAST_GAP_S = 20e-15
FIT_MOST_GAP_S = 3e-12
FIT_LEAST_POINTS = 6
# The fitted gaps must span at least this ratio. The rms residual may be at most this share of
# tau, the residual that a gap 2 percent off gives.
FIT_LEAST_SPAN = 10
FIT_MOST_RESIDUAL = 0.02


@dataclass(frozen=True)
class Run:
    kind: str
    case: str
    pair: str
    lead_s: float
    file: str


@dataclass(frozen=True)
class Result:
    kind: str
    case: str
    pair: str
    overlap_v: float
    winner: int
    lead_s: float = 0.0
    resolution_s: float = 0.0
    measured_lead_s: float = 0.0

    def describe(self, loads):
        load1, load2 = (loads[name] * 1e15 for name in PAIRS[self.pair])
        return f"{self.kind} {self.case} with {load1:g} fF on G1 and {load2:g} fF on G2"


# What the deck wrote

def read_runs(path):
    """VDD, the two grant loads by name, and the runs listed in mutex_runs.txt."""
    lines = text_lines(path)
    fields = lines[0].split()
    if len(fields) != 2 or fields[0] != "vdd":
        raise BenchError(f"{path} starts with {lines[0]!r}, not 'vdd VALUE'")
    vdd = parse_number(fields[1], "vdd")
    if vdd <= 0:
        raise BenchError(f"vdd {vdd} is not positive")
    fields = lines[1].split() if len(lines) > 1 else []
    if len(fields) != 3 or fields[0] != "loads":
        raise BenchError(f"{path} has no line 'loads LIGHT LARGEST' second")
    loads = {"light": parse_number(fields[1], "light load"), "largest": parse_number(fields[2], "largest load")}
    if not 0 < loads["light"] < loads["largest"]:
        raise BenchError(f"loads {loads['light']:g} and {loads['largest']:g} F are not light then larger")
    if len(lines) < 3 or lines[2].split() != HEADER.split():
        raise BenchError(f"{path} has no column line {HEADER!r}")

    runs = {}
    for number, line in enumerate(lines[3:], start=4):
        where = f"{path} line {number}"
        fields = line.split()
        if len(fields) != len(HEADER.split()):
            raise BenchError(f"{where} has {len(fields)} fields, not {len(HEADER.split())}: {line!r}")
        kind, case, pair, lead, file = fields
        if pair not in PAIRS:
            raise BenchError(f"{where} names pair {pair!r}")
        if kind == "arrival":
            if case not in ARRIVALS:
                raise BenchError(f"{where} names arrival {case!r}")
            lead_s = parse_number(lead, f"{where}: lead")
            expected = ARRIVALS[case][1]
            if abs(lead_s - expected) > LEAD_TOLERANCE * abs(expected):
                raise BenchError(f"{where}: lead {lead_s:g} s does not belong to {case}")
        elif kind == "bisection":
            if case not in HALVINGS:
                raise BenchError(f"{where} names halving {case!r}, not {HALVINGS[0]} to {HALVINGS[-1]}")
            lead_s = parse_number(lead, f"{where}: lead")
            if abs(lead_s) > BISECTION_START_S:
                raise BenchError(f"{where}: lead {lead_s:g} s lies outside the bisection's bracket")
        elif kind == "handover":
            if case not in HANDOVERS:
                raise BenchError(f"{where} names handover {case!r}")
            if lead != "-":
                raise BenchError(f"{where}: a handover has no lead, but the line gives {lead!r}")
            lead_s = 0.0
        else:
            raise BenchError(f"{where} names kind {kind!r}, not arrival, bisection or handover")
        if Path(file).name != file:
            raise BenchError(f"{where} names file {file!r} outside the run folder")
        key = (kind, case, pair)
        if key in runs:
            raise BenchError(f"{where} repeats {kind} {case} for {pair}")
        runs[key] = Run(kind, case, pair, lead_s, file)

    for kind, cases in (("arrival", ARRIVALS), ("handover", HANDOVERS), ("bisection", HALVINGS)):
        for case in cases:
            for pair in PAIRS:
                if (kind, case, pair) not in runs:
                    raise BenchError(f"{path} has no {kind} {case} for {pair}")
    return vdd, loads, list(runs.values())


def read_waves(path, names):
    """Times and the named columns of a wrdata file with one time column and vector names."""
    lines = [line for line in text_lines(path) if line.strip()]
    header = lines[0].split()
    if not header or header[0] != "time":
        raise BenchError(f"{path} starts with {lines[0][:60]!r}, not a time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} has no column {missing[0]}")
    if len(set(header)) != len(header):
        raise BenchError(f"{path} names a column twice")

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        for column, text in zip(columns, fields):
            column.append(parse_number(text, f"{path} line {number}:"))
    times = columns[0]
    if len(times) < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path} has times that do not rise")
    waves = {name: columns[header.index(name)] for name in names}
    return times, waves


# Waveform readings

def crossing(times, values, level, rising, after=None):
    """First time the values cross the level the given way, after a time if given, or None."""
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            step = times[index] - times[index - 1]
            return times[index - 1] + step * (level - before) / (now - before)
    return None


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchError(f"time {time:g} s lies past the run's end")


def overlap(times, first, second):
    """Largest value of min(first, second), taking the crossings between samples too."""
    largest = min(first[0], second[0])
    for index in range(1, len(times)):
        a0, a1, b0, b1 = first[index - 1], first[index], second[index - 1], second[index]
        largest = max(largest, min(a1, b1))
        if (a0 - b0) * (a1 - b1) < 0:
            share = (a0 - b0) / ((a0 - b0) - (a1 - b1))
            largest = max(largest, a0 + share * (a1 - a0))
    return largest


def _names(pair):
    """Columns of the pair's own requests and grants."""
    return {signal: f"v({signal}_{pair})" for signal in ("r1", "r2", "g1", "g2")}


def winner_at_end(g1, g2, vdd, what):
    """1 or 2 for the grant that ends high while the other ends low."""
    if g1[-1] >= SETTLED * vdd and g2[-1] <= RELEASED * vdd:
        return 1
    if g2[-1] >= SETTLED * vdd and g1[-1] <= RELEASED * vdd:
        return 2
    if max(g1) < SETTLED * vdd and max(g2) < SETTLED * vdd:
        raise BenchError(f"{what}: no grant, G1 peaks at {max(g1):.3f} V and G2 at {max(g2):.3f} V")
    raise BenchError(f"{what}: the grants end at G1 {g1[-1]:.3f} V and G2 {g2[-1]:.3f} V, not one high and one low")


def judge_arrival(run, times, waves, vdd):
    """An arrival or a bisection run: winner, resolution time and the lead that the waveforms show."""
    names = _names(run.pair)
    r1, r2, g1, g2 = (waves[names[signal]] for signal in ("r1", "r2", "g1", "g2"))
    what = f"{run.kind} {run.case} for {run.pair}"
    half = vdd / 2
    r1_time = crossing(times, r1, half, True)
    r2_time = crossing(times, r2, half, True)
    if r1_time is None or r2_time is None:
        raise BenchError(f"{what}: a request does not rise")
    measured = r2_time - r1_time
    if abs(measured - run.lead_s) > LEAD_TOLERANCE * abs(run.lead_s) + LEAD_FLOOR_S:
        raise BenchError(f"{what}: R1 leads by {measured * 1e15:.3f} fs in the waveforms, "
                         f"not {run.lead_s * 1e15:.3f} fs")
    won = winner_at_end(g1, g2, vdd, what)
    start = min(r1_time, r2_time)
    grant = crossing(times, g1 if won == 1 else g2, half, True, after=start)
    if grant is None:
        raise BenchError(f"{what}: G{won} ends high but does not cross half VDD after the requests")
    return Result(run.kind, run.case, run.pair, overlap(times, g1, g2), won, run.lead_s, grant - start, measured)


def judge_handover(run, times, waves, vdd):
    names = _names(run.pair)
    old = HANDOVERS[run.case]
    new = 3 - old
    requests = {1: waves[names["r1"]], 2: waves[names["r2"]]}
    grants = {1: waves[names["g1"]], 2: waves[names["g2"]]}
    what = f"handover {run.case} for {run.pair}"
    release = crossing(times, requests[old], vdd / 2, False)
    if release is None:
        raise BenchError(f"{what}: R{old} is never released")
    if value_at(times, requests[new], release) < SETTLED * vdd:
        raise BenchError(f"{what}: R{new} is not waiting when R{old} falls")
    before = {grant: value_at(times, grants[grant], release) for grant in (1, 2)}
    if before[old] < SETTLED * vdd:
        raise BenchError(f"{what}: no grant before the release, G{old} stands at {before[old]:.3f} V")
    if before[new] > RELEASED * vdd:
        raise BenchError(f"{what}: G{new} stands at {before[new]:.3f} V before the release")
    won = winner_at_end(grants[1], grants[2], vdd, what)
    if won != new:
        raise BenchError(f"{what}: G{new} does not take the grant")
    return Result(run.kind, run.case, run.pair, overlap(times, grants[1], grants[2]), won)


def judge_runs(folder, vdd, runs):
    """A Result for every run, reading each waveform file once."""
    by_file = {}
    for run in runs:
        by_file.setdefault(run.file, []).append(run)
    results = []
    for file, listed in by_file.items():
        names = sorted({name for run in listed for name in _names(run.pair).values()})
        times, waves = read_waves(Path(folder) / file, names)
        for run in listed:
            judge = judge_handover if run.kind == "handover" else judge_arrival
            results.append(judge(run, times, waves, vdd))
    return results


def worst(results):
    if not results:
        raise BenchError("no runs to compare")
    return max(results, key=lambda result: result.overlap_v)


# Decision offset and tau

@dataclass(frozen=True)
class Bisection:
    """A pair's final bracket on R1's lead, G2 winning at low_s and G1 at high_s, and its runs in order."""
    pair: str
    low_s: float
    high_s: float
    steps: tuple

    @property
    def offset_s(self):
        return (self.low_s + self.high_s) / 2

    @property
    def half_width_s(self):
        return (self.high_s - self.low_s) / 2


def bisect(results, pair):
    """The deck's bisection of the pair's decision offset, followed with the winners read from the waveforms.

    Each run's lead must be the middle of the bracket that the earlier winners leave, so the
    deck and this reader agree on every step.
    """
    runs = {result.case: result for result in results if result.kind == "bisection" and result.pair == pair}
    low, high = -BISECTION_START_S, BISECTION_START_S
    steps = []
    for halving in HALVINGS:
        if halving not in runs:
            raise BenchError(f"{pair}: no bisection run {halving}")
        result = runs[halving]
        middle = (low + high) / 2
        what = f"bisection {halving} for {pair}"
        if abs(result.measured_lead_s - middle) > MIDDLE_TOLERANCE_S:
            raise BenchError(f"{what}: R1 leads by {result.measured_lead_s * 1e15:.6f} fs in the waveforms, "
                             f"not by the bracket's middle {middle * 1e15:.6f} fs")
        if abs(result.lead_s - middle) > LISTED_TOLERANCE * abs(middle):
            raise BenchError(f"{what}: the runs file gives lead {result.lead_s:g} s, "
                             f"not the bracket's middle {middle:.6g} s")
        steps.append(replace(result, lead_s=middle))
        if result.winner == 1:
            high = middle
        else:
            low = middle
    winners = {step.winner for step in steps}
    if len(winners) == 1:
        grant = winners.pop()
        edge = -BISECTION_START_S if grant == 1 else BISECTION_START_S
        raise BenchError(f"{pair}: G{grant} wins all {len(steps)} bisection runs, so the bracket never "
                         f"closed and the decision offset lies at or beyond {edge * 1e12:+g} ps")
    return Bisection(pair, low, high, tuple(steps))


def check_order(results, bisection):
    """Every arrival of the pair won by the grant on its side of the bisection's bracket."""
    for result in results:
        if result.kind != "arrival" or result.pair != bisection.pair:
            continue
        if result.winner == 1 and result.lead_s <= bisection.low_s:
            side, edge = "G2 wins", bisection.low_s
        elif result.winner == 2 and result.lead_s >= bisection.high_s:
            side, edge = "G1 wins", bisection.high_s
        else:
            continue
        raise BenchError(f"{bisection.pair}: G{result.winner} wins the arrival {result.case} with R1 "
                         f"{result.lead_s * 1e15:g} fs ahead, but in the bisection {side} at "
                         f"{edge * 1e15:.3f} fs, so the winner does not follow the lead")


@dataclass(frozen=True)
class Fit:
    pair: str
    tau_s: float
    points: int
    residual_s: float
    least_gap_s: float
    most_gap_s: float


def _line(points, offset):
    """Tau and the summed squared residual of resolution = intercept[winner] - tau ln|lead - offset|."""
    groups = {}
    for lead, winner, resolution in points:
        groups.setdefault(winner, []).append((math.log(abs(lead - offset)), resolution))
    cross = spread = 0.0
    means = {}
    for winner, group in groups.items():
        mean_x = sum(x for x, _ in group) / len(group)
        mean_y = sum(y for _, y in group) / len(group)
        means[winner] = (mean_x, mean_y)
        cross += sum((x - mean_x) * (y - mean_y) for x, y in group)
        spread += sum((x - mean_x) ** 2 for x, _ in group)
    if spread == 0:
        raise BenchError("tau needs gaps of more than one size won by the same grant")
    slope = cross / spread
    residual = sum((y - (means[winner][1] + slope * (x - means[winner][0]))) ** 2
                   for winner, group in groups.items() for x, y in group)
    return -slope, residual


def fit_tau(points, offset, pair="pair"):
    """Tau from the (lead, winner, resolution) points whose gap from the offset lies in the fitted range.

    Each winner rises into its own load, so each has its own intercept, while tau is the latch's
    and shared.
    """
    chosen = [point for point in points if FIT_LEAST_GAP_S <= abs(point[0] - offset) <= FIT_MOST_GAP_S]
    if len(chosen) < FIT_LEAST_POINTS:
        raise BenchError(f"{pair}: {len(chosen)} bisection runs lie {FIT_LEAST_GAP_S * 1e15:g} fs to "
                         f"{FIT_MOST_GAP_S * 1e15:g} fs from the decision offset, and tau needs {FIT_LEAST_POINTS}")
    gaps = [abs(lead - offset) for lead, _, _ in chosen]
    if max(gaps) < FIT_LEAST_SPAN * min(gaps):
        raise BenchError(f"{pair}: the gaps that tau is fitted on span only {min(gaps) * 1e15:.3g} to "
                         f"{max(gaps) * 1e15:.3g} fs, less than a factor of {FIT_LEAST_SPAN}")
    tau, squares = _line(chosen, offset)
    if tau <= 0:
        raise BenchError(f"{pair}: resolution does not grow as the arrivals close in, "
                         f"the fit gives tau {tau * 1e12:.3g} ps")
    residual = math.sqrt(squares / len(chosen))
    if residual > FIT_MOST_RESIDUAL * tau:
        raise BenchError(f"{pair}: resolution time is not a straight line in the log of the gap, the rms "
                         f"residual is {residual * 1e12:.2f} ps, more than {100 * FIT_MOST_RESIDUAL:g} percent "
                         f"of tau {tau * 1e12:.2f} ps")
    return Fit(pair, tau, len(chosen), residual, min(gaps), max(gaps))


def measure_pair(results, pair):
    """The pair's bisection, checked against its arrivals, and tau from its bisection runs."""
    bisection = bisect(results, pair)
    check_order(results, bisection)
    points = [(step.lead_s, step.winner, step.resolution_s) for step in bisection.steps]
    return bisection, fit_tau(points, bisection.offset_s, pair)


def heavy_lead(bisection, balance):
    """How much further than at the balance the request of the larger grant load must lead to win."""
    shift = bisection.offset_s - balance.offset_s
    return shift if PAIRS[bisection.pair][0] == "largest" else -shift


def heaviest(bisections, balance):
    """The pair of unequal loads whose larger load's request must lead furthest."""
    unequal = [bisection for bisection in bisections if len(set(PAIRS[bisection.pair])) == 2]
    if not unequal:
        raise BenchError("no pair of unequal loads to compare")
    return max(unequal, key=lambda bisection: heavy_lead(bisection, balance))


def slowest(fits):
    if not fits:
        raise BenchError("no tau to compare")
    return max(fits, key=lambda fit: fit.tau_s)


# Report

def report(folder):
    vdd, loads, runs = read_runs(Path(folder) / RUNS_FILE)
    results = judge_runs(folder, vdd, runs)
    measured = {pair: measure_pair(results, pair) for pair in PAIRS}
    bisections = {pair: bisection for pair, (bisection, _) in measured.items()}
    fits = {pair: fit for pair, (_, fit) in measured.items()}
    balance = bisections[BALANCE_PAIR]

    overall = worst(results)
    longest = slowest(fits.values())
    offset = heaviest(bisections.values(), balance)
    lines = [
        f"overlap_pct = {100 * overall.overlap_v / vdd:.4f}",
        f"tau_ps = {longest.tau_s * 1e12:.3f}",
        f"offset_fs = {heavy_lead(offset, balance) * 1e15:.3f}",
        f"balance_fs = {balance.offset_s * 1e15:.3f}",
        f"mutex: worst overlap {100 * overall.overlap_v / vdd:.3f} % of VDD on the {overall.describe(loads)}",
    ]
    for kind in ("arrival", "bisection", "handover"):
        found = worst([result for result in results if result.kind == kind])
        lines.append(f"mutex: worst {kind} overlap {100 * found.overlap_v / vdd:.3f} % of VDD on the "
                     f"{found.describe(loads)}")
    lines.append(f"mutex: tau {longest.tau_s * 1e12:.2f} ps from the pair {longest.pair}, rms residual "
                 f"{longest.residual_s * 1e12:.2f} ps over {longest.points} bisection runs "
                 f"{longest.least_gap_s * 1e15:.3g} to {longest.most_gap_s * 1e15:.4g} fs from the offset; "
                 + ", ".join(f"{fit.pair} {fit.tau_s * 1e12:.2f} ps" for fit in fits.values()))
    for bisection in bisections.values():
        lines.append(f"mutex: decision offset of {bisection.pair}, R1's lead at which G1 starts to win, "
                     f"{bisection.offset_s * 1e15:+.3f} fs +- {bisection.half_width_s * 1e15:.3f} fs, "
                     f"G2 winning at {bisection.low_s * 1e15:+.3f} fs and G1 at {bisection.high_s * 1e15:+.3f} fs")
    favoured, other = (1, 2) if balance.offset_s < 0 else (2, 1)
    lines.append(f"mutex: with {loads['light'] * 1e15:g} fF on both grants R{other} must lead by "
                 f"{abs(balance.offset_s) * 1e15:.3f} fs to win, so R{favoured} wins every closer arrival")
    load1, load2 = (loads[name] * 1e15 for name in PAIRS[offset.pair])
    lines.append(f"mutex: with {load1:g} fF on G1 and {load2:g} fF on G2 the request of the larger load "
                 f"must lead by {heavy_lead(offset, balance) * 1e15:.3f} fs more than with "
                 f"{loads['light'] * 1e15:g} fF on both to win")
    losses = [result for result in results
              if result.kind == "arrival" and result.winner != ORDERS[result.case.rsplit("_", 1)[0]]]
    lines.append("mutex: first request lost at "
                 + (", ".join(f"{result.case} for {result.pair}" for result in losses) or "no arrival"))
    return "\n".join(lines) + "\n"


def main(argv=None):
    return post_script(argv, "mutex", report)


if __name__ == "__main__":
    sys.exit(main())
