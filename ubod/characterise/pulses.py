"""Least input pulse a cell takes: a coarse sweep of widths, then a fine one across the step where it starts to work.

A pulse works when every output ends within SETTLED of the level that the pulse's rise alone would set.
Liberty's min_pulse_width is the least working width times MARGIN, so that a pulse 30 percent shorter,
which signoff's arcs check runs, stays below the least working width by a clear step.
"""
import dataclasses

from . import decks
from .run import RunError, measures

# Input slews of the pulse table. At 2.5 ns a pulse of any width that crosses half the swing
# sets Z of ub_dor2_1 at ff_1p32V_125C, since the input dwells near mid-rail for nanoseconds,
# so the table stops at 1.263 ns and STA extrapolates beyond it.
SLEWS = decks.SLEWS[:4]

# widths in seconds, 50 to 50 percent of the swing
COARSE = tuple(2e-12 * 2 ** step for step in range(12))
FINE_STEPS = 12
MARGIN = 1.25

# an output ends this close to its rail, as a share of VDD
SETTLED = 0.01

# time after the pulse's falling edge for the outputs to settle
AFTER = 3e-9


@dataclasses.dataclass(frozen=True)
class Pulse:
    """A pulse on PIN away from its level in the state (vector, state) that the cell reaches by single moves."""

    pin: str
    vector: tuple
    state: tuple

    def when(self, cell):
        return "&".join(("" if level else "!") + name for name, level in zip(cell.inputs, self.vector) if name != self.pin) or "1"

    def level(self, cell):
        """1 for a high pulse."""
        return 1 - self.vector[cell.inputs.index(self.pin)]

    def expected(self, cell):
        """Outputs after the pulse, which its leading edge sets and its trailing edge leaves alone."""
        at = cell.inputs.index(self.pin)
        moved = self.vector[:at] + (1 - self.vector[at],) + self.vector[at + 1:]
        raised = cell.settle(moved, self.state)
        if raised == self.state:
            raise RunError(f"{cell.name}: a pulse on {self.pin} from {self.vector} moves no output")
        if cell.settle(self.vector, raised) != raised:
            raise RunError(f"{cell.name}: after a pulse on {self.pin} the outputs do not hold")
        return raised


def shape(start, width, slew, vdd, level):
    """PWL points of one pulse: ramps at the slew's rate whose 50 percent crossings lie WIDTH apart.

    A pulse narrower than its ramp turns at a peak short of the rail.
    """
    ramp = decks.ramp(slew)
    base, top = (0.0, vdd) if level else (vdd, 0.0)
    if width >= ramp:
        return [(start, base), (start + ramp, top), (start + width, top), (start + width + ramp, base)]
    peak = base + (top - base) * (0.5 + width / (2 * ramp))
    return [(start, base), (start + (ramp + width) / 2, peak), (start + width + ramp, base)]


@dataclasses.dataclass(frozen=True)
class Trial:
    pulse: Pulse
    slew: float
    width: float

    def path(self, cell):
        paths = cell.states()
        if (self.pulse.vector, self.pulse.state) not in paths:
            raise RunError(f"{cell.name} never reaches {self.pulse.vector} with outputs {self.pulse.state}")
        return paths[self.pulse.vector, self.pulse.state]

    def times(self, cell):
        """(set-up edge starts, pulse start, end)."""
        step = decks.settle(decks.LOADS[0])
        path = self.path(cell)
        setups = [decks.START + at * step for at in range(len(path) - 1)]
        start = decks.START + (len(path) - 1) * step
        return setups, start, start + self.width + decks.ramp(self.slew) + AFTER

    def sources(self, cell, vdd):
        setups, start, end = self.times(cell)
        path = self.path(cell)
        found = {}
        for at, pin in enumerate(cell.inputs):
            level = path[0][at]
            points = [(0.0, level * vdd)]
            for step, begin in enumerate(setups):
                new = path[step + 1][at]
                if new != level:
                    points += [(begin, level * vdd), (begin + decks.ramp(decks.QUICK_SLEW), new * vdd)]
                    level = new
            if pin == self.pulse.pin:
                points += shape(start, self.width, self.slew, vdd, self.pulse.level(cell))
            points.append((end + 1e-9, level * vdd))
            found[pin] = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)
        return found


