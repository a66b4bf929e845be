"""What the characteriser needs to know of each cell: ports, next-state function and the events it times."""
import dataclasses
import itertools
from collections import deque

from .pulses import Pulse


class CellError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    """A cell whose stored outputs' next values hang on the inputs and the outputs themselves."""

    name: str
    inputs: tuple
    outputs: tuple
    next_state: object  # callable(levels) -> tuple of output levels, levels maps every pin to 0 or 1
    verilog: str  # always-block statements on the inputs and the reg of each output
    about: str
    inverted: tuple = ()  # (inner net, output) pairs: nets that hold an output inverted, started so for leakage
    pulses: tuple = ()  # pulses.Pulse entries, each of which Liberty bounds with a min_pulse_width

    def settle(self, vector, state):
        """The outputs that the input vector leaves, starting from state, or None where they never settle."""
        for _ in range(2 ** len(self.outputs) + 2):
            after = tuple(self.next_state(dict(zip(self.inputs, vector)) | dict(zip(self.outputs, state))))
            if after == state:
                return state
            state = after
        return None

    def decided(self, vector):
        """The outputs the vector forces whatever they held, or None where they hold or race."""
        ends = {self.settle(vector, state) for state in itertools.product((0, 1), repeat=len(self.outputs))}
        return ends.pop() if len(ends) == 1 and None not in ends else None

    def states(self):
        """Every (input vector, outputs) that the cell can reach by single moves, each with its shortest path."""
        starts = [vector for vector in itertools.product((0, 1), repeat=len(self.inputs)) if self.decided(vector) is not None]
        if not starts:
            raise CellError(f"{self.name} has no input vector that decides its outputs")
        paths = {(vector, self.decided(vector)): (vector,) for vector in starts}
        queue = deque(paths)
        while queue:
            vector, state = queue.popleft()
            for at in range(len(self.inputs)):
                moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
                after = self.settle(moved, state)
                if after is None:
                    raise CellError(f"{self.name} does not settle at {moved} from {state}")
                if (moved, after) not in paths:
                    paths[moved, after] = paths[vector, state] + (moved,)
                    queue.append((moved, after))
        return paths

    def events(self):
        """Every single-input move from a reachable state."""
        found = []
        for (vector, state), path in sorted(self.states().items(), key=lambda item: (len(item[1]), item[0])):
            for at, pin in enumerate(self.inputs):
                moved = vector[:at] + (1 - vector[at],) + vector[at + 1:]
                found.append(Event(path, pin, moved, state, self.settle(moved, state), self.inputs, self.outputs))
        return found

    def arcs(self):
        """Events that move an output, one for each related pin, output edges and side state."""
        return [event for event in self.events() if event.switching]

    def quiet(self):
        """Events where an input moves and every output holds."""
        return [event for event in self.events() if not event.switching]

    def statetable(self):
        """Rows of Liberty's statetable: input levels, and L, H or N for each output's next level.

        A vector that does not decide the outputs must hold them from every state that reaches it.
        """
        reachable = self.states()
        rows = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            decided = self.decided(vector)
            if decided is None:
                starts = [state for (moved, state) in reachable if moved == vector]
                if not starts or any(self.settle(vector, state) != state for state in starts):
                    raise CellError(f"{self.name} at {vector} neither decides nor holds its outputs")
            after = ("N",) * len(self.outputs) if decided is None else tuple("LH"[level] for level in decided)
            rows.append((tuple("LH"[level] for level in vector), after))
        return rows


@dataclasses.dataclass(frozen=True)
class Event:
    path: tuple
    pin: str
    after: tuple
    state_before: tuple
    state_after: tuple
    inputs: tuple
    outputs: tuple

    @property
    def before(self):
        return self.path[-1]

    @property
    def edge(self):
        """1 where the pin rises."""
        return self.after[self.inputs.index(self.pin)]

    @property
    def switching(self):
        """{output: its new level} for the outputs that move."""
        return {name: new for name, old, new in zip(self.outputs, self.state_before, self.state_after) if old != new}

    @property
    def side(self):
        """The other inputs' levels, as a Liberty when."""
        return "&".join(("" if level else "!") + name for name, level in zip(self.inputs, self.before) if name != self.pin) or "1"

    @property
    def label(self):
        word = "rise" if self.edge else "fall"
        return f"{self.pin}_{word}_" + "".join(map(str, self.before)) + "".join(map(str, self.state_before))