def deck(cell, corner, netlist, trials):
    """Every trial in one deck, each measuring where the outputs end. Every output takes the smallest load."""
    order = decks.ports(netlist, cell.name)
    supplies = {"VDD": corner.vdd, "VSS": 0.0}
    lines = [f"* {cell.name} at {corner.name}: input pulses", *decks.header(corner, netlist),
             f"xdut {' '.join(map(decks.node, order))} {cell.name}",
             *(f"v{decks.node(port)} {decks.node(port)} 0 {volts:g}" for port, volts in supplies.items()),
             *(f"v{decks.node(pin)} {decks.node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs),
             *(f"cload_{decks.node(output)} {decks.node(output)} 0 {decks.LOADS[0]:g}" for output in cell.outputs),
             f".option {decks.OPTIONS}", ".control"]
    for number, trial in enumerate(trials):
        _, _, end = trial.times(cell)
        lines += [f"alter @v{decks.node(name)}[pwl] = [ {points} ]" for name, points in trial.sources(cell, corner.vdd).items()]
        lines.append(f"tran {decks.STEP:.4g} {end + decks.STEP:.6g} 0 {decks.LARGEST:.4g}")
        lines += [f"meas tran p{number}_end_{decks.node(output)} find v({decks.node(output)}) at={end:.6e}" for output in cell.outputs]
        lines.append("destroy all")
    return "\n".join([*lines, "quit", ".endc", ".end"]) + "\n"


def worked(cell, corner, trials, text):
    """{trial: True where every output ended at its expected level}; one left between the rails did not work."""
    names = [f"p{number}_end_{decks.node(output)}" for number in range(len(trials)) for output in cell.outputs]
    found = measures(text, names)
    results = {}
    for number, trial in enumerate(trials):
        expected = trial.pulse.expected(cell)
        results[trial] = all(abs(found[f"p{number}_end_{decks.node(output)}"] - level * corner.vdd) <= SETTLED * corner.vdd
                             for output, level in zip(cell.outputs, expected))
    return results


def least(widths, works):
    """The least width from which every wider one works, as (last failing, first working).

    A width that fails above one that works means the search cannot bracket the pulse, which is an error.
    """
    pairs = sorted(zip(widths, works))
    if not pairs[-1][1]:
        raise RunError(f"no pulse up to {pairs[-1][0]:.4g} s works")
    first = len(pairs) - 1
    while first > 0 and pairs[first - 1][1]:
        first -= 1
    if any(ok for _, ok in pairs[:first]):
        raise RunError("a pulse fails between two that work")
    if first == 0:
        raise RunError(f"even the narrowest pulse, {pairs[0][0]:.4g} s, works")
    return pairs[first - 1][0], pairs[first][0]


def fine(low, high):
    return tuple(low * (high / low) ** (step / FINE_STEPS) for step in range(1, FINE_STEPS))


def coarse_trials(cell):
    return [Trial(pulse, slew, width) for pulse in cell.pulses for slew in SLEWS for width in COARSE]


def fine_trials(cell, results):
    trials = []
    for pulse in cell.pulses:
        for slew in SLEWS:
            low, high = least(COARSE, [results[Trial(pulse, slew, width)] for width in COARSE])
            trials += [Trial(pulse, slew, width) for width in (low, *fine(low, high), high)]
    return trials


def widths(cell, results):
    """{pulse: [min_pulse_width at each slew]}, from the fine sweep's results."""
    found = {}
    for pulse in cell.pulses:
        row = []
        for slew in SLEWS:
            trials = [trial for trial in results if trial.pulse == pulse and trial.slew == slew]
            _, working = least([trial.width for trial in trials], [results[trial] for trial in trials])
            row.append(MARGIN * working)
        found[pulse] = row
    return found