WORDS = {2: "two", 3: "three"}


def c_element(name, inputs, inverted=(("z_n", "Z"),)):
    every, some = " & ".join(inputs), " | ".join(inputs)
    return Cell(name, tuple(inputs), ("Z",),
                lambda levels: (int(all(levels[pin] for pin in inputs) or levels["Z"] and any(levels[pin] for pin in inputs)),),
                f"state_z = ({every}) | (state_z & ({some}));",
                f"{WORDS[len(inputs)]}-input Muller C-element, Z = {' '.join(inputs)} + Z ({' + '.join(inputs)})",
                inverted)


def plus_element(name):
    """Z = A (P + Z): P takes part in Z's rise only."""
    return Cell(name, ("A", "P"), ("Z",), lambda levels: (int(levels["A"] and (levels["P"] or levels["Z"])),),
                "state_z = A & (P | state_z);", "asymmetric C-element, Z = A (P + Z), P acting on the rising edge only",
                (("z_n", "Z"),))


def precharged_or(name):
    """Z' = EN (Z + A + B) + !EN Z (A + B): Z rises in evaluation and falls in precharge once A and B are low.

    N_DYN is precharged high while Z holds a 1 in precharge, so no inner net holds Z inverted in every state.
    A and B may fall in evaluation with Z held, so a pulse on either while EN = 1 must be long enough to
    discharge N_DYN for good.
    """
    return Cell(name, ("A", "B", "EN"), ("Z",),
                lambda levels: (int(levels["EN"] and (levels["Z"] or levels["A"] or levels["B"])
                                    or not levels["EN"] and levels["Z"] and (levels["A"] or levels["B"])),),
                "state_z = (EN & (state_z | A | B)) | (!EN & state_z & (A | B));",
                "precharged OR2 for PCHB pipelines, Z' = EN (Z + A + B) + !EN Z (A + B)",
                pulses=(Pulse("A", (0, 0, 1), (0,)), Pulse("B", (0, 0, 1), (0,))))


def mutex(name):
    """Two requests, two grants, never both high; the grant held keeps its place until its request falls.

    Both requests rising at once from no grant is the metastable case, which single moves never reach.
    The leakage deck starts the grant buffers' inputs and the hold inverters' outputs as well as the
    latch nodes. With fewer of them, the states with both requests high settled at the latch's balance
    point at ss_1p08V_m40C.
    """
    return Cell(name, ("R1", "R2"), ("G1", "G2"),
                lambda levels: (int(levels["R1"] and not levels["G2"]), int(levels["R2"] and not levels["G1"])),
                "if (!R1) state_g1 = 1'b0;\nif (!R2) state_g2 = 1'b0;\n"
                "if (R1 && state_g2 !== 1'b1) state_g1 = 1'b1;\nif (R2 && state_g1 !== 1'b1) state_g2 = 1'b1;",
                "two-way mutual exclusion element, first request wins, G1 and G2 never both high",
                (("o1", "G1"), ("o2", "G2"), ("g1_n", "G1"), ("g2_n", "G2"), ("hold1_n", "G1"), ("hold2_n", "G2")))


# ub_dc2_1 keeps its state on the dynamic node N_DYN, which is low while Z is high.
CELLS = {cell.name: cell for cell in [c_element("ub_c2_1", ("A", "B")), plus_element("ub_ac2p_1"), mutex("ub_mutex2_1"),
                                      c_element("ub_dc2_1", ("A", "B"), (("n_dyn", "Z"),)), precharged_or("ub_dor2_1")]}


def cell(name):
    if name not in CELLS:
        raise CellError(f"no characterisation entry for {name}; known: {', '.join(sorted(CELLS))}")
    return CELLS[name]
